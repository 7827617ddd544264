ramp: a deck for the segmented runs' tests with a stand-in simulator
.param tpwr=200n
Vdd vdd 0 pwl(0 0 {tpwr} {vdd})
Vin a 0 pwl(0 0 1u 1)
R1 a b 1k
C1 b 0 1p
.control
save v(a) v(b)
tran 0.2n 1.5u 0 4n
let d = v(a) - v(b)
set wr_singlescale
set wr_vecnames
wrdata rec.txt v(a) d
.endc
.end
