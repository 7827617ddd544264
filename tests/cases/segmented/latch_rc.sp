latch_rc: a clocked latch of the kit's devices and an RC, for the segmented runs' tests
.param tclk=195.3125n tpwr=200n
.include ../../../bench/clock.inc
Vdd vdd 0 pwl(0 0 {tpwr} {vdd})
Rclk clk_s clk 50

* RC: a slow node that carries its charge across the joins
Vin in_s 0 pwl(0 0 {tpwr} 0.45 1.4u 0.9)
R1 in_s rc 200k
xc1 rc 0 cap_cmim w=20u l=20u

* latch: precharged while clk is low, decides rc against 0.6 V while clk is high
Vref ref 0 0.6
xpa q clk vdd vdd sg13_lv_pmos w=1u l=0.13u
xpb qb clk vdd vdd sg13_lv_pmos w=1u l=0.13u
xpc q qb vdd vdd sg13_lv_pmos w=1u l=0.13u
xpd qb q vdd vdd sg13_lv_pmos w=1u l=0.13u
xnc q qb da 0 sg13_lv_nmos w=1u l=0.13u
xnd qb q db 0 sg13_lv_nmos w=1u l=0.13u
xna da rc tail 0 sg13_lv_nmos w=2u l=0.13u
xnb db ref tail 0 sg13_lv_nmos w=2u l=0.13u
xnt tail clk 0 0 sg13_lv_nmos w=2u l=0.13u

.control
save v(clk) v(rc) v(q) v(qb)
tran 0.1n 1.5u 0 4n
set wr_singlescale
set wr_vecnames
wrdata latch.txt v(clk) v(rc) v(q) v(qb)
.endc
.end
