int2_fit: stage 2's update fitted on int2 alone, its phases, v1, y1 and y2 from sources

* Include: the board (powered up from 0 over tpwr) and the clock
.param tclk=195.3125n tpwr=200n
.include board.inc
.include clock.inc
* rst lets go 2 ns into phi1 of cycle 8; the fit's 20 cycles start there (bench/int2_stimulus.inc)
.param trel={tck0+8*tclk+2n} tend={tck0+8*tclk+21*tclk+tclk/2+5n}
.csparam tend={tend}

* Tie the board's ibias to vdd: nothing takes its 10 uA here
Vibias ibias vdd 0

* ib_ota2: 10 uA sunk out of the pin, as the bias block does, ramped with vdd
Iota2 ib_ota2 0 pwl(0 0 {tpwr} 10u)

* v1 from stage 1's stand-in: a source behind 100 ohm, held in phi1 and moved in phi2; y1 and y2
* through the logic drivers, both from the generated table
.include int2_stimulus.inc
Rv1p v1p_s v1p 100
Rv1n v1n_s v1n 100
xdy1 y1_s y1 vdd 0 drv
xdy1b y1_s y1_b vdd 0 drvn
xdy2 y2_s y2 vdd 0 drv
xdy2b y2_s y2_b vdd 0 drvn
Vrst rst_s 0 pwl(0 0 {tpwr} {vdd} {trel} {vdd} {trel+1n} 0)
xdrst rst_s rst vdd 0 drv

* phases from sources through drivers, at the corner's edges (bench/alone.py writes them)
.include phases.inc

* DUT: int2
xi2 vdd 0 v1p v1n vrefp vrefn vcm ib_ota2 p1a p1a_b p1d p1d_b p2 p2_b p2d p2d_b
+ y1 y1_b y2 y2_b rst v2p v2n int2

* Load: comparator 2's input, spice/comp.spice's tail, input pair and drain precharge (as
* bench/int1_pole_alone.sp puts comparator 1 on v1)
xct ctl pc 0 0 sg13_lv_nmos w=4u l=0.13u ng=1
xci1 cd1 v2p ctl 0 sg13_lv_nmos w=8u l=0.5u ng=2
xci2 cd2 v2n ctl 0 sg13_lv_nmos w=8u l=0.5u ng=2
xcr1 cd1 pc vdd vdd sg13_lv_pmos w=1u l=0.13u
xcr2 cd2 pc vdd vdd sg13_lv_pmos w=1u l=0.13u

* Measure: the record that bench/post_int2_fit.py reads, and the pins' phases for bench/alone.py
.control
save v(clk) v(rst) v(y1) v(y2) v(v1p) v(v1n) v(v2p) v(v2n)
tran 0.2n $&tend 0 4n
let v1d = v(v1p) - v(v1n)
let v2d = v(v2p) - v(v2n)
set wr_singlescale
set wr_vecnames
wrdata int2_fit.txt v(clk) v(rst) v(y1) v(y2) v1d v2d
wrdata phases.txt v(clk) v(p1a) v(p1a_b) v(p1d) v(p1d_b) v(p2) v(p2_b) v(p2d) v(p2d_b) v(pc)
.endc
.end
