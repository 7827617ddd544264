comp_offset: signed comparator offset from a slow up and down differential ramp at 0.55 V common mode
* Include
.include ../spice/comp.spice
* Parameters: a differential ramp from -vmax to +vmax over ncyc clock periods (2 mV a decision)
* and back, the way back shifted by half a step so that the two ramps' decisions interleave: a
* 1 mV grid, whose rounding adds 0.29 mV rms against the row's 10 mV sigma; +-30 mV holds 3 sigma
* of the row and 8 of the design's 3.5 mV.
* Run 2 (decision time) sets ra = 0, aa = 1 and vos to run 1's result: the input then alternates
* vos + vod, vos - vod every period, so y toggles at every decision.
* Time step: at most 0.1 ns. The latch regenerates with a time constant of tens of ps, an unstable
* pole; an implicit step longer than about twice that flips its sign, so with long steps (the
* input's imbalance is small, and so is the error estimate that would shorten them) the decision
* followed the step count, not the input: at 0.5 ns and 0.2 ns the ramps' decisions came out in
* blocks of wrong ones at tt and ff_hot, at 0.1 ns and 0.05 ns they agreed (docs/failures.md).
.param tper=195.3n vmax=30m ncyc=30 tramp={ncyc*tper} t0=20n
.param ra=1 aa=0 vos=0 vod=1m
.csparam tper={tper} t0={t0} tramp={tramp}
* Force: supply; pc a 5.12 MHz clock behind 50 ohm with 1 ns edges, high (evaluate) for phi1
Vdd vdd 0 {vdd}
Vpc pcs 0 pulse(0 {vdd} {t0} 1n 1n {tper/2-1n} {tper})
Rpc pcs pc 50
* inputs vcm +- vd/2: the ramp (Vp, Vn) in series with the alternating step (Vq, Vr), behind
* 2 kohm with 0.5 pF each (an OTA output with its load; the comparator's kickback lands there)
Vp inpa 0 pwl(0 {0.55-ra*vmax/2} {t0} {0.55-ra*vmax/2} {t0+tramp} {0.55+ra*vmax/2}
+ {t0+tramp+tper/2} {0.55+ra*vmax/2} {t0+2*tramp+tper/2} {0.55-ra*vmax/2})
Vn inna 0 pwl(0 {0.55+ra*vmax/2} {t0} {0.55+ra*vmax/2} {t0+tramp} {0.55-ra*vmax/2}
+ {t0+tramp+tper/2} {0.55-ra*vmax/2} {t0+2*tramp+tper/2} {0.55+ra*vmax/2})
Vq inps inpa pulse({aa*(vos+vod)/2} {aa*(vos-vod)/2} {t0+tper/2+2n} 1n 1n {tper-1n} {2*tper})
Vr inns inna pulse({-aa*(vos+vod)/2} {-aa*(vos-vod)/2} {t0+tper/2+2n} 1n 1n {tper-1n} {2*tper})
Rp inps inp 2k
Rn inns inn 2k
Cp inp 0 0.5p
Cn inn 0 0.5p
* DUT and load: y, y_b each drive the DAC select gates (~20 fF) and an output (20 fF)
xdut vdd 0 inp inn pc y y_b comp
xwy y 0 cparasitic c=40f
xwyb y_b 0 cparasitic c=40f
* Measure
.save v(inps) v(inns) v(y) v(pc) v(vdd) i(vdd)
.control
* --- run 1: the ramps, 2 x ncyc decisions
let tstop = t0 + 2*tramp + 2*tper
let tturn = t0 + tramp + tper
let tend1 = tstop - tper
tran 0.1n $&tstop 0 0.1n
meas tran vsup avg v(vdd) from=1n to=10n
let vh = vsup/2
* first 1 after the start (up ramp) and first 0 after the turn (down ramp); skip 2 periods
meas tran tup when v(y)=$&vh rise=1 td=400n
meas tran tdn when v(y)=$&vh fall=1 td=$&tturn
let vdi = v(inps) - v(inns)
meas tran vup find vdi at=$&tup
meas tran vdn find vdi at=$&tdn
* the up ramp flips at the first input above vos, the down ramp at the first below it, on grids
* half a step apart: the mean is the middle of the 0.5 mV interval that holds vos
let vos_mv = (vup + vdn)/2*1e3
let hyst_mv = (vup - vdn)*1e3
* power of one comparator with its loads (pc's drive is the clock generator's)
meas tran iavg avg i(vdd) from=400n to=$&tend1
let p_uw = -iavg*vsup*1e6
let vos_v = vos_mv/1000
echo "vos_mv = $&vos_mv"
echo "hyst_mv = $&hyst_mv"
echo "p_uw = $&p_uw"
* --- run 2: decision time at vod = 1 mV beyond this sample's offset
alterparam ra=0
alterparam aa=1
alterparam vos=$&vos_v
reset
tran 0.05n 1.3u
meas tran vsup2 avg v(vdd) from=1n to=10n
let vh = vsup2/2
* 5th and 6th decisions: one rising and one falling y; from pc at vdd/2 to y at vdd/2
meas tran tc5 when v(pc)=$&vh rise=5
meas tran tc6 when v(pc)=$&vh rise=6
meas tran ty5 when v(y)=$&vh cross=1 td=$&tc5
meas tran ty6 when v(y)=$&vh cross=1 td=$&tc6
let td5 = (ty5 - tc5)*1e9
let td6 = (ty6 - tc6)*1e9
let t_dec_ns = td5
if td6 > t_dec_ns
  let t_dec_ns = td6
end
echo "t_dec_ns = $&t_dec_ns"
.endc
.end
