* int1: compensated first integrator

.subckt int1 vdd vss vinp vinn vrefp vrefn vcm ib_ota1 ib_cbuf p1a p1a_b p1b p1b_b p1d p1d_b
+ p2 p2_b p2d p2d_b y1 y1_b rst short_in v1p v1n

* --- OTA1 with its SC CMFB (clocked by the top-plate phases, which never overlap)
xota vdd vss xb xa v1p v1n vcm vrefn ib_ota1 p1d p1d_b p2d p2d_b ota1
* --- cbuf: B = vrefn ± g*(xa - xb)/2, copied onto the bottom plates in p1b
xbuf vdd vss xa xb bp_c bn_c vrefn ib_cbuf p2 p2_b rst cbuf

* --- capacitors: Cs1 4 pF (4 x cmim4) and Ci1 8 pF (8 x cmim4) per side. The MIM's PLUS plate
* (the upper one, little parasitic) faces the OTA inputs; its lower plate, ~2% to substrate, is
* on the driven nodes (switched plates, outputs).
xcsp1 bp tp cmim4
xcsp2 bp tp cmim4
xcsp3 bp tp cmim4
xcsp4 bp tp cmim4
xcsn1 bn tn cmim4
xcsn2 bn tn cmim4
xcsn3 bn tn cmim4
xcsn4 bn tn cmim4
xcip1 xa v1p cmim4
xcip2 xa v1p cmim4
xcip3 xa v1p cmim4
xcip4 xa v1p cmim4
xcip5 xa v1p cmim4
xcip6 xa v1p cmim4
xcip7 xa v1p cmim4
xcip8 xa v1p cmim4
xcin1 xb v1n cmim4
xcin2 xb v1n cmim4
xcin3 xb v1n cmim4
xcin4 xb v1n cmim4
xcin5 xb v1n cmim4
xcin6 xb v1n cmim4
xcin7 xb v1n cmim4
xcin8 xb v1n cmim4

* --- select logic: input or short on p1d, DAC level on p2d
xinv_s sh_b short_in vss vss sg13_lv_nmos w=1u l=0.13u
xipv_s sh_b short_in vdd vdd sg13_lv_pmos w=3u l=0.13u
xsel_in vdd vss p1d sh_b short_in ein ein_b esh esh_b dacsel
xsel_y  vdd vss p2d y1 y1_b eyp eyp_b eyn eyn_b dacsel
xinv_r rst_b rst vss vss sg13_lv_nmos w=1u l=0.13u
xipv_r rst_b rst vdd vdd sg13_lv_pmos w=3u l=0.13u

* --- top-plate switches
* input: mid-rail at 1.08 V, ss, -40 C is the worst case (risk 1): wn = 40u measures 1.45 kohm
* at 0.55 V there (bench/tgtest.sp; 24u gave 2.26 kohm), so 100 ohm source + this + the bottom
* switch (~0.15 kohm) keep tau ~ 7 ns <= 8 ns with 4.1 pF
xs_inp vinp tp ein ein_b vdd vss tg wn=40u
xs_inn vinn tn ein ein_b vdd vss tg wn=40u
* short_in (production test): vcm on both top plates; 7.8 kohm at ss_cold (a single device's .op,
* design review V1) leaves part of the DAC level on the plates, which a count at a shorted input
* does not see; the pole bench drives its input through the input path instead (docs/failures.md)
xs_shp vcm tp esh esh_b vdd vss tg wn=8u
xs_shn vcm tn esh esh_b vdd vss tg wn=8u
* DAC: y1 = 1 puts vrefp on the p side and vrefn on the n side (subtracts +VREF); the
* references sit near the rails (0.30, 0.80 V), where one device of the gate is strong: ~300 ohm
xs_rpp vrefp tp eyp eyp_b vdd vss tg wn=8u
xs_rnn vrefn tn eyp eyp_b vdd vss tg wn=8u
xs_rnp vrefn tp eyn eyn_b vdd vss tg wn=8u
xs_rpn vrefp tn eyn eyn_b vdd vss tg wn=8u

* --- bottom-plate switches, all near 0.30 V where the NMOS is strong
* p1a: the large sampling charge to vrefn in 30 ns
xs_ap bp vrefn p1a p1a_b vdd vss tg wn=16u
xs_an bn vrefn p1a p1a_b vdd vss tg wn=16u
* p1b: to cbuf; only the small charge Cs1*Vx flows, but it settles with the input path
xs_bp bp bp_c p1b p1b_b vdd vss tg wn=8u
xs_bn bn bn_c p1b p1b_b vdd vss tg wn=8u
* p2: to the OTA inputs, inside the integrating loop
xs_xp bp xa p2 p2_b vdd vss tg wn=16u
xs_xn bn xb p2 p2_b vdd vss tg wn=16u

* --- reset: differential shorts only
* x is never shorted to an output, so the input (0.30 V) and output (0.55 V) common modes stay
* apart (design review R12).
xs_rv v1p v1n rst rst_b vdd vss tg wn=4u
xs_rx xa xb rst rst_b vdd vss tg wn=4u

* Drawn by layout/int1.py: the wire loads come from its extraction (signoff/int1.toml, and
* mash11.toml's layout key), so none are estimated here.
.ends int1
