ota1_loop: OTA1 loop gain, differential and common mode, in the phi1-hold and phi2-integrate networks

* --- Include
.include ../spice/tg.spice
.include ../spice/ota1.spice

* --- Parameters
.param lbig=1e12
* int1 switch sizes (int1's baseline: virtual-ground and reference switches)
.param wsw=8u

* --- Force: supply, bias, references behind 10 ohm with 100 nF, held clock phases
Vdd vdd 0 {vdd}
Vcm vcm_s 0 0.55
Rcm vcm_s vcm 10
Ccm vcm 0 100n
Vrn vrn_s 0 0.30
Rrn vrn_s vrn 10
Crn vrn 0 100n
Vrp vrp_s 0 0.80
Rrp vrp_s vrp 10
Crp vrp 0 100n
Von on 0 {vdd}
Voff off 0 0

* =============================================================================================
* --- DUT and load: phi1 hold (p1 on, p2 off). Ci1 = 8 pF outp->inn, outn->inp; inputs ~0.3 pF
* (parasitic + cbuf input); outputs: int2's Cb = 0.5 pF through its two switches to 0.30 V,
* a comparator input 20 fF. Pins: xp/xn amp side and yp/yn network side of the differential
* break, cg amp side and cf CMFB side of the CM break.
.subckt net_hold vdd xp xn yp yn op on cg cf vcm vrn ib hi lo
xa  vdd 0 xp xn op on cg vbr vrep vrn ib bgn bgp fn fp q fref ota1_amp
xc  vdd 0 op on cf vrep vcm hi lo lo hi ota1_cmfb
xl  0 bgn bgp fn fp q fref hi lo ota1_shift
* the booster gates where the clocked level shift holds them, through the resistor that its
* switched capacitor stands for over a period (T/Cs, about 2 Mohm)
Ebn sbn 0 vol='v(fn) + v(q) - v(fref)'
Ebp sbp 0 vol='v(fp) + v(q) - v(fref)'
Rbn sbn bgn 2meg
Rbp sbp bgp 2meg
* Ci1: 8 pF = 32 units of 250 fF, one device here
xcip op yn cap_cmim w=72.95u l=72.95u
xcin on yp cap_cmim w=72.95u l=72.95u
* input nodes: ~0.3 pF of switch junctions, wiring and cbuf's input
xpp yp 0 cparasitic c=0.3p
xpn yn 0 cparasitic c=0.3p
* int2 sampling: top switch, Cb = 2 units, bottom switch to vrefn
xs1 op cbp1 hi lo vdd 0 tg wn=2u
xcbp cbp1 cbp2 cap_cmim w=18.2u l=18.2u
xs2 cbp2 vrn hi lo vdd 0 tg wn=2u
xs3 on cbn1 hi lo vdd 0 tg wn=2u
xcbn cbn1 cbn2 cap_cmim w=18.2u l=18.2u
xs4 cbn2 vrn hi lo vdd 0 tg wn=2u
* comparator inputs
xcmp op 0 cparasitic c=20f
xcmn on 0 cparasitic c=20f
.ends net_hold

* --- phi2 integrate (p2 on, p1 off): Cs1 = 4 pF per side from the input through the
* virtual-ground switch, its top plate through the reference switch to vrefp/vrefn (AC ground);
* Ci1 = 8 pF; outputs: comparator 20 fF and the CMFB (inside the OTA).
.subckt net_int vdd xp xn yp yn op on cg cf vcm vrn vrp ib hi lo
xa  vdd 0 xp xn op on cg vbr vrep vrn ib bgn bgp fn fp q fref ota1_amp
xc  vdd 0 op on cf vrep vcm lo hi hi lo ota1_cmfb
xl  0 bgn bgp fn fp q fref lo hi ota1_shift
Ebn sbn 0 vol='v(fn) + v(q) - v(fref)'
Ebp sbp 0 vol='v(fp) + v(q) - v(fref)'
Rbn sbn bgn 2meg
Rbp sbp bgp 2meg
xcip op yn cap_cmim w=72.95u l=72.95u
xcin on yp cap_cmim w=72.95u l=72.95u
xpp yp 0 cparasitic c=0.3p
xpn yn 0 cparasitic c=0.3p
xs1 yp csp1 hi lo vdd 0 tg wn={wsw}
xcsp csp1 csp2 cap_cmim w=51.6u l=51.6u
xs2 csp2 vrp hi lo vdd 0 tg wn={wsw}
xs3 yn csn1 hi lo vdd 0 tg wn={wsw}
xcsn csn1 csn2 cap_cmim w=51.6u l=51.6u
xs4 csn2 vrn hi lo vdd 0 tg wn={wsw}
xcmp op 0 cparasitic c=20f
xcmn on 0 cparasitic c=20f
.ends net_int

* --- the four copies, each with its bias current (the bias block's 10 uA sink)
* 1: hold, differential break
xh1 vdd xp1 xn1 yp1 yn1 op1 on1 cg1 cg1 vcm vrn ib1 on off net_hold
* 2: hold, CM break
xh2 vdd yp2 yn2 yp2 yn2 op2 on2 cg2 cf2 vcm vrn ib2 on off net_hold
* 3: integrate, differential break
xi3 vdd xp3 xn3 yp3 yn3 op3 on3 cg3 cg3 vcm vrn vrp ib3 on off net_int
* 4: integrate, CM break
xi4 vdd yp4 yn4 yp4 yn4 op4 on4 cg4 cf4 vcm vrn vrp ib4 on off net_int
Iib1 ib1 0 10u
Iib2 ib2 0 10u
Iib3 ib3 0 10u
Iib4 ib4 0 10u

* --- DC paths through 1 TH (open at AC): inputs to vrefn, cmc to the output-CM servo
* The servo holds the output CM at vcm, which is what the clocked SC CMFB does in steady state.
Lp1 yp1 vrn {lbig}
Ln1 yn1 vrn {lbig}
Lp2 yp2 vrn {lbig}
Ln2 yn2 vrn {lbig}
Lp3 yp3 vrn {lbig}
Ln3 yn3 vrn {lbig}
Lp4 yp4 vrn {lbig}
Ln4 yn4 vrn {lbig}
Es1 s1 0 vol='0.2 + 0.6/(1+exp(-400*(0.5*(V(op1)+V(on1)) - V(vcm))))'
Es2 s2 0 vol='0.2 + 0.6/(1+exp(-400*(0.5*(V(op2)+V(on2)) - V(vcm))))'
Es3 s3 0 vol='0.2 + 0.6/(1+exp(-400*(0.5*(V(op3)+V(on3)) - V(vcm))))'
Es4 s4 0 vol='0.2 + 0.6/(1+exp(-400*(0.5*(V(op4)+V(on4)) - V(vcm))))'
Ls1 s1 cg1 {lbig}
Ls2 s2 cg2 {lbig}
Ls3 s3 cg3 {lbig}
Ls4 s4 cg4 {lbig}

* --- probes: V (series, + on the amp side) then I (into the amp side); one is active a run
Vdp1 xp1 yp1 dc 0 ac 1
Vdn1 xn1 yn1 dc 0 ac -1
Idp1 0 xp1 dc 0 ac 0
Idn1 0 xn1 dc 0 ac 0
Vc2  cg2 cf2 dc 0 ac 1
Ic2  0 cg2 dc 0 ac 0
Vdp3 xp3 yp3 dc 0 ac 1
Vdn3 xn3 yn3 dc 0 ac -1
Idp3 0 xp3 dc 0 ac 0
Idn3 0 xn3 dc 0 ac 0
Vc4  cg4 cf4 dc 0 ac 1
Ic4  0 cg4 dc 0 ac 0

* operating-point hints (the floating CMFB and regulated-cascode nodes converge from these)
.nodeset v(op1)=0.55 v(on1)=0.55 v(cg1)=0.45 v(op2)=0.55 v(on2)=0.55 v(cg2)=0.45 v(op3)=0.55 v(on3)=0.55 v(cg3)=0.45 v(op4)=0.55 v(on4)=0.55 v(cg4)=0.45
.nodeset v(xh1.fn)=0.2 v(xh1.fp)=0.2 v(xh1.bgn)=0.3 v(xh1.bgp)=0.3 v(xh2.fn)=0.2 v(xh2.fp)=0.2 v(xh2.bgn)=0.3 v(xh2.bgp)=0.3
.nodeset v(xi3.fn)=0.2 v(xi3.fp)=0.2 v(xi3.bgn)=0.3 v(xi3.bgp)=0.3 v(xi4.fn)=0.2 v(xi4.fp)=0.2 v(xi4.bgn)=0.3 v(xi4.bgp)=0.3

* --- Measure
.save v(xp1) v(xn1) v(yp1) v(yn1) v(op1) v(on1) i(vdp1) i(vdn1)
.save v(cg2) v(cf2) i(vc2)
.save v(xp3) v(xn3) v(yp3) v(yn3) v(op3) v(on3) i(vdp3) i(vdn3)
.save v(cg4) v(cf4) i(vc4)
.save v(op2) v(on2) v(op4) v(on4)

.control
set noaskquit
op
let vocm1 = 0.5*(v(op1)+v(on1))
let vocm3 = 0.5*(v(op3)+v(on3))
let vicm1 = 0.5*(v(xp1)+v(xn1))
echo "vocm_hold_v = $&vocm1"
echo "vocm_int_v = $&vocm3"
echo "vicm_v = $&vicm1"
* run 1: voltage injection
ac dec 40 1k 10g
let tvd1 = -(v(yp1)-v(yn1))/(v(xp1)-v(xn1))
let tvd3 = -(v(yp3)-v(yn3))/(v(xp3)-v(xn3))
let tvc2 = -v(cf2)/v(cg2)
let tvc4 = -v(cf4)/v(cg4)
let ad1 = (v(op1)-v(on1))/(v(xp1)-v(xn1))
let ad3 = (v(op3)-v(on3))/(v(xp3)-v(xn3))
let fr = frequency
* run 2: current injection
alter @vdp1[acmag] = 0
alter @vdn1[acmag] = 0
alter @vc2[acmag] = 0
alter @vdp3[acmag] = 0
alter @vdn3[acmag] = 0
alter @vc4[acmag] = 0
alter @idp1[acmag] = 1
alter @idn1[acmag] = -1
alter @ic2[acmag] = 1
alter @idp3[acmag] = 1
alter @idn3[acmag] = -1
alter @ic4[acmag] = 1
ac dec 40 1k 10g
let tid1 = (i(vdp1)-i(vdn1))/(2 - i(vdp1) + i(vdn1))
let tid3 = (i(vdp3)-i(vdn3))/(2 - i(vdp3) + i(vdn3))
let tic2 = i(vc2)/(1 - i(vc2))
let tic4 = i(vc4)/(1 - i(vc4))
* Middlebrook's combination: both sides of the break keep their loading
let t1 = (ac1.tvd1*tid1 - 1)/(ac1.tvd1 + tid1 + 2)
let t2 = (ac1.tvc2*tic2 - 1)/(ac1.tvc2 + tic2 + 2)
let t3 = (ac1.tvd3*tid3 - 1)/(ac1.tvd3 + tid3 + 2)
let t4 = (ac1.tvc4*tic4 - 1)/(ac1.tvc4 + tic4 + 2)
let mag1 = vdb(t1)
let mag2 = vdb(t2)
let mag3 = vdb(t3)
let mag4 = vdb(t4)
let ph1 = 180/pi*cph(t1)
let ph2 = 180/pi*cph(t2)
let ph3 = 180/pi*cph(t3)
let ph4 = 180/pi*cph(t4)
let a0_1 = db(ac1.ad1[0])
let a0_3 = db(ac1.ad3[0])
let t0_1 = mag1[0]
let t0_2 = mag2[0]
let t0_3 = mag3[0]
let t0_4 = mag4[0]
* crossovers: the first fall of |T| through 0 dB; no crossover leaves the figure at -1 (fails)
let ugf1 = -1
let ugf2 = -1
let ugf3 = -1
let ugf4 = -1
let pm1 = -1
let pm2 = -1
let pm3 = -1
let pm4 = -1
meas ac u1 when mag1=0 fall=1
if u1 > 0
  let ugf1 = u1/1e6
  meas ac q1 find ph1 when mag1=0 fall=1
  let pm1 = 180 + q1
end
meas ac u2 when mag2=0 fall=1
if u2 > 0
  let ugf2 = u2/1e6
  meas ac q2 find ph2 when mag2=0 fall=1
  let pm2 = 180 + q2
end
meas ac u3 when mag3=0 fall=1
if u3 > 0
  let ugf3 = u3/1e6
  meas ac q3 find ph3 when mag3=0 fall=1
  let pm3 = 180 + q3
end
meas ac u4 when mag4=0 fall=1
if u4 > 0
  let ugf4 = u4/1e6
  meas ac q4 find ph4 when mag4=0 fall=1
  let pm4 = 180 + q4
end
let pm = pm1
if pm3 < pm
  let pm = pm3
end
let cpm = pm2
if pm4 < cpm
  let cpm = pm4
end
echo "pm_deg = $&pm"
echo "cmfb_pm_deg = $&cpm"
echo "pm_hold_deg = $&pm1"
echo "pm_int_deg = $&pm3"
echo "ugf_hold_mhz = $&ugf1"
echo "ugf_int_mhz = $&ugf3"
echo "cmfb_pm_hold_deg = $&pm2"
echo "cmfb_pm_int_deg = $&pm4"
echo "cmfb_ugf_hold_mhz = $&ugf2"
echo "cmfb_ugf_int_mhz = $&ugf4"
echo "a0_db = $&a0_1"
echo "a0_int_db = $&a0_3"
echo "t0_hold_db = $&t0_1"
echo "t0_int_db = $&t0_3"
echo "cmfb_t0_hold_db = $&t0_2"
echo "cmfb_t0_int_db = $&t0_4"
.endc
.end
