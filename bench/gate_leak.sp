gate_leak: DC leakage into the design's high-impedance nodes, on the kit's models as loaded

* --- Parameters: ph = 1 (phi1 switches on, pc high) or 2 (phi2 switches on, pc low)
.param ph=2
.param on1={ph == 1 ? vdd : 0} on2={ph == 2 ? vdd : 0}

* --- Force: supplies, references and the input at vcm; bias currents sunk from the ib pins
Vdd vdd 0 {vdd}
Vrefp vrefp 0 0.80
Vrefn vrefn 0 0.30
Vcm vcm 0 0.55
Vinp vinp 0 0.55
Vinn vinn 0 0.55
Iota1 ib_ota1 0 10u
Icbuf ib_cbuf 0 10u
Iota2 ib_ota2 0 10u
* phases held (p1a open in both: in phi1 the bottom plates are on cbuf by then)
Vp1a p1a 0 0
Vp1a_b p1a_b 0 {vdd}
Vp1b p1b 0 {on1}
Vp1b_b p1b_b 0 {vdd-on1}
Vp1d p1d 0 {on1}
Vp1d_b p1d_b 0 {vdd-on1}
Vp2 p2 0 {on2}
Vp2_b p2_b 0 {vdd-on2}
Vp2d p2d 0 {on2}
Vp2d_b p2d_b 0 {vdd-on2}
Vpc pc 0 {on1}
Vy1 y1 0 {vdd}
Vy1b y1_b 0 0
Vy2 y2 0 0
Vy2b y2_b 0 {vdd}
Vrst rst 0 0
Vsh short_in 0 0

* --- DUT: int1, int2 and a comparator, as in the modulator
xi1 vdd 0 vinp vinn vrefp vrefn vcm ib_ota1 ib_cbuf p1a p1a_b p1b p1b_b p1d p1d_b
+ p2 p2_b p2d p2d_b y1 y1_b rst short_in v1p v1n int1
xi2 vdd 0 v1p v1n vrefp vrefn vcm ib_ota2 p1a p1a_b p1d p1d_b p2 p2_b p2d p2d_b
+ y1 y1_b y2 y2_b rst v2p v2n int2
xc1 vdd 0 c1p c1n pc yc yc_b comp

* --- the nodes held at their operating voltages: x at vrefn, the outputs at vcm, each cmc at its
* reference (OTA1's vrep, OTA2's vbref: where the CMFB half carries its share), OTA1's booster
* gates where its level shift holds them, the comparator's inputs 10 mV apart about vcm so
* that its latch has one state
Vx1a xi1.xa 0 0.30
Vx1b xi1.xb 0 0.30
Vo1p v1p 0 0.55
Vo1n v1n 0 0.55
Vcmc1 xi1.xota.cmc xi1.xota.vrep 0
Ebg1n xi1.xota.bgn xi1.xota.fn vol='v(xi1.xota.q) - v(xi1.xota.fref)'
Ebg1p xi1.xota.bgp xi1.xota.fp vol='v(xi1.xota.q) - v(xi1.xota.fref)'
Vx2a xi2.xa 0 0.30
Vx2b xi2.xb 0 0.30
Vo2p v2p 0 0.55
Vo2n v2n 0 0.55
Vcmc2 xi2.xota.cmc xi2.xota.vbref 0
Vc1p c1p 0 0.555
Vc1n c1n 0 0.545

* --- Measure: the operating point in each phase; the largest magnitude of each leakage
.control
* the larger of two magnitudes: a*(a gt b) + b*(a le b) (ngspice reads > as a redirection)
op
let a = abs(i(Vx1a))
let b = abs(i(Vx1b))
let x1 = a*(a gt b) + b*(a le b)
let c1 = abs(i(Vcmc1))
let a = abs(i(Vx2a))
let b = abs(i(Vx2b))
let x2 = a*(a gt b) + b*(a le b)
let c2 = abs(i(Vcmc2))
let a = abs(i(Vc1p))
let b = abs(i(Vc1n))
let k1 = a*(a gt b) + b*(a le b)
* keep the phi2 figures as control variables: the next op starts a new plot
set x1v = $&x1
set c1v = $&c1
set x2v = $&x2
set c2v = $&c2
set k1v = $&k1
alterparam ph=1
reset
op
let x1 = $x1v
let c1 = $c1v
let x2 = $x2v
let c2 = $c2v
let k1 = $k1v
let a = abs(i(Vx1a))
let b = abs(i(Vx1b))
let a = a*(a gt b) + b*(a le b)
let x1 = a*(a gt x1) + x1*(a le x1)
let a = abs(i(Vcmc1))
let c1 = a*(a gt c1) + c1*(a le c1)
let a = abs(i(Vx2a))
let b = abs(i(Vx2b))
let a = a*(a gt b) + b*(a le b)
let x2 = a*(a gt x2) + x2*(a le x2)
let a = abs(i(Vcmc2))
let c2 = a*(a gt c2) + c2*(a le c2)
let a = abs(i(Vc1p))
let b = abs(i(Vc1n))
let a = a*(a gt b) + b*(a le b)
let k1 = a*(a gt k1) + k1*(a le k1)
let ileak_x1_na = x1*1e9
let ileak_cmc1_na = c1*1e9
let ileak_x2_na = x2*1e9
let ileak_cmc2_na = c2*1e9
let ileak_comp_na = k1*1e9
* OTA1's x leakage over one period as charge on Cs1 (4 pF), in input volts. It is common-mode to
* first order, so this bounds the differential part.
let err_x1_uv = x1*195.3125e-9/4e-12*1e6
echo "ileak_x1_na = $&ileak_x1_na"
echo "ileak_cmc1_na = $&ileak_cmc1_na"
echo "ileak_x2_na = $&ileak_x2_na"
echo "ileak_cmc2_na = $&ileak_cmc2_na"
echo "ileak_comp_na = $&ileak_comp_na"
echo "err_x1_uv = $&err_x1_uv"
.endc
.end
