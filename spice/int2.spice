* int2: stage-2 integrator

.subckt int2 vdd vss v1p v1n vrefp vrefn vcm ib_ota2 p1a p1a_b p1d p1d_b p2 p2_b p2d p2d_b
+ y1 y1_b y2 y2_b rst v2p v2n

xota vdd vss xb xa v2p v2n vcm ib_ota2 p1d p1d_b p2d p2d_b ota2

* --- capacitors (PLUS, the upper plate with little parasitic, on the OTA side)
xcbp1 bp tbp cap_cmim w=12.86u l=12.86u
xcbp2 bp tbp cap_cmim w=12.86u l=12.86u
xcbn1 bn tbn cap_cmim w=12.86u l=12.86u
xcbn2 bn tbn cap_cmim w=12.86u l=12.86u
xc1p  bp t1p cap_cmim w=12.86u l=12.86u
xc1n  bn t1n cap_cmim w=12.86u l=12.86u
xc2p  bp t2p cap_cmim w=12.86u l=12.86u
xc2n  bn t2n cap_cmim w=12.86u l=12.86u
xcip1 xa v2p cap_cmim w=12.86u l=12.86u
xcip2 xa v2p cap_cmim w=12.86u l=12.86u
xcin1 xb v2n cap_cmim w=12.86u l=12.86u
xcin2 xb v2n cap_cmim w=12.86u l=12.86u

* --- DAC select on p2d by y1 and by y2
xsel1 vdd vss p2d y1 y1_b e1p e1p_b e1n e1n_b dacsel
xsel2 vdd vss p2d y2 y2_b e2p e2p_b e2n e2n_b dacsel
xinv_r rst_b rst vss vss sg13_lv_nmos w=1u l=0.13u
xipv_r rst_b rst vdd vdd sg13_lv_pmos w=3u l=0.13u

* The bottom node's charge is frozen when p1a opens (~30 ns into phi1, 24 ns at -20%), so every
* top plate must have settled by then, not by the end of phi1.
* --- Cb top plates: v1 in phi1 (mid-rail, 0.40-0.70 V a side), vcm in phi2. wn = 8u: at ss_cold
* Cb's top is within 0.2 mV of v1 (differential) 0.5 ns before p1a opens; 16u read the same.
xs_v1p v1p tbp p1d p1d_b vdd vss tg wn=8u
xs_v1n v1n tbn p1d p1d_b vdd vss tg wn=8u
xs_cbp vcm tbp p2d p2d_b vdd vss tg wn=4u
xs_cbn vcm tbn p2d p2d_b vdd vss tg wn=4u
* --- Cc top plates: vcm in phi1, the reference by y in phi2 (y = 1: vrefp on the p side).
* The vcm switches return each top plate from vrefp or vrefn to mid-rail within p1a: wn = 8u
* (~12 kohm x 0.27 pF at ss_cold: within 0.1 mV of vcm 20 ns into phi1). At wn = 2u (~47 kohm)
* a plate was still 3-7 mV off vcm 0.5 ns before p1a opened at ss_cold, so the bottom node kept
* an error set by the previous cycle's y1 and y2: +-5 mV there at the end of phi1, +-10 mV in v2.
xs_c1p vcm t1p p1d p1d_b vdd vss tg wn=8u
xs_c1n vcm t1n p1d p1d_b vdd vss tg wn=8u
xs_c2p vcm t2p p1d p1d_b vdd vss tg wn=8u
xs_c2n vcm t2n p1d p1d_b vdd vss tg wn=8u
xs_1pp vrefp t1p e1p e1p_b vdd vss tg wn=2u
xs_1nn vrefn t1n e1p e1p_b vdd vss tg wn=2u
xs_1np vrefn t1p e1n e1n_b vdd vss tg wn=2u
xs_1pn vrefp t1n e1n e1n_b vdd vss tg wn=2u
xs_2pp vrefp t2p e2p e2p_b vdd vss tg wn=2u
xs_2nn vrefn t2n e2p e2p_b vdd vss tg wn=2u
xs_2np vrefn t2p e2n e2n_b vdd vss tg wn=2u
xs_2pn vrefp t2n e2n e2n_b vdd vss tg wn=2u
* --- shared bottom node (1 pF a side): vrefn in p1a, the OTA input in p2
xs_ap bp vrefn p1a p1a_b vdd vss tg wn=8u
xs_an bn vrefn p1a p1a_b vdd vss tg wn=8u
xs_xp bp xa p2 p2_b vdd vss tg wn=8u
xs_xn bn xb p2 p2_b vdd vss tg wn=8u

* --- reset: differential shorts only
xs_rv v2p v2n rst rst_b vdd vss tg wn=2u
xs_rx xa xb rst rst_b vdd vss tg wn=2u

* --- estimated wire loads until drawn
xw_xa xa vss cparasitic c=30f
xw_xb xb vss cparasitic c=30f
xw_vp v2p vss cparasitic c=40f
xw_vn v2n vss cparasitic c=40f
xw_tbp tbp vss cparasitic c=30f
xw_tbn tbn vss cparasitic c=30f
xw_t1p t1p vss cparasitic c=20f
xw_t1n t1n vss cparasitic c=20f
xw_t2p t2p vss cparasitic c=20f
xw_t2n t2n vss cparasitic c=20f
.ends int2
