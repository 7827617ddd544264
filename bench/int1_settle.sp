int1_settle: first integrator settling after the largest feedback step

* --- Include: the board, powered up from 0 over tpwr
* The deck starts from power-up with no .ic, because a DC operating point failed at ss_cold.
.param tclk=195.3125n tpwr=200n tck0=250n
.include board.inc
* rst released 2 ns into the phi1 of cycle 8; the step's phi1 starts at t3 (cycle 11)
.param trel={tck0+8*tclk+2n} tin={tck0+8.75*tclk} t3={tck0+11*tclk} thold=400n
.csparam tstop={t3+tclk/2+thold}

* --- Force: eleven normal periods from tck0, then one phi1 and a phi2 held 400 ns (1 ns edges)
Vclk clk_s 0 pwl(0 0 {tck0} 0
+ {tck0+0*tclk} 0 {tck0+0*tclk+1n} {vdd} {tck0+0.5*tclk} {vdd} {tck0+0.5*tclk+1n} 0
+ {tck0+1*tclk} 0 {tck0+1*tclk+1n} {vdd} {tck0+1.5*tclk} {vdd} {tck0+1.5*tclk+1n} 0
+ {tck0+2*tclk} 0 {tck0+2*tclk+1n} {vdd} {tck0+2.5*tclk} {vdd} {tck0+2.5*tclk+1n} 0
+ {tck0+3*tclk} 0 {tck0+3*tclk+1n} {vdd} {tck0+3.5*tclk} {vdd} {tck0+3.5*tclk+1n} 0
+ {tck0+4*tclk} 0 {tck0+4*tclk+1n} {vdd} {tck0+4.5*tclk} {vdd} {tck0+4.5*tclk+1n} 0
+ {tck0+5*tclk} 0 {tck0+5*tclk+1n} {vdd} {tck0+5.5*tclk} {vdd} {tck0+5.5*tclk+1n} 0
+ {tck0+6*tclk} 0 {tck0+6*tclk+1n} {vdd} {tck0+6.5*tclk} {vdd} {tck0+6.5*tclk+1n} 0
+ {tck0+7*tclk} 0 {tck0+7*tclk+1n} {vdd} {tck0+7.5*tclk} {vdd} {tck0+7.5*tclk+1n} 0
+ {tck0+8*tclk} 0 {tck0+8*tclk+1n} {vdd} {tck0+8.5*tclk} {vdd} {tck0+8.5*tclk+1n} 0
+ {tck0+9*tclk} 0 {tck0+9*tclk+1n} {vdd} {tck0+9.5*tclk} {vdd} {tck0+9.5*tclk+1n} 0
+ {tck0+10*tclk} 0 {tck0+10*tclk+1n} {vdd} {tck0+10.5*tclk} {vdd} {tck0+10.5*tclk+1n} 0
+ {t3} 0 {t3+1n} {vdd} {t3+tclk/2} {vdd} {t3+tclk/2+1n} 0)
* the input through a driver's 100 ohm: ramped with vdd to vcm (x = 0), then to x = -1 in the
* phi2 of cycle 8, while the top plates sit on the DAC
Vinp vinp_s 0 pwl(0 0 {tpwr} {vcm_v} {tin} {vcm_v} {tin+1n} 0.30)
Rinp vinp_s vinp 100
Vinn vinn_s 0 pwl(0 0 {tpwr} {vcm_v} {tin} {vcm_v} {tin+1n} 0.80)
Rinn vinn_s vinn 100
Vtest tst_s 0 0
xdsh tst_s short_in vdd 0 drv
Vrst rst_s 0 pwl(0 0 {tpwr} {vdd} {trel} {vdd} {trel+1n} 0)
xdrst rst_s rst vdd 0 drv
* y1 low until 15 ns into the step's phi1, then high (y1_b ramps with vdd)
Vy y_s 0 pwl(0 0 {t3+15n} 0 {t3+16n} {vdd})
xdy y_s y1 vdd 0 drv
xdyb y_s y1_b vdd 0 drvn
Vy2 y2_s 0 0
xdy2 y2_s y2 vdd 0 drv
xdy2b y2_s y2_b vdd 0 drvn

* --- DUT: int1 with the transistor clkgen and bias, loaded by int2 and a comparator
xbias vdd 0 ibias ib_ota1 ib_ota2 ib_cbuf ib_clk bias
xclk vdd 0 clk ib_clk p1a p1a_b p1b p1b_b p1d p1d_b p2 p2_b p2d p2d_b pc pc_b clkgen
xi1 vdd 0 vinp vinn vrefp vrefn vcm ib_ota1 ib_cbuf p1a p1a_b p1b p1b_b p1d p1d_b
+ p2 p2_b p2d p2d_b y1 y1_b rst short_in v1p v1n int1
xi2 vdd 0 v1p v1n vrefp vrefn vcm ib_ota2 p1a p1a_b p1d p1d_b p2 p2_b p2d p2d_b
+ y1 y1_b y2 y2_b rst v2p v2n int2
xc1 vdd 0 v1p v1n pc yc yc_b comp
Cyc yc 0 20f
Cycb yc_b 0 20f

* --- Measure: a maximum step of 0.2 ns throughout (the 0.1% band of the step)
.control
save v(clk) v(v1p) v(v1n) v(p2d)
tran 0.05n $&tstop 0 0.2n
let v1d = v(v1p) - v(v1n)
set wr_singlescale
set wr_vecnames
wrdata settle.txt v(p2d) v1d
.endc
.end
