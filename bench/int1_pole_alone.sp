int1_pole_alone: first-integrator pole error of int1 alone, its phases from sources

* Include: the board (powered up from 0 over tpwr) and the clock
.param tclk=195.3125n tpwr=200n
.include board.inc
.include clock.inc
* rst lets go 2 ns into phi1 of cycle `release` (8 in run A, 9 in run B)
.param release=8 trel={tck0+release*tclk+2n}

* Tie the board's ibias to vdd. Nothing takes its 10 uA here, and its 10 Mohm shunt would hold the
* node 100 V above vdd.
Vibias ibias vdd 0

* ib_ota1 and ib_cbuf: 10 uA sunk out of each pin, as the bias block does, ramped with vdd
Iota1 ib_ota1 0 pwl(0 0 {tpwr} 10u)
Icbuf ib_cbuf 0 pwl(0 0 {tpwr} 10u)

* input at vcm through the driver's 100 ohm and int1's input switches, short_in low
Rinp vcm vinp 100
Rinn vcm vinn 100
Vtest tst_s 0 0
xdsh tst_s short_in vdd 0 drv
Vrst rst_s 0 pwl(0 0 {tpwr} {vdd} {trel} {vdd} {trel+1n} 0)
xdrst rst_s rst vdd 0 drv

* y1: high in the even cycles from the first, changing 15 ns into phi1
Vy y_s 0 pulse(0 {vdd} {tck0+15n} 1n 1n {tclk-1n} {2*tclk})
xdy y_s y1 vdd 0 drv
xdyb y_s y1_b vdd 0 drvn

* phases from sources through drivers, at the corner's edges (bench/alone.py writes them)
.include phases.inc

* DUT: int1, extracted
xi1 vdd 0 vinp vinn vrefp vrefn vcm ib_ota1 ib_cbuf p1a p1a_b p1b p1b_b p1d p1d_b
+ p2 p2_b p2d p2d_b y1 y1_b rst short_in v1p v1n int1

* Load: int2's sampling network and comparator 1's input stage (bench/int1_load.inc)
.include int1_load.inc

* Measure: 29 clk falling edges in each run (bench/post_pole.py skips the first 12 and fits the
* next 17), 5.9 us. The pins' phases go to phases.txt for the script's check.
.control
save v(clk) v(v1p) v(v1n) v(y1) v(xi1.xa) v(xi1.xb)
tran 0.2n 5.9u 0 4n
let v1d = v(v1p) - v(v1n)
let xcm = (v(xi1.xa) + v(xi1.xb))/2
set wr_singlescale
set wr_vecnames
wrdata pole.txt v(clk) v1d xcm v(y1)
wrdata phases.txt v(clk) v(p1a) v(p1a_b) v(p1b) v(p1b_b) v(p1d) v(p1d_b) v(p2) v(p2_b) v(p2d) v(p2d_b) v(pc)
.endc
.end
