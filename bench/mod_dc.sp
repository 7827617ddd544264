mod_dc: the whole mash11 on transistors at a DC input

* --- Include: the board (powered up from 0 over tpwr), the clock, and the top (its leaf cells
* come from signoff)
.param tclk=195.3125n xin=0.25 tpwr=200n
.include board.inc
.include clock.inc
.param trel={tck0+8*tclk} tend={tck0+8*tclk+256*tclk+tclk/2+5n}
.csparam trel={trel} tend={tend}
.include ../spice/mash11.spice

* --- Force: clk 5.12 MHz from tck0 = 250 ns, 50 ns after the power-up ramp (phi1 first,
* bench/clock.inc); the input from a driver's 100 ohm, ramped with vdd
Vinp vinp_s 0 pwl(0 0 {tpwr} {vcm_v+xin*0.25})
Rinp vinp_s vinp 100
Vinn vinn_s 0 pwl(0 0 {tpwr} {vcm_v-xin*0.25})
Rinn vinn_s vinn 100
* rst high (ramped with vdd) from power-up until 8 cycles after the first clk edge, released 2 ns
* after clk rises (start of phi1); short_in low
Vrst rst_s 0 pwl(0 0 {tpwr} {vdd} {trel+2n} {vdd} {trel+3n} 0)
xdrst rst_s rst vdd 0 drv
Vtest tst_s 0 0
xdsh tst_s short_in vdd 0 drv

* --- DUT and its load (d1, d2: 20 fF)
xdut vdd 0 vinp vinn vrefp vrefn vcm ibias clk rst short_in d1 d2 mash11
Cd1 d1 0 20f
Cd2 d2 0 20f

* --- Measure: the records that bench/post_mod_dc.py reads, with the power delivered by the
* supply, the ibias source (from vdd) and the references
* Keep in the control section only what a segment can repeat: bench/segmented.py runs the deck
* in segments.
.control
save v(vdd) v(clk) v(d1) v(d2) v(rst) v(xdut.v1p) v(xdut.v1n) v(xdut.v2p) v(xdut.v2n) i(vdd) i(vrefp) i(vrefn) i(vcm)
tran 0.2n $&tend 0 4n
let v1d = v(xdut.v1p) - v(xdut.v1n)
let v2d = v(xdut.v2p) - v(xdut.v2n)
let pw = -v(vdd)*i(vdd) + v(vdd)*10u - 0.80*i(vrefp) - 0.30*i(vrefn) - 0.55*i(vcm)
set wr_singlescale
set wr_vecnames
wrdata mod_dc.txt v(clk) v(d1) v(d2) v(rst) v1d v2d pw
.endc
.end
