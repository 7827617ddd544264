* comp: StrongARM latched comparator

.subckt comp vdd vss inp inn pc y y_b
* tail: 4 um minimum-L switch, a fast pull of the pair's sources to ground
xt tl pc vss vss sg13_lv_nmos w=4u l=0.13u ng=1
* NMOS input: at 0.55 V common mode and vdd = 1.08 V, ss, -40 C the NMOS pair keeps
* Vgs = 0.55 V over its source (the tail pulls it to ground) while a PMOS pair would see only
* vdd - 0.55 = 0.53 V and carries half the mobility: NMOS decides faster.
* Offset: the kit's Avt is 3.9 mV*um (NMOS), 2.2 mV*um (PMOS). Input pair 8 x 0.5 um (4 um^2):
* sigma = sqrt(2)*3.9/2 = 2.8 mV; the latch's mismatch is divided by the pair's gain, total
* ~3.5 mV (budget 5 mV).
* input pair: 8 x 0.5 um each (offset, above), two fingers
xi1 d1 inp tl vss sg13_lv_nmos w=8u l=0.5u ng=2
xi2 d2 inn tl vss sg13_lv_nmos w=8u l=0.5u ng=2
* NMOS cross-coupled pair over the input devices; x1 falls when inp > inn
xn1 x1 x2 d1 vss sg13_lv_nmos w=2u l=0.26u ng=1
xn2 x2 x1 d2 vss sg13_lv_nmos w=2u l=0.26u ng=1
* PMOS cross-coupled pair: restores the losing side to vdd
xp1 x1 x2 vdd vdd sg13_lv_pmos w=2u l=0.26u ng=1
xp2 x2 x1 vdd vdd sg13_lv_pmos w=2u l=0.26u ng=1
* precharge of the outputs and of the pair's drains (no memory of the last decision)
xr1 x1 pc vdd vdd sg13_lv_pmos w=1u l=0.13u
xr2 x2 pc vdd vdd sg13_lv_pmos w=1u l=0.13u
xr3 d1 pc vdd vdd sg13_lv_pmos w=1u l=0.13u
xr4 d2 pc vdd vdd sg13_lv_pmos w=1u l=0.13u
* buffers: two small inverters on each side keep the SR latch off x1/x2. The latch's input
* capacitance depends on its state (channel under a NAND input on or off); loading x1/x2 with
* it directly gave the StrongARM a memory of the last decision (12 mV of hysteresis, failures.md).
* The first inverters are in the same state in every precharge, so x1 and x2 see equal loads.
xb1n s1 x1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xb1p s1 x1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xb2n s2 x2 vss vss sg13_lv_nmos w=0.5u l=0.13u
xb2p s2 x2 vdd vdd sg13_lv_pmos w=1u l=0.13u
xc1n z1 s1 vss vss sg13_lv_nmos w=1u l=0.13u
xc1p z1 s1 vdd vdd sg13_lv_pmos w=2u l=0.13u
xc2n z2 s2 vss vss sg13_lv_nmos w=1u l=0.13u
xc2p z2 s2 vdd vdd sg13_lv_pmos w=2u l=0.13u
* NAND SR latch (active-low set/reset z1 = x1, z2 = x2, both high in precharge = hold)
* q = nand(z1, qb): x1 low (inp won) sets q = 1
xq1n1 q z1 q1 vss sg13_lv_nmos w=1u l=0.13u
xq1n2 q1 qb vss vss sg13_lv_nmos w=1u l=0.13u
xq1p1 q z1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xq1p2 q qb vdd vdd sg13_lv_pmos w=1u l=0.13u
xq2n1 qb z2 q2 vss sg13_lv_nmos w=1u l=0.13u
xq2n2 q2 q vss vss sg13_lv_nmos w=1u l=0.13u
xq2p1 qb z2 vdd vdd sg13_lv_pmos w=1u l=0.13u
xq2p2 qb q vdd vdd sg13_lv_pmos w=1u l=0.13u
* output buffers: y = not qb = q, y_b = not q; 2 um / 4 um drive ~40 fF (DAC select + output)
* each in well under a nanosecond, and keep the loads off the latch
xo1n y qb vss vss sg13_lv_nmos w=2u l=0.13u
xo1p y qb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
xo2n y_b q vss vss sg13_lv_nmos w=2u l=0.13u
xo2p y_b q vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
.ends comp
