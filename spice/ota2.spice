* ota2: folded-cascode OTA of the second integrator

* Split into amplifier and SC CMFB as in ota1, so that bench/ota2_loop.sp can break the CM loop.
.subckt ota2 vdd vss inp inn outp outn vcm ib p1 p1_b p2 p2_b
xamp  vdd vss inp inn outp outn cmc vbref ib ota2_amp
xcmfb vdd vss outp outn cmc vbref vcm p1 p1_b p2 p2_b ota2_cmfb
.ends ota2

* ---------------------------------------------------------------------------------------------
.subckt ota2_amp vdd vss inp inn outp outn cmc vbref ib
* --- bias, all from ib (10 uA sunk out of the pin). PMOS unit: 10 uA in w=24u l=1u ng=6, three
* times OTA1's W/L at its current so that the loads' Vdsat is ~0.11 V at ss_cold (0.15 V at
* w=8u): the load and its cascode then fit above 0.80 V at 1.08 V.
xmpb  ib ib vdd vdd sg13_lv_pmos w=24u l=1u ng=6
* 2.5 uA into the NMOS reference diode (1/8 of a sink pair, same density): vbref
xmp1  vbref ib vdd vdd sg13_lv_pmos w=6u l=1u ng=1
xmnr  vbref vbref vss vss sg13_lv_nmos w=1u l=2u ng=1
xwb1  vbref vss cparasitic c=10f
* PMOS cascode gate: 2.5 uA out of a narrow PMOS diode, sized for the loads' Vds - Vdsat of
* 0.06-0.08 V at every corner (w=0.35u left 0.10 V at ss_cold and cut the output's top)
xmn3  vbcp vbref vss vss sg13_lv_nmos w=1u l=2u ng=1
xmpc  vbcp vbcp vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1
* --- tail: 20 uA (slew 10 uA per side into ~0.5 pF: 20 V/us)
xmt   tail ib vdd vdd sg13_lv_pmos w=48u l=1u ng=12
xwt   tail vss cparasitic c=10f
* --- input pair: 10 uA each, gm/Id ~ 18 (gm ~ 0.18 mS); W.L = 12 um^2: sigma(dVt) ~ 0.6 mV a
* device. inp's drain folds to outn.
xm1   fn inp tail vdd sg13_lv_pmos w=24u l=0.5u ng=4
xm2   fp inn tail vdd sg13_lv_pmos w=24u l=0.5u ng=4
* --- folding sinks, ~20 uA each: a fixed half (vbref) and a half on the CMFB (cmc); L = 2u: their
* gm is ~ the pair's, so their W.L (~15 um^2 a side) is what keeps the offset down. The fixed half
* is 3.4u, not 4u: at 4u it carried 12.9 of the 19 uA at ss_cold, which left cmc 59 mV below
* vbref and the output CM at 0.49 V instead of 0.55 V (SC CMFB: out CM - vcm = cmc - vbref).
xm3a  fn vbref vss vss sg13_lv_nmos w=3.4u l=2u ng=1
xm3b  fn cmc vss vss sg13_lv_nmos w=4u l=2u ng=1
xm4a  fp vbref vss vss sg13_lv_nmos w=3.4u l=2u ng=1
xm4b  fp cmc vss vss sg13_lv_nmos w=4u l=2u ng=1
xwfn  fn vss cparasitic c=10f
xwfp  fp vss cparasitic c=10f
* --- NMOS cascodes, 10 uA, regulated by boosters (the kit's NMOS gives gm/gds ~ 20 at Vds ~ 0.25
* V, so the plain cascode would leave A0 below 50 dB). w=6u (Vdsat ~0.1 V at ss_cold) so that
* outn can reach fn + 0.1 V.
xm5   outn gbn fn vss sg13_lv_nmos w=6u l=0.3u ng=1
xm6   outp gbp fp vss sg13_lv_nmos w=6u l=0.3u ng=1
* --- boosters with a level shift. The fold node settles where Vgs(booster) - Vsg(shifter) = fn.
* A booster gated by fn itself (as in ota1) set fn to its own Vgs in weak inversion: 0.33 V at
* ss_cold (outn could not go below ~0.45 V: gain 50 at 0.45 V differential) and 0.15 V at ff_hot
* (sinks in triode). Here the booster is a long narrow NMOS in strong inversion (Vgs 0.62-0.67 V
* over the corners, near its zero-temperature-coefficient point) and the shifter a wide PMOS
* source follower in weak inversion (0.4 uA), whose Vsg falls with the booster's Vt: fn = 0.195 V
* (ss_cold), 0.24 V (tt), 0.30 V (ff_hot), tracking the sinks' Vdsat (0.16, 0.19, 0.22 V).
* Follower 8u/0.5u, not 16u/1u (same Vsg): its gate loads the fold node, and the larger one took
* the hold-phase margin from 72 to 64 deg at ss_cold.
xmf1  vss fn lsn vdd sg13_lv_pmos w=8u l=0.5u ng=2
xmf2  vss fp lsp vdd sg13_lv_pmos w=8u l=0.5u ng=2
xmfl1 lsn ib vdd vdd sg13_lv_pmos w=1u l=1u ng=1
xmfl2 lsp ib vdd vdd sg13_lv_pmos w=1u l=1u ng=1
* booster: 1.25 uA, gm ~ 10 uS, gain ~ 60 into its PMOS load
xmb1  gbn lsn vss vss sg13_lv_nmos w=0.3u l=8u ng=1
xmb2  gbp lsp vss vss sg13_lv_nmos w=0.3u l=8u ng=1
xmbl1 gbn ib vdd vdd sg13_lv_pmos w=3u l=1u ng=1
xmbl2 gbp ib vdd vdd sg13_lv_pmos w=3u l=1u ng=1
xwgn  gbn vss cparasitic c=5f
xwgp  gbp vss cparasitic c=5f
* --- PMOS cascodes, 10 uA; w=12u (Vdsat ~0.11 V at ss_cold) so that outp can reach 0.80 V
xm7   outn vbcp dn vdd sg13_lv_pmos w=12u l=0.3u ng=2
xm8   outp vbcp dp vdd sg13_lv_pmos w=12u l=0.3u ng=2
* --- PMOS loads: 1 unit = 10 uA each
xm9   dn ib vdd vdd sg13_lv_pmos w=24u l=1u ng=6
xm10  dp ib vdd vdd sg13_lv_pmos w=24u l=1u ng=6
xwon  outn vss cparasitic c=10f
xwop  outp vss cparasitic c=10f
.ends ota2_amp

* ---------------------------------------------------------------------------------------------
* SC CMFB as in ota1: Cc = 50 fF against ~0.1 pF of sink-half gates, Cs = 25 fF; Cs to the
* outputs/cmc in p1, to vcm/vbref in p2. Minimum switches (wn = 0.3u) for little injection.
.subckt ota2_cmfb vdd vss outp outn cmc vbref vcm p1 p1_b p2 p2_b
xccp outp cmc cap_cmim w=5.7u l=5.7u
xccn outn cmc cap_cmim w=5.7u l=5.7u
xcsp sp smp cap_cmim w=4u l=4u
xcsn sn smn cap_cmim w=4u l=4u
xs1 sp outp p1 p1_b vdd vss tg wn=0.3u
xs2 smp cmc p1 p1_b vdd vss tg wn=0.3u
xs3 sp vcm p2 p2_b vdd vss tg wn=0.3u
xs4 smp vbref p2 p2_b vdd vss tg wn=0.3u
xs5 sn outn p1 p1_b vdd vss tg wn=0.3u
xs6 smn cmc p1 p1_b vdd vss tg wn=0.3u
xs7 sn vcm p2 p2_b vdd vss tg wn=0.3u
xs8 smn vbref p2 p2_b vdd vss tg wn=0.3u
xwc cmc vss cparasitic c=5f
.ends ota2_cmfb
