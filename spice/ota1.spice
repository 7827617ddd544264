* ota1: folded-cascode OTA of the first integrator

* Split into amplifier, SC CMFB and the boosters' SC level shift so that bench/ota1_loop.sp can
* break the CM loop at the CMFB output (cmc) with the same subcircuits.
.subckt ota1 vdd vss inp inn outp outn vcm vrefn ib p1 p1_b p2 p2_b
xlvs  vss bgn bgp fn fp q fref p1 p2 ota1_shift
xcmfb vdd vss outp outn cmc vrep vcm p1 p1_b p2 p2_b ota1_cmfb
xamp  vdd vss inp inn outp outn cmc vbref vrep vrefn ib bgn bgp fn fp q fref ota1_amp
.ends ota1

* ---------------------------------------------------------------------------------------------
* Amplifier. cmc: CMFB control gate (half of each folding sink); vbref: the gate voltage of the
* fixed half; vrep: the cmc at which a branch balances with its output at vcm, from a replica
* (the CMFB samples vcm - vrep onto its caps). bgn, bgp: the boosters' gates, fed from the fold
* nodes fn, fp through ota1_shift. q, fref: the boosters' replica and the fold nodes' level,
* which ota1_shift applies.
.subckt ota1_amp vdd vss inp inn outp outn cmc vbref vrep vrefn ib bgn bgp fn fp q fref
* --- bias, all from ib (10 uA sunk out of the pin)
* PMOS unit current source: 10 uA in w=8u l=1u (gm/Id ~ 10, Vdsat ~ 0.15 V); long L for
* matching of the loads and a quiet tail. Diode on ib:
xmpb  ib ib vdd vdd sg13_lv_pmos w=8u l=1u ng=2
* 10 uA into the NMOS reference diode: vbref = gate of the folding-sink unit
xmp1  vbref ib vdd vdd sg13_lv_pmos w=8u l=1u ng=2
* NMOS sink unit: 10 uA in w=2u l=1u (gm/Id ~ 10): low gm next to the pair (noise), L=1u (offset)
xmnr  vbref vbref vss vss sg13_lv_nmos w=2u l=1u ng=1
* PMOS cascode gate: 10 uA pulled by an NMOS unit out of a PMOS diode; w=2u leaves the loads
* 0.06-0.08 V above their Vdsat at 1.08 V, hot and cold (1.4u left the cascodes in triode at
* ss, 1.08 V, 85 C)
xmn3  vbcp vbref vss vss sg13_lv_nmos w=2u l=1u ng=1
xmpc  vbcp vbcp vdd vdd sg13_lv_pmos w=2u l=1u ng=1
* --- tail: 16 units = 160 uA (slew I_tail/2 = 80 uA per side), in 8 um fingers as the pair
xmt   tail ib vdd vdd sg13_lv_pmos w=128u l=1u ng=16
* --- input pair: 80 uA each, gm/Id ~ 15 (gm ~ 1.2 mS), L = 0.5u against offset and 1/f;
* sigma(dVt) ~ 2.2 mV.um/sqrt(48 um^2) = 0.3 mV a device. inp's drain folds to outn.
xm1   fn inp tail vdd sg13_lv_pmos w=96u l=0.5u ng=12
xm2   fp inn tail vdd sg13_lv_pmos w=96u l=0.5u ng=12
* --- PMOS cascodes, 80 uA; w=80u (twice the first cut's) for the output's top at 1.08 V and
* 85 C, where the cascode and the load share what the output leaves: gain 400 at 0.375 V
* differential there, against 300 at 40u
xm7   outn vbcp dn vdd sg13_lv_pmos w=80u l=0.3u ng=10
xm8   outp vbcp dp vdd sg13_lv_pmos w=80u l=0.3u ng=10
* --- CMFB reference: a quarter-scale replica of one side (tail, pair, load, cascode, sinks), each
* device with its original's finger width (the PMOS cascode in 3 fingers for 2.5), whose output
* drives its own controlled sink, so vrep is the cmc that balances a branch. Its fold node is held
* at fref by an NMOS cascode on fg at the density of xmnf. With vbref as the CMFB's reference, the
* output CM sat 14-27 mV below vcm over the corners in the first cut (the mirrors' Vds differ from
* their diodes') and, with the sinks sized to centre it, still moved from -14 to +12 mV with
* temperature on the drawn int1; with the replica it is within 3 mV of vcm in a DC sweep over the
* corners and crossings. A replica whose cascode sat on the boosters' outputs carried their
* phase-to-phase swings into vrep, and the CM loop oscillated at fs/2 on the drawn int1 at ff_hot.
xrt   rt ib vdd vdd sg13_lv_pmos w=16u l=1u ng=2
xr1   rf vrefn rt vdd sg13_lv_pmos w=24u l=0.5u ng=3
xr9   rd ib vdd vdd sg13_lv_pmos w=16u l=1u ng=4
xr7   vrep vbcp rd vdd sg13_lv_pmos w=24u l=0.3u ng=3
xr5   vrep fg rf vss sg13_lv_nmos w=4u l=0.5u ng=1
xr3a  rf vbref vss vss sg13_lv_nmos w=3.5u l=1u ng=1
xr3b  rf vrep vss vss sg13_lv_nmos w=4u l=1u ng=1
* --- PMOS loads: 8 units = 80 uA each
xm9   dn ib vdd vdd sg13_lv_pmos w=64u l=1u ng=16
xm10  dp ib vdd vdd sg13_lv_pmos w=64u l=1u ng=16
* --- folding sinks, 150 uA each at the fold level: a fixed half (vbref) and a half driven by the
* CMFB (cmc), units of w=2u l=1u. Their Vds is the fold node, 0.20-0.24 V over the corners, where
* a unit carries about 0.88 of its diode's current. The fixed half is 14u, so that cmc sits near
* vbref.
xm3a  fn vbref vss vss sg13_lv_nmos w=14u l=1u ng=4
xm3b  fn cmc vss vss sg13_lv_nmos w=16u l=1u ng=4
xm4a  fp vbref vss vss sg13_lv_nmos w=14u l=1u ng=4
xm4b  fp cmc vss vss sg13_lv_nmos w=16u l=1u ng=4
* --- NMOS cascodes, 80 uA, gm/Id ~ 15, L = 0.3u: the fold-node pole gm/C sits well above the
* hold-phase crossover. The kit's NMOS gives gm/gds ~ 20 at Vds ~ 0.25 V whatever L, so the plain
* cascode would leave A0 ~ 48 dB: each cascode is regulated (gain-boosted) by one NMOS booster.
xm5   outn gbn fn vss sg13_lv_nmos w=16u l=0.3u ng=4
xm6   outp gbp fp vss sg13_lv_nmos w=16u l=0.3u ng=4
* --- boosters: common-source NMOS near weak inversion, 10 uA, gain ~ 30. Gated by its fold node
* directly, a booster held the fold node at its own Vgs, 0.33 V at ss_cold and 0.14 V at ff_hot,
* which cut the output's low side at ss_cold (gain 50 at 0.375 V differential). Its gate now
* follows the fold node through ota1_shift's capacitors, offset by q - fref below, so its size is
* free: 8u keeps its Miller capacitance small against the 200 fF coupling cap.
xmb1  gbn bgn vss vss sg13_lv_nmos w=8u l=0.5u ng=2
xmb2  gbp bgp vss vss sg13_lv_nmos w=8u l=0.5u ng=2
xmbl1 gbn ib vdd vdd sg13_lv_pmos w=8u l=1u ng=2
xmbl2 gbp ib vdd vdd sg13_lv_pmos w=8u l=1u ng=2
* --- the levels for ota1_shift, which holds each booster's gate at fold node + q - fref, so that
* the fold nodes settle at fref less the boosters' small Vgs difference from q (about 15 mV).
* q: a diode at the boosters' density, 5 uA. fref = vrefn - (Vgs at four times that density -
* Vgs at that density): 0.22-0.25 V over the corners and crossings, falling with temperature as
* the sinks' Vdsat rises. Its 5 uA diode leg returns into vrefn. Since the switched plates see q
* and fref in p2 and the booster gate and fold node (about the same) in p1, they hardly move, and
* pump little parasitic charge into the booster gates: with q and vrefn as the levels the plates
* moved 0.1 V each phase, and at ff_hot the extracted int1's cross-couplings then held the fold
* nodes 70-100 mV low.
xmq   q q vss vss sg13_lv_nmos w=4u l=0.5u ng=1
xmpq  q ib vdd vdd sg13_lv_pmos w=4u l=1u ng=1
xmpg  fg ib vdd vdd sg13_lv_pmos w=4u l=1u ng=1
xmng  fg fg vrefn vss sg13_lv_nmos w=4u l=0.5u ng=1
xmnf  vdd fg fref vss sg13_lv_nmos w=1u l=0.5u ng=1
xmnfs fref vbref vss vss sg13_lv_nmos w=1u l=1u ng=1
.ends ota1_amp

* ---------------------------------------------------------------------------------------------
* SC CMFB (Castello): Cc from each output to cmc, always; Cs per side to the output/cmc in p1 and
* to vcm/vref in p2, so that in steady state v(cmc) - vref = (outp+outn)/2 - vcm.
* Cc = 200 fF against ~0.4 pF of sink-half gates (divider ~0.5); Cs = Cc/2 refreshes it. Drawn
* about as tall as cbuf's capacitors beside them (Cs at the 2.4 um that TopMetal1 needs), so that
* the row of capacitors stays as wide as the unit array. Small switches (wn = 0.5u): little charge
* injection, Ron*Cs < 1 ns. On the cmc side every node sits near 0.45 V: single NMOS switches
* (about 0.1 fC each into 0.7 pF).
.subckt ota1_cmfb vdd vss outp outn cmc vref vcm p1 p1_b p2 p2_b
xccp outp cmc cap_cmim w=4.39u l=30u
xccn outn cmc cap_cmim w=4.39u l=30u
xcsp sp smp cap_cmim w=2.4u l=27.1u
xcsn sn smn cap_cmim w=2.4u l=27.1u
xs1 sp outp p1 p1_b vdd vss tg wn=0.5u
xs2 smp p1 cmc vss sg13_lv_nmos w=0.5u l=0.13u
xs3 sp vcm p2 p2_b vdd vss tg wn=0.5u
xs4 smp p2 vref vss sg13_lv_nmos w=0.5u l=0.13u
xs5 sn outn p1 p1_b vdd vss tg wn=0.5u
xs6 smn p1 cmc vss sg13_lv_nmos w=0.5u l=0.13u
xs7 sn vcm p2 p2_b vdd vss tg wn=0.5u
xs8 smn p2 vref vss sg13_lv_nmos w=0.5u l=0.13u
.ends ota1_cmfb

* ---------------------------------------------------------------------------------------------
* The boosters' SC level shift, built as the CMFB: Cc from each fold node to its booster's gate,
* always; Cs across the same two nodes in p1 and charged to q - fref in p2, so that in steady state
* v(bg) - v(f) = v(q) - fref. Cc = 200 fF against ~0.12 pF at the booster's gate (mostly its Miller
* capacitance); Cs = Cc/2 takes a third of the remaining error each period (1% after a dozen). Drawn
* as tall as the CMFB's (Cc 30 um, Cs 27.1 um), in the order that leaves the row of capacitors one
* track fewer. The capacitors' lower plates sit on the low-impedance side (fold nodes, fref). Every
* switched node sits at 0.15-0.5 V: single NMOS switches, minimum size.
.subckt ota1_shift vss bgn bgp fn fp q fref p1 p2
xccn bgn fn cap_cmim w=4.39u l=30u
xcsn un ln cap_cmim w=2.4u l=27.1u
xcsp up lp cap_cmim w=2.4u l=27.1u
xccp bgp fp cap_cmim w=4.39u l=30u
xs1 un p1 bgn vss sg13_lv_nmos w=0.5u l=0.13u
xs2 ln p1 fn vss sg13_lv_nmos w=0.5u l=0.13u
xs3 un p2 q vss sg13_lv_nmos w=0.5u l=0.13u
xs4 ln p2 fref vss sg13_lv_nmos w=0.5u l=0.13u
xs5 up p1 bgp vss sg13_lv_nmos w=0.5u l=0.13u
xs6 lp p1 fp vss sg13_lv_nmos w=0.5u l=0.13u
xs7 up p2 q vss sg13_lv_nmos w=0.5u l=0.13u
xs8 lp p2 fref vss sg13_lv_nmos w=0.5u l=0.13u
.ends ota1_shift
