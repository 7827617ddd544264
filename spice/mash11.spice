* mash11: top of the MASH 1-1 modulator

* Not a listed cell: benches .include it, and its leaf cells come from their own files.
.subckt mash11 vdd vss vinp vinn vrefp vrefn vcm ibias clk rst short_in d1 d2
xbias vdd vss ibias ib_ota1 ib_ota2 ib_cbuf ib_clk bias
xclk vdd vss clk ib_clk p1a p1a_b p1b p1b_b p1d p1d_b p2 p2_b p2d p2d_b pc pc_b clkgen
xint1 vdd vss vinp vinn vrefp vrefn vcm ib_ota1 ib_cbuf p1a p1a_b p1b p1b_b p1d p1d_b
+ p2 p2_b p2d p2d_b y1 y1_b rst short_in v1p v1n int1
xcmp1 vdd vss v1p v1n pc y1 y1_b comp
xint2 vdd vss v1p v1n vrefp vrefn vcm ib_ota2 p1a p1a_b p1d p1d_b p2 p2_b p2d p2d_b
+ y1 y1_b y2 y2_b rst v2p v2n int2
xcmp2 vdd vss v2p v2n pc y2 y2_b comp
* output drivers: d1/d2 leave the block through an inverter pair, so the 20 fF (and the
* integrator's wiring) never loads the comparator latches' internal nodes
xo1n d1_b y1 vss vss sg13_lv_nmos w=1u l=0.13u
xo1p d1_b y1 vdd vdd sg13_lv_pmos w=2u l=0.13u
xo2n d1 d1_b vss vss sg13_lv_nmos w=2u l=0.13u
xo2p d1 d1_b vdd vdd sg13_lv_pmos w=4u l=0.13u
xo3n d2_b y2 vss vss sg13_lv_nmos w=1u l=0.13u
xo3p d2_b y2 vdd vdd sg13_lv_pmos w=2u l=0.13u
xo4n d2 d2_b vss vss sg13_lv_nmos w=2u l=0.13u
xo4p d2 d2_b vdd vdd sg13_lv_pmos w=4u l=0.13u
* clock-line wire loads until drawn
xw1 p1d vss cparasitic c=50f
xw2 p1d_b vss cparasitic c=50f
xw3 p2 vss cparasitic c=50f
xw4 p2_b vss cparasitic c=50f
xw5 p2d vss cparasitic c=50f
xw6 p2d_b vss cparasitic c=50f
xw7 p1a vss cparasitic c=30f
xw8 p1a_b vss cparasitic c=30f
xw9 p1b vss cparasitic c=30f
xw10 p1b_b vss cparasitic c=30f
.ends mash11
