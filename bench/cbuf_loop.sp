cbuf_loop: cbuf loop gain (differential and common mode) in the p1b-loaded and idle networks
* Include
.include ../spice/cbuf.spice
.include ../spice/tg.spice
*
* Parameters
.param vcmx=0.30 vcmin=0.55 vstep=2m
*
* Force: supplies and references through real impedances, bias as the bias block's sink
Vdd vdd 0 {vdd}
Vrn vrn0 0 0.30
Rrn vrn0 vrefn 10
Cvrn vrefn 0 100n
Vcm vcm0 0 {vcmin}
Rcm vcm0 vcm 10
Ccm vcm 0 100n
Von on 0 {vdd}
Voff off 0 0
* X nodes: OTA1's inputs, held; a 50 ohm source with a differential step for the transient
Vxp xp0 0 dc {vcmx} pulse({vcmx} {vcmx+vstep/2} 20n 1n 1n 1 2)
Vxn xn0 0 dc {vcmx} pulse({vcmx} {vcmx-vstep/2} 20n 1n 1n 1 2)
Rxp xp0 xp 50
Rxn xn0 xn 50
Vyp yp0 0 {vcmx}
Vyn yn0 0 {vcmx}
Ryp yp0 yp 50
Ryn yn0 yn 50
Iib1 ib1 0 10u
Iib2 ib2 0 10u
*
* DUT and load
* The network int1 puts on each output (spice/int1.spice): bp_c wire 20 fF, the p1b TG (wn=8u) to
* the bottom plate bp (wire 40 fF; the open p1a and p2 TGs, wn=16u, hang on it), Cs1 = 4 pF (one
* 51.6 um MIM square), top plate tp (120 fF: wire + the MIM's lower plate) with the input TG
* (wn=40u) on, the short_in TG (8u) and two DAC TGs (8u) open, a 100 ohm source at vcm.
* sw = on/off and sw_b = off/on close or open the p1b TG: loaded (p1b) or idle.
.subckt side out sw sw_b on off vdd vss vcm vrefp vrefn vx
xwbc out vss cparasitic c=20f
xsb out bp sw sw_b vdd vss tg wn=8u
xwbp bp vss cparasitic c=40f
xsa bp vrefn off on vdd vss tg wn=16u
xsx bp vx off on vdd vss tg wn=16u
xcs bp tp cap_cmim w=51.6u l=51.6u
* the bottom plate, floating in idle, held at vrefn for the operating point (p1a put it there)
Rbp bp vrefn 1G
xwtp tp vss cparasitic c=120f
xsi tp s on off vdd vss tg wn=40u
xss tp vcm off on vdd vss tg wn=8u
xsrp tp vrefp off on vdd vss tg wn=8u
xsrn tp vrefn off on vdd vss tg wn=8u
Rs s vcm 100
.ends side
Vrp vrp0 0 0.80
Rrp vrp0 vrefp 10
Crp vrefp 0 100n
* Break the loop at cbuf_core's feedback nodes (Tian): a series voltage probe Vt (fb side +)
* and a shunt current probe It into fb, one pair a side. The probes are 0 at DC, so the
* operating point is the closed loop's. The chopper is held in state 0 (rst high, p2 low, as in
* p1b).
* --- network 1, p1b: the p1b TGs closed
xb1 vdd 0 xp xn op1 on1 ap1 an1 fp1 fn1 vrefn ib1 off on on cbuf_core
Vtp1 fp1 ap1 dc 0 ac 0
Vtn1 fn1 an1 dc 0 ac 0
Itp1 0 fp1 dc 0 ac 0
Itn1 0 fn1 dc 0 ac 0
xl1p op1 on off on off vdd 0 vcm vrefp vrefn xp side
xl1n on1 on off on off vdd 0 vcm vrefp vrefn xn side
* --- network 2, idle: the p1b TGs open
xb2 vdd 0 yp yn op2 on2 ap2 an2 fp2 fn2 vrefn ib2 off on on cbuf_core
Vtp2 fp2 ap2 dc 0 ac 0
Vtn2 fn2 an2 dc 0 ac 0
Itp2 0 fp2 dc 0 ac 0
Itn2 0 fn2 dc 0 ac 0
xl2p op2 off on on off vdd 0 vcm vrefp vrefn yp side
xl2n on2 off on on off vdd 0 vcm vrefp vrefn yn side
*
* Measure
.save vdd xp xn op1 on1 fp1 fn1 op2 on2 fp2 fn2 xl1p.bp xl1n.bp xl1p.tp xl1n.tp vtp1#branch vtn1#branch vtp2#branch vtn2#branch vdd#branch
.control
* ---- DC: operating point, power, closed-loop differential gain g from +-5 mV at the input
op
let idd = -i(vdd)
let pwr_uw = 0.5*idd*1e6*v(vdd)
set pwr = $&pwr_uw
let cm_out_mv = 1000*(v(op1)+v(on1))/2
echo "cm_out_mv = $&cm_out_mv"
alter vxp dc = 0.305
alter vxn dc = 0.295
op
let d1 = v(op1) - v(on1)
set d1v = $&d1
alter vxp dc = 0.295
alter vxn dc = 0.305
op
let d2 = v(op1) - v(on1)
let g = ($d1v - d2)/0.02
echo "g = $&g"
alter vxp dc = 0.30
alter vxn dc = 0.30
* ---- AC, four runs
* run 1: DM voltage injection
alter vtp1 ac = 1
alter vtn1 ac = -1
alter vtp2 ac = 1
alter vtn2 ac = -1
ac dec 40 10 10G
set pl1 = $curplot
let vv1 = (v(fp1) - v(fn1))/2
let iv1 = (i(vtp1) - i(vtn1))/2
let vv2 = (v(fp2) - v(fn2))/2
let iv2 = (i(vtp2) - i(vtn2))/2
* run 2: DM current injection
alter vtp1 ac = 0
alter vtn1 ac = 0
alter vtp2 ac = 0
alter vtn2 ac = 0
alter itp1 ac = 1
alter itn1 ac = -1
alter itp2 ac = 1
alter itn2 ac = -1
ac dec 40 10 10G
set pl2 = $curplot
let vi1 = (v(fp1) - v(fn1))/2
let ii1 = (i(vtp1) - i(vtn1))/2
let vi2 = (v(fp2) - v(fn2))/2
let ii2 = (i(vtp2) - i(vtn2))/2
* run 3: CM voltage injection
alter itp1 ac = 0
alter itn1 ac = 0
alter itp2 ac = 0
alter itn2 ac = 0
alter vtp1 ac = 1
alter vtn1 ac = 1
alter vtp2 ac = 1
alter vtn2 ac = 1
ac dec 40 10 10G
set pl3 = $curplot
let cvv1 = (v(fp1) + v(fn1))/2
let civ1 = (i(vtp1) + i(vtn1))/2
let cvv2 = (v(fp2) + v(fn2))/2
let civ2 = (i(vtp2) + i(vtn2))/2
* run 4: CM current injection
alter vtp1 ac = 0
alter vtn1 ac = 0
alter vtp2 ac = 0
alter vtn2 ac = 0
alter itp1 ac = 1
alter itn1 ac = 1
alter itp2 ac = 1
alter itn2 ac = 1
ac dec 40 10 10G
set pl4 = $curplot
let cvi1 = (v(fp1) + v(fn1))/2
let cii1 = (i(vtp1) + i(vtn1))/2
let cvi2 = (v(fp2) + v(fn2))/2
let cii2 = (i(vtp2) + i(vtn2))/2
* loop gains, in the last plot (ac4) so that meas can read them; the combination was checked
* against an ideal loop with a known answer
let vv1 = {$pl1}.vv1
let iv1 = {$pl1}.iv1
let vv2 = {$pl1}.vv2
let iv2 = {$pl1}.iv2
let vi1 = {$pl2}.vi1
let ii1 = {$pl2}.ii1
let vi2 = {$pl2}.vi2
let ii2 = {$pl2}.ii2
let cvv1 = {$pl3}.cvv1
let civ1 = {$pl3}.civ1
let cvv2 = {$pl3}.cvv2
let civ2 = {$pl3}.civ2
let t_dm_p1b = -1/(1 - 1/(2*(iv1*vi1 - vv1*ii1) + vv1 + ii1))
let t_dm_idle = -1/(1 - 1/(2*(iv2*vi2 - vv2*ii2) + vv2 + ii2))
let t_cm_p1b = -1/(1 - 1/(2*(civ1*cvi1 - cvv1*cii1) + cvv1 + cii1))
let t_cm_idle = -1/(1 - 1/(2*(civ2*cvi2 - cvv2*cii2) + cvv2 + cii2))
* margin at every downward unity crossing (interpolated in log-magnitude); the lowest one counts
let names = 0
foreach t t_dm_p1b t_dm_idle t_cm_p1b t_cm_idle
  let mag = mag($t)
  let ph = 180/pi*cph($t)
  let n = length(mag)
  let k = 1
  let pmin = 999
  let fc = 0
  while k < n
    if mag[k-1] >= 1
      if mag[k] < 1
        let x = ln(mag[k-1])/(ln(mag[k-1]) - ln(mag[k]))
        let pm = 180 + ph[k-1] + (ph[k]-ph[k-1])*x
        if pm < pmin
          let pmin = pm
          let fc = real(frequency[k-1])*exp(x*ln(real(frequency[k])/real(frequency[k-1])))
        end
      end
    end
    let k = k + 1
  end
  let a0db = db(mag[0])
  echo "pm_deg_$t = $&pmin"
  let fcm = real(fc)/1e6
  echo "fc_mhz_$t = $&fcm"
  echo "a0_db_$t = $&a0db"
  let pm_$t = pmin
end
let pm_deg = min(pm_t_dm_p1b, pm_t_dm_idle)
let cmfb_pm_deg = min(pm_t_cm_p1b, pm_t_cm_idle)
echo "pm_deg = $&pm_deg"
echo "cmfb_pm_deg = $&cmfb_pm_deg"
* ---- transient: a 2 mV differential step at the held input, loaded network
alter vtp1 ac = 0
tran 0.1n 420n
let q = (v(xl1p.bp) - v(xl1p.tp)) - (v(xl1n.bp) - v(xl1n.tp))
meas tran q0 avg q from=10n to=19n
meas tran qf avg q from=400n to=420n
let e = abs((q - qf)/(qf - q0))
* the step starts at 20 ns
meas tran e50 find e at=70n
meas tran e35 find e at=55n
meas tran emax50 max e from=70n to=200n
meas tran emax35 max e from=55n to=200n
echo "rho_50ns = $&e50"
echo "rho_35ns = $&e35"
echo "rho_max_after_50ns = $&emax50"
echo "rho_max_after_35ns = $&emax35"
echo "power_uw = $pwr"
.endc
.end
