cbuf_offset: input offset of the chopped cbuf, signed, in each chopper state and as it reaches the input
* Include
.include ../spice/tg.spice
.include ../spice/cbuf.spice
*
* Parameters
.param vcmx=0.30 tper=195.3125n
*
* Force: supply, vrefn behind 10 ohm with its board cap, the bias block's 10 uA sink
Vdd vdd 0 {vdd}
Vrn vrn0 0 0.30
Rrn vrn0 vrefn 10
Cvrn vrefn 0 100n
Iib ib 0 10u
* inputs: both from one 0.30 V source through 50 ohm each (shorted input), a differential
* source in series on the p side for the gain measurement (0 for the offset)
Vx x0 0 {vcmx}
Vd xd x0 dc 0
Rxp xd inp 50
Rxn x0 inn 50
* phases through 50 ohm, 1 ns edges: rst high for the DC runs and the first 100 ns; p2 high in the
* second half of each period from 200 ns (p2 rises at 297.7 ns, 493 ns, ...)
Vrst rst_s 0 dc {vdd} pwl(0 {vdd} 100n {vdd} 101n 0)
Rrst rst_s rst 50
Vp2 p2_s 0 dc 0 pulse(0 {vdd} {200n+tper/2} 1n 1n {tper/2-2n} {tper})
Rp2 p2_s p2 50
Vp2b p2b_s 0 dc {vdd} pulse({vdd} 0 {200n+tper/2} 1n 1n {tper/2-2n} {tper})
Rp2b p2b_s p2_b 50
*
* DUT and load
xdut vdd 0 inp inn outp outn vrefn ib p2 p2_b rst cbuf
Cop outp 0 40f
Con outn 0 40f
*
* Measure
.save outp outn inp inn p2
.control
op
alter vd dc = 5m
op
let vo1 = v(outp) - v(outn)
set vo1v = $&vo1
alter vd dc = -5m
op
let vo2 = v(outp) - v(outn)
let g = ($vo1v - vo2)/10m
set gv = $&g
echo "g_offset = $&g"
alter vd dc = 0
tran 0.2n 1000n
let vod = v(outp) - v(outn)
* the end of phi1 (2 ns before p2 rises) in three consecutive periods: states 1, 0, 1 after the
* reset (state 0) and the toggles at p2's falling edges, 394 ns and 589 ns
meas tran vs1 find vod at=491n
meas tran vs0 find vod at=686.3n
meas tran vs1b find vod at=881.6n
* offsets in each chopper state, their mean (what reaches the input) and half their difference
* (the fs/2 tone at the input); positive lifts outp above outn
let v0 = 1000*vs0/$gv
let v1 = 1000*(vs1 + vs1b)/2/$gv
let vm = (v0 + v1)/2
let vc = (v0 - v1)/2
echo "vos_state0_mv = $&v0"
echo "vos_state1_mv = $&v1"
echo "vos_cbuf_mv = $&vm"
echo "vos_chop_mv = $&vc"
.endc
.end
