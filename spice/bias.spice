* bias: 10 uA reference distribution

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
