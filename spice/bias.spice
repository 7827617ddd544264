* bias: distributes the 10 uA reference (ibias) as four 10 uA NMOS sinks, one for each block's
* ib pin (OTA1, OTA2, cbuf, clkgen). Each receiving block puts a diode-connected PMOS on its pin,
* so a pin sits at vdd - |Vgs,p| = 0.44..0.97 V over corners and blocks (clkgen's W/L 4 diode
* lowest, OTA2's W/L 24 highest): the sinks must hold 10 uA down to ~0.4 V. Self-biased (Sooch) cascode mirror: bottom and cascode gates both on the ibias node, no
* extra bias branch (the block's own current is the 10 uA reference alone, 12 uW at tt).
* The cascodes are 12x stronger (W/L) than the bottom devices, so the bottom devices keep
* Vds = Vgs,b - Vgs,c = 0.21..0.29 V over corners and the bottom Vds of input and outputs are equal
* by construction: the ratio is exact to the cascodes' output resistance. Measured (bench/bias_dc.sp,
* each pin into its block's diode): within 1.94 % of 10 uA at tt, ss_cold, ff_hot and the five
* crossing corners of docs/crossings.md.
.subckt bias vdd vss ibias ib_ota1 ib_ota2 ib_cbuf ib_clk
* input branch: cascode xc0 over bottom xb0, both gates on ibias (diode through the stack)
* bottom: W/L = 1/2 at L = 4 um: long L for matching and output resistance
xb0 x0 ibias vss vss sg13_lv_nmos w=2u l=4u ng=1
* cascode: W/L = 6 at L = 2 um: low Vgs so that x0 stays above the bottom device's Vdsat
xc0 ibias ibias x0 vss sg13_lv_nmos w=12u l=2u ng=2
* four identical output legs
xb1 x1 ibias vss vss sg13_lv_nmos w=2u l=4u ng=1
xc1 ib_ota1 ibias x1 vss sg13_lv_nmos w=12u l=2u ng=2
xb2 x2 ibias vss vss sg13_lv_nmos w=2u l=4u ng=1
xc2 ib_ota2 ibias x2 vss sg13_lv_nmos w=12u l=2u ng=2
xb3 x3 ibias vss vss sg13_lv_nmos w=2u l=4u ng=1
xc3 ib_cbuf ibias x3 vss sg13_lv_nmos w=12u l=2u ng=2
xb4 x4 ibias vss vss sg13_lv_nmos w=2u l=4u ng=1
xc4 ib_clk ibias x4 vss sg13_lv_nmos w=12u l=2u ng=2
.ends bias
