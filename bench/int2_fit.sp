int2_fit: stage 2's update fitted on int2 alone, its phases, v1, y1 and y2 from sources

* Include: the board (powered up from 0 over tpwr) and the clock
.param tclk=195.3125n tpwr=200n
.include board.inc
.include clock.inc
* v1, y1 and y2 from the generated table, with its cycle counts (release, updates)
.include int2_stimulus.inc
* rst lets go 2 ns into phi1 of cycle `release`; the fit's `updates` cycles start there
.param trel={tck0+release*tclk+2n} tend={tck0+(release+updates+1)*tclk+tclk/2+5n}
.csparam tend={tend}

* Tie the board's ibias to vdd: nothing takes its 10 uA here
Vibias ibias vdd 0

* ib_ota2: 10 uA sunk out of the pin, as the bias block does, ramped with vdd
Iota2 ib_ota2 0 pwl(0 0 {tpwr} 10u)

* v1 from stage 1's stand-in: a source behind 100 ohm, held in phi1 and moved in phi2; y1 and y2
* through the logic drivers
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

* Load: comparator 2's input stage (bench/comp_input.inc)
.include comp_input.inc
xc2 v2p v2n pc vdd 0 comp_input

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
