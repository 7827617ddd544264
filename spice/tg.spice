* tg: CMOS transmission gate

* en high closes it. Each path sets wn where it is used (int1, int2, benches).
.subckt tg a b en en_b vdd vss wn=1u
* minimum L (0.13 um): charge injection and clock feedthrough stay small next to the 250 fF
* unit and cancel to first order in the differential signal
xn a en b vss sg13_lv_nmos w={wn} l=0.13u ng={max(1,floor(wn/4u))}
* p:n width 3:1 evens the on-resistance near mid-rail (architecture §5)
xp a en_b b vdd sg13_lv_pmos w={3*wn} l=0.13u ng={max(1,floor(3*wn/4u))}
.ends tg
