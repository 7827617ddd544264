* ota1: folded-cascode OTA of the first integrator

* Split into amplifier and SC CMFB only so that bench/ota1_loop.sp can break the CM loop at the
* CMFB output (cmc) with the same two subcircuits.
.subckt ota1 vdd vss inp inn outp outn vcm ib p1 p1_b p2 p2_b
xamp  vdd vss inp inn outp outn cmc vbref ib ota1_amp
xcmfb vdd vss outp outn cmc vbref vcm p1 p1_b p2 p2_b ota1_cmfb
.ends ota1

* ---------------------------------------------------------------------------------------------
* Amplifier. cmc: CMFB control gate (half of each folding sink); vbref: the gate voltage at which
* that half carries its nominal 80 uA (the CMFB samples vcm - vbref onto its caps).
.subckt ota1_amp vdd vss inp inn outp outn cmc vbref ib
* --- bias, all from ib (10 uA sunk out of the pin)
* PMOS unit current source: 10 uA in w=8u l=1u (gm/Id ~ 10, Vdsat ~ 0.15 V); long L for
* matching of the loads and a quiet tail. Diode on ib:
xmpb  ib ib vdd vdd sg13_lv_pmos w=8u l=1u ng=2
* 10 uA into the NMOS reference diode: vbref = gate of the folding-sink unit
xmp1  vbref ib vdd vdd sg13_lv_pmos w=8u l=1u ng=2
* NMOS sink unit: 10 uA in w=2u l=1u (gm/Id ~ 10): low gm next to the pair (noise), L=1u (offset).
* vbref also is the CMFB's reference level.
xmnr  vbref vbref vss vss sg13_lv_nmos w=2u l=1u ng=1
* PMOS cascode gate: 10 uA pulled by an NMOS unit out of a narrow PMOS diode; w sets the loads'
* Vds to ~0.24 V at tt (top of the output swing ~0.8 V at 1.2 V)
xmn3  vbcp vbref vss vss sg13_lv_nmos w=2u l=1u ng=1
xmpc  vbcp vbcp vdd vdd sg13_lv_pmos w=1.4u l=1u ng=1
* --- tail: 16 units = 160 uA (slew I_tail/2 = 80 uA per side)
xmt   tail ib vdd vdd sg13_lv_pmos w=128u l=1u ng=32
* --- input pair: 80 uA each, gm/Id ~ 15 (gm ~ 1.2 mS), L = 0.5u against offset and 1/f;
* sigma(dVt) ~ 2.2 mV.um/sqrt(48 um^2) = 0.3 mV a device. inp's drain folds to outn.
xm1   fn inp tail vdd sg13_lv_pmos w=96u l=0.5u ng=12
xm2   fp inn tail vdd sg13_lv_pmos w=96u l=0.5u ng=12
* --- folding sinks, 160 uA each: half fixed (vbref), half driven by the CMFB (cmc).
* 16 units of w=2u l=1u, Vdsat ~ 0.15-0.19 V. Their Vds is the booster's Vgs: 0.23 V at tt,
* 0.33 V at ss_cold, 0.14 V at ff_hot (sinks near triode there; the booster keeps A0 at 56 dB).
xm3a  fn vbref vss vss sg13_lv_nmos w=16u l=1u ng=4
xm3b  fn cmc vss vss sg13_lv_nmos w=16u l=1u ng=4
xm4a  fp vbref vss vss sg13_lv_nmos w=16u l=1u ng=4
xm4b  fp cmc vss vss sg13_lv_nmos w=16u l=1u ng=4
* --- NMOS cascodes, 80 uA, gm/Id ~ 15, L = 0.3u: the fold-node pole gm/C sits well above the
* hold-phase crossover. The kit's NMOS gives gm/gds ~ 20 at Vds ~ 0.25 V whatever L, so the plain
* cascode would leave A0 ~ 48 dB: each cascode is regulated (gain-boosted) by one NMOS booster.
xm5   outn gbn fn vss sg13_lv_nmos w=16u l=0.3u ng=4
xm6   outp gbp fp vss sg13_lv_nmos w=16u l=0.3u ng=4
* --- boosters: common-source NMOS in weak inversion, 10 uA; its Vgs (~0.23 V) sets the fold node,
* i.e. the sinks' Vds; gain ~ 30 multiplies the NMOS side's output resistance. The boosters and
* their loads set the fold node's noise, which the sinks (in triode at ff_hot) and the fold
* node's capacitance turn into current: at 5 uA they gave 7 of phi2's 10.8 uV at ff_hot; twice
* the current at the same density halves that power (phi2 9.7 uV). A level-shifted booster as in
* ota2 (strong inversion, gm/Id ~ 7) gave 19.7 uV and a 12 deg hold margin (docs/failures.md).
xmb1  gbn fn vss vss sg13_lv_nmos w=32u l=0.5u ng=8
xmb2  gbp fp vss vss sg13_lv_nmos w=32u l=0.5u ng=8
xmbl1 gbn ib vdd vdd sg13_lv_pmos w=8u l=1u ng=2
xmbl2 gbp ib vdd vdd sg13_lv_pmos w=8u l=1u ng=2
* --- PMOS cascodes, 80 uA
xm7   outn vbcp dn vdd sg13_lv_pmos w=40u l=0.3u ng=8
xm8   outp vbcp dp vdd sg13_lv_pmos w=40u l=0.3u ng=8
* --- PMOS loads: 8 units = 80 uA each
xm9   dn ib vdd vdd sg13_lv_pmos w=64u l=1u ng=16
xm10  dp ib vdd vdd sg13_lv_pmos w=64u l=1u ng=16
.ends ota1_amp

* ---------------------------------------------------------------------------------------------
* SC CMFB (Castello): Cc from each output to cmc, always; Cs per side to the output/cmc in p1 and
* to vcm/vbref in p2, so that in steady state v(cmc) - vbref = (outp+outn)/2 - vcm.
* Cc = 200 fF against ~0.4 pF of sink-half gates (divider ~0.5); Cs = Cc/2 refreshes it.
* Small switches (wn = 0.5u): little charge injection, Ron*Cs < 1 ns.
.subckt ota1_cmfb vdd vss outp outn cmc vbref vcm p1 p1_b p2 p2_b
xccp outp cmc cap_cmim w=11.5u l=11.5u
xccn outn cmc cap_cmim w=11.5u l=11.5u
xcsp sp smp cap_cmim w=8.1u l=8.1u
xcsn sn smn cap_cmim w=8.1u l=8.1u
xs1 sp outp p1 p1_b vdd vss tg wn=0.5u
xs2 smp cmc p1 p1_b vdd vss tg wn=0.5u
xs3 sp vcm p2 p2_b vdd vss tg wn=0.5u
xs4 smp vbref p2 p2_b vdd vss tg wn=0.5u
xs5 sn outn p1 p1_b vdd vss tg wn=0.5u
xs6 smn cmc p1 p1_b vdd vss tg wn=0.5u
xs7 sn vcm p2 p2_b vdd vss tg wn=0.5u
xs8 smn vbref p2 p2_b vdd vss tg wn=0.5u
.ends ota1_cmfb
