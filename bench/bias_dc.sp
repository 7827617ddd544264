bias_dc: the four 10 uA sinks of the bias block, each into a diode-connected PMOS as the blocks have
* Include
.include ../spice/bias.spice
* Parameters
* Force: 10 uA reference from vdd with its 10 Mohm shunt (architecture section 2)
Vdd vdd 0 {vdd}
Ib vdd ibias 10u
Rsh vdd ibias 10meg
* DUT and load: each pin into the receiving block's own ib diode (a diode-connected PMOS to vdd,
* sized as in spice/ota1.spice, ota2.spice, cbuf.spice and clkgen.spice); the zero-volt sources
* are ammeters of the bench. The first form loaded pin 1 with a 1u/1u diode, W/L 1, which no
* block has: at ss, 1.08 V, 85 C its pin sat at 0.237 V and the leg gave 8.38 uA (docs/crossings.md).
* The pins then sit between clkgen's (W/L 4, lowest) and OTA2's (W/L 24, highest).
xdut vdd 0 ibias o1 o2 o3 o4 bias
Vm1 d1 o1 0
Vm2 d2 o2 0
Vm3 d3 o3 0
Vm4 d4 o4 0
xp1 d1 d1 vdd vdd sg13_lv_pmos w=8u l=1u ng=2
xp2 d2 d2 vdd vdd sg13_lv_pmos w=24u l=1u ng=6
xp3 d3 d3 vdd vdd sg13_lv_pmos w=8u l=1u ng=2
xp4 d4 d4 vdd vdd sg13_lv_pmos w=8u l=2u ng=1
* Measure
.save i(vm1) i(vm2) i(vm3) i(vm4) v(o1) v(o2) v(o4) v(vdd)
.control
tran 1n 2u
meas tran i1 avg i(vm1) from=1.5u to=2u
meas tran i2 avg i(vm2) from=1.5u to=2u
meas tran i3 avg i(vm3) from=1.5u to=2u
meas tran i4 avg i(vm4) from=1.5u to=2u
meas tran vo4 avg v(o4) from=1.5u to=2u
meas tran vo2 avg v(o2) from=1.5u to=2u
let i_ota1_ua = i1*1e6
let i_ota2_ua = i2*1e6
let i_cbuf_ua = i3*1e6
let i_clk_ua = i4*1e6
let e1 = abs(i_ota1_ua - 10)
let e2 = abs(i_ota2_ua - 10)
let e3 = abs(i_cbuf_ua - 10)
let e4 = abs(i_clk_ua - 10)
let emax = e1
if e2 > emax
  let emax = e2
end
if e3 > emax
  let emax = e3
end
if e4 > emax
  let emax = e4
end
let ierr_pct = emax*10
* the block's own branch: the 10 uA reference through the input stack
meas tran vsup avg v(vdd) from=1.5u to=2u
let p_bias_uw = 10*vsup
let vpin_lo = vo4
let vpin_hi = vo2
echo "i_ota1_ua = $&i_ota1_ua"
echo "i_ota2_ua = $&i_ota2_ua"
echo "i_cbuf_ua = $&i_cbuf_ua"
echo "i_clk_ua = $&i_clk_ua"
echo "ierr_pct = $&ierr_pct"
echo "vpin_lo = $&vpin_lo"
echo "vpin_hi = $&vpin_hi"
echo "p_bias_uw = $&p_bias_uw"
.endc
.end
