int1_pole: first-integrator pole error from the decay of two runs' difference

* --- Include: the board (powered up from 0 over tpwr) and the clock
.param tclk=195.3125n tpwr=200n
.include board.inc
.include clock.inc
* rst lets go 2 ns into phi1 of cycle `release`: 8 in run A, 9 in run B (bench/segmented.py runs
* the deck once for each, --run a:release=8 --run b:release=9)
.param release=8 trel={tck0+release*tclk+2n}

* --- Force: clk 5.12 MHz, high (phi1) first from tck0 = 250 ns (bench/clock.inc); input at vcm
* through the driver's 100 ohm and int1's input switches, as in operation; short_in low (the test
* mode's own short, 8u switches of 7.8 kohm at ss_cold, left part of the DAC level on Cs1's top
* plates: a1_eff 0.5235 there, 0.4999 through the input path; docs/failures.md); rst high from
* power-up until trel
Rinp vcm vinp 100
Rinn vcm vinn 100
Vtest tst_s 0 0
xdsh tst_s short_in vdd 0 drv
Vrst rst_s 0 pwl(0 0 {tpwr} {vdd} {trel} {vdd} {trel+1n} 0)
xdrst rst_s rst vdd 0 drv
* y1: high in the even cycles from the first, changing 15 ns into phi1 (where the comparator
* would decide)
Vy y_s 0 pulse(0 {vdd} {tck0+15n} 1n 1n {tclk-1n} {2*tclk})
xdy y_s y1 vdd 0 drv
xdyb y_s y1_b vdd 0 drvn

* --- DUT: int1 with the transistor clkgen and bias
xbias vdd 0 ibias ib_ota1 ib_ota2 ib_cbuf ib_clk bias
xclk vdd 0 clk ib_clk p1a p1a_b p1b p1b_b p1d p1d_b p2 p2_b p2d p2d_b pc pc_b clkgen
xi1 vdd 0 vinp vinn vrefp vrefn vcm ib_ota1 ib_cbuf p1a p1a_b p1b p1b_b p1d p1d_b
+ p2 p2_b p2d p2d_b y1 y1_b rst short_in v1p v1n int1
* --- load: what v1 sees of the next stage, int2's sampling network (Cb = 2 units a side, its
* top switch on p1d, bottom to vrefn on p1a and to int2's x, held near 0.30 V, on p2) as in
* spice/int2.spice, and comparator 1
.include ../spice/tg.spice
xlt_p v1p lt_p p1d p1d_b vdd 0 tg wn=8u
xlt_n v1n lt_n p1d p1d_b vdd 0 tg wn=8u
xlv_p vcm lt_p p2d p2d_b vdd 0 tg wn=4u
xlv_n vcm lt_n p2d p2d_b vdd 0 tg wn=4u
xlc_p1 lb_p lt_p cap_cmim w=12.86u l=12.86u
xlc_p2 lb_p lt_p cap_cmim w=12.86u l=12.86u
xlc_n1 lb_n lt_n cap_cmim w=12.86u l=12.86u
xlc_n2 lb_n lt_n cap_cmim w=12.86u l=12.86u
xla_p lb_p vrefn p1a p1a_b vdd 0 tg wn=8u
xla_n lb_n vrefn p1a p1a_b vdd 0 tg wn=8u
xlx_p lb_p vrefn p2 p2_b vdd 0 tg wn=8u
xlx_n lb_n vrefn p2 p2_b vdd 0 tg wn=8u
xc1 vdd 0 v1p v1n pc yc yc_b comp
Cyc yc 0 20f
Cycb yc_b 0 20f

* --- Measure: 29 clk falling edges in each run (bench/post_pole.py skips the first 12: reset,
* the two releases and two cycles to settle, and fits the next 17), 5.9 us. 16 fitted cycles
* resolve beta far below the row: refitting the stand-in's 32-cycle runs over their first 16 read
* -1.554e-5 against -1.559e-5 at tt, 1.52e-4 against 1.26e-4 at ss_cold (its slow start: 64
* cycles read 1.73e-4) and -2.000e-4 against -1.999e-4 at ff_hot (docs/failures.md)
.control
save v(clk) v(v1p) v(v1n) v(y1) v(xi1.xa) v(xi1.xb)
tran 0.2n 5.9u 0 4n
let v1d = v(v1p) - v(v1n)
let xcm = (v(xi1.xa) + v(xi1.xb))/2
set wr_singlescale
set wr_vecnames
wrdata pole.txt v(clk) v1d xcm v(y1)
.endc
.end
