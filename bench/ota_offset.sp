ota_offset: signed input offsets of OTA1 and OTA2, open loop, slow differential ramp at 0.30 V input CM

* --- Include
.include ../spice/tg.spice
.include ../spice/ota1.spice
.include ../spice/ota2.spice

* --- Parameters
.param tper=195.3125n
.param tset=4u
.param tramp=20u
.param vramp=12m

* --- Force: supply, bias (the bias block's 10 uA sinks), references behind 10 ohm with 100 nF
Vdd vdd 0 {vdd}
* each OTA on its own supply source, for its power
Vdd1 vdd1 0 {vdd}
Vdd2 vdd2 0 {vdd}
Iib1 ib1 0 10u
Iib2 ib2 0 10u
Vcm vcm_s 0 0.55
Rcm vcm_s vcm 10
Ccm vcm 0 100n
Vrn vrn_s 0 0.30
Rrn vrn_s vrn 10
Crn vrn 0 100n
* clock phases: p1 high ~90 ns in the first half period, p2 high in the second (and at t = 0,
* so that the CMFB's sampling caps have a DC path at the operating point), 1 ns edges,
* >= 2 ns non-overlap; each through 50 ohm
Vp1  p1s  0 pulse(0 {vdd} 4n 1n 1n 90n {tper})
Vp1b p1bs 0 pulse({vdd} 0 4n 1n 1n 90n {tper})
Vp2  p2s  0 pulse({vdd} 0 0.66n 1n 1n 98n {tper})
Vp2b p2bs 0 pulse(0 {vdd} 0.66n 1n 1n 98n {tper})
Rp1  p1s  p1  50
Rp1b p1bs p1b 50
Rp2  p2s  p2  50
Rp2b p2bs p2b 50
* differential input ramp around 0.30 V, each side through 50 ohm
Vip inps 0 pwl(0 {0.30-vramp/2} {tset} {0.30-vramp/2} {tset+tramp} {0.30+vramp/2} {tset+2*tramp} {0.30-vramp/2})
Vin inns 0 pwl(0 {0.30+vramp/2} {tset} {0.30+vramp/2} {tset+tramp} {0.30-vramp/2} {tset+2*tramp} {0.30+vramp/2})
Rip inps inp 50
Rin inns inn 50

* --- DUT and load
* OTA1: input nodes ~0.3 pF; outputs: int2's Cb (0.5 pF, top switch in p1, bottom at vrefn) and
* a comparator input (20 fF)
x1 vdd1 0 inp inn o1p o1n vcm vrn ib1 p1 p1b p2 p2b ota1
xp1p inp 0 cparasitic c=0.3p
xp1n inn 0 cparasitic c=0.3p
xs1p o1p cb1p p1 p1b vdd 0 tg wn=2u
xcbp cb1p vrn cap_cmim w=18.2u l=18.2u
xs1n o1n cb1n p1 p1b vdd 0 tg wn=2u
xcbn cb1n vrn cap_cmim w=18.2u l=18.2u
xk1p o1p 0 cparasitic c=20f
xk1n o1n 0 cparasitic c=20f
* OTA2: same inputs (~0.1 pF each, within the 0.3 pF above); outputs: a comparator input (20 fF)
x2 vdd2 0 inp inn o2p o2n vcm ib2 p1 p1b p2 p2b ota2
xk2p o2p 0 cparasitic c=20f
xk2n o2n 0 cparasitic c=20f
* operating-point hint for the CMFB control nodes and OTA1's booster gates (caps only); the clocked
* SC loops set them in tset
.nodeset v(x1.cmc)=0.41 v(x2.cmc)=0.41 v(x1.bgn)=0.3 v(x1.bgp)=0.3

* --- Measure
.save v(inp) v(inn) v(o1p) v(o1n) v(o2p) v(o2n) i(vdd1) i(vdd2) v(vdd1)
.control
tran 2n 44u
let vid = v(inp) - v(inn)
let vo1 = v(o1p) - v(o1n)
let vo2 = v(o2p) - v(o2n)
meas tran u1 find vid when vo1=0 rise=1 td=4u
meas tran d1 find vid when vo1=0 fall=1 td=24u
meas tran u2 find vid when vo2=0 rise=1 td=4u
meas tran d2 find vid when vo2=0 fall=1 td=24u
* average the rising and falling crossings: this cancels the open-loop lag (ramp rate times the
* dominant time constant) to first order
let vos1 = 1e3*(u1 + d1)/2
let vos2 = 1e3*(u2 + d2)/2
let lag1 = 1e3*(u1 - d1)/2
let lag2 = 1e3*(u2 - d2)/2
echo "vos1_mv = $&vos1"
echo "vos2_mv = $&vos2"
echo "lag1_mv = $&lag1"
echo "lag2_mv = $&lag2"
* supply power of each OTA (with its CMFB and bias branches), averaged over the settled clock
* periods before the ramp
meas tran i1 avg i(vdd1) from=2u to=4u
meas tran i2 avg i(vdd2) from=2u to=4u
let vs = v(vdd1)
let p1 = -1e3*i1*vs[0]
let p2 = -1e3*i2*vs[0]
echo "p_ota1_mw = $&p1"
echo "p_ota2_mw = $&p2"
.endc
.end
