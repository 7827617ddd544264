# Design failures met, with cause and fix

Each entry: what failed, in which run, its cause, and the fix. Newest last.

## cbuf: outputs latched at vdd at the first operating point
Run: `signoff sim signoff/mash11.toml cbuf_loop --corner tt`, first cut. Cause: part of the
stage-1 load current was mirrored from the vrefn side of the CM sense; with the outputs high,
the feedback pair cuts off and the large CM swing fed back positively. Fix: all of the stage-1
load follows the output-side CM diode.

## cbuf: CM phase margin 5 degrees
Run: cbuf_loop at tt. Cause: a 5 uA CM diode drove ~0.5 pF of long load gates, a pole near 20 MHz
below the CM crossover. Fix: 10 uA CM tails, L = 1u loads in a 3:1 mirror, small strong-inversion
sense devices.

## cbuf: 49 degrees and 1% ringing in p1b with int1's real switches
Run: cbuf_loop at tt with the input path as in int1 (~0.4 kohm at tt). Cause: a bare 4 pF load
right at the loop's output. Fix: ~800 ohm output resistors after the feedback tap (Cs1 brings a
zero with it) and the nulling resistor raised to 7.3 kohm.

## cbuf: g read as 4e-11 at ss_cold
Run: cbuf_loop at ss_cold. Cause: the idle network's bottom plate floated and the operating point
failed. Fix: 1 Gohm from that plate to vrefn in the bench.

## int1: input switch three times the resistance assumed at ss_cold
Run: bench/tgtest.sp (`signoff sim signoff/mash11.toml tgtest --corner ss_cold`): the wn = 24u
gate reads 2.26 kohm at 0.55 V, where scaling the wn = 4u figure (7.1 kohm) gave 1.2 kohm; the
input path's tau was ~10 ns, over the 8 ns budget, and cbuf settled to only 7% in 50 ns.
Cause: near threshold the wide gate's resistance does not scale as 1/W at the test current.
Fix: wn = 40u (1.45 kohm measured), tau ~ 7 ns; the dacsel gates that drive it were widened.

## Noise estimate: the phi2 output first taken as v1 itself
Run: `signoff sim signoff/mash11.toml noise --corner tt`: vn_phi2_uv read 1292, then 32 uV.
Cause: the static phi2 network integrates X's leakage noise with no end (a 1/f^2 density), and
above OTA1's bandwidth v1 moves with X through Ci1 without any charge on Ci1. Fix: phi2 takes the
voltage across Ci1 (the charge the integrator keeps) and counts only what lies above fs/2
(bench/noise.py says why); 8 uV.

## cbuf's 1/f noise dominates the input noise
Run: noise at tt with the first-cut cbuf (DDA follower): vn_uv = 54.8 (row 14), of which ~53 uV
lies below 20 kHz: the flicker noise of cbuf's two input pairs and NMOS loads, which reaches the
input 1:1 through the bottom plates. The budget counted only its white noise, and area alone can't
bring the flicker part down (about 100x the gate area). Fix under way: an auto-zeroed cbuf, the
architecture's other option (a capacitive x1 with auto-zero).

## OTA1/OTA2: plain folded cascode gave A0 of only 42-48 dB
Run: ota1_loop at tt, first cut. Cause: the kit's NMOS gives gm/gds ~ 20 at Vds 0.2-0.3 V for any
length, so the NMOS cascode side limits the output resistance. Fix: each NMOS cascode regulated by
a one-transistor booster in weak inversion (5 uA in OTA1, 1.25 uA in OTA2): A0 65.7 dB at tt.

## OTA loop benches: operating point all NaN, then a wrong one at ss_cold and ff_hot
Run: ota1_loop, ota2_loop. Cause: a controlled source reading a hierarchical node, then an
unbounded high-gain CM servo that found outputs near 0 V. Fix: a bounded (0.2-0.8 V) servo centred
on a constant, with .nodeset on the outputs and the CMFB node.

## ota_offset: .ic on the CMFB node failed the operating point
Run: ota_offset at tt. Cause: .ic on a node with no DC path; the operating point fell back to a
transient one. Fix: .nodeset, and p2 high at t = 0 so the sampling caps have a DC path. The
open-loop ramp lags by ~0.5 mV: the up and down crossings are averaged.

## OTA1/OTA2: output swing at ss_cold short of ±0.25 V a side
Read from a scratch sweep of the amplifier's open-loop gain against differential output: at
ss_cold the gain is >= 57.9 dB at ±0.3 V differential but 41.5 dB at ±0.4 V and 29.6 dB at ±0.5 V.
Cause: the fold node is set by the booster's Vgs (0.33 V at ss_cold), and the output stack runs
out of headroom at 1.08 V. Not fixed yet: int1_settle and mod_dc at ss_cold show what it costs.

## clkgen stuck high; operating point failed
Run: clkgen_phases at tt, first cut. Cause: input and output ports swapped in helper-inverter
instances, and two instances with one name. Fix: port order mended, one renamed.

## comp: 12 mV hysteresis
Run: comp_offset at tt. Cause: the SR latch loaded the StrongARM's nodes directly, and its input
capacitance depends on its state, so the comparator remembered its last decision. Fix: two small
inverters a side between the StrongARM and the latch; hysteresis now within the 1 mV ramp step.

## Whole-circuit benches: no supply, and y1_b equal to y1
Run: int1_pole at tt, first run: x's common mode read 0.127 V, v1 collapsed and y1 sat at 0.1 V
(post_pole refused it). Cause: bench/board.inc had no vdd source (everything ran from leakage),
and y1_b was made by a buffer from y1, so both DAC selects closed at once. Fix: Vdd in the board,
and y1_b from an inverting driver on the pattern's source.

## Long runs stopped with 'timestep too small' at clk rising edges
Runs: int1_pole and mod_dc at tt with reltol 1e-3, 2e-4 (and trtol 25), with gear and with trap:
ngspice stopped at 1.4-37 us, always 0-4 ns after a clk rising edge (p2/p2d falling, pc and p1a
rising), "timestep = 5e-21, trouble with node vrefp". A PWL clock in place of PULSE (whose
breakpoints drift by roundoff over hundreds of periods) cured one case, not all; a 50 mohm ESR on
the board's 100 nF cured none. Cause: Newton does not converge at those edges unless reltol is
1e-4, and even then (one mismatch sample of int1_pole, reltol 1e-4, trtol 25, 2.35 us) the 100 nF
with a 50 mohm ESR right at the pin: at the edges' tiny timesteps its companion conductance C/dt
dwarfs everything else on vrefp. Fix: reltol 1e-4 with trtol 25 (truncation-error control
relaxed, Newton's kept), and 1 ohm between the 100 nF and the pin (ESR, trace and bond wire): the
failing sample then passed. The CI run that followed still stopped 6 of 13 int1_pole runs at
clock edges (tt and five mismatch samples; "trouble with node vrefp" or "vdd#branch"); vntol
1e-5 (10 uV, from the default 1 uV) passed the two cases tried again, so it is set too. The PWL
clock stays. Cost: a whole-modulator cycle takes 6-9 s of one core.

## No operating point at ss_cold for int1_settle, and for int1_pole's second run
Runs: `signoff sim signoff/mash11.toml int1_settle --corner ss_cold`; the CI run's int1_pole at
ss_cold (its run preset to -0.2 V, after alterparam and reset). gmin stepping, source stepping and
the transient op all fail ("trouble with node vrefp"). Not cured by more gmin or source steps,
by .ic on int2's x nodes and both CMFB control nodes, by the chopper flip-flop's nodes, nor by
dropping int2 from the load. Starting without an operating point (uic, with .ic on the
references, v1, x and the CMFB control) runs, but x's common mode then starts at -0.17 V and
takes ~10 cycles to reach vrefn, and the preset is lost. Not fixed yet: the rows stand in
signoff/pending.

## Open: long transients still stop at clock edges, run by run
Run: the CI run after vntol 1e-5 (see the README's table): int1_pole stopped with "timestep too
small" in 6 of its 13 runs at 7-12.5 us (tt, ff_hot and mismatch samples), and int1_settle at tt
at its first timepoint, while the same benches passed in other runs and at other corners. Each
change of tolerance moved the failures to other runs rather than removing them; the runs are
deterministic (fixed seeds, one thread), so the same runs fail again. Not fixed: the rows stand
in signoff/pending with what was measured. The failures sit 0.30 ns after the clock source's
rising edge starts (1.37749, 1.96343, 2.35405 us recur across benches). One failing case (mod_dc
at ff_hot, xin = 0.25, stopping at 2.354 us) ran through with any one of: maximum step 1 ns
instead of 4 ns, trtol 7 instead of 25, or reltol 3e-5. Maximum step 1 ns alone also carried the
CI run's mod_dc at ff_hot, xin = -0.5 (stopped at 1.96 us) to 2.3 us and at tt, xin = 0.25
(stopped at 6.85 us) to 7.2 us, at 8.5-8.8 s a cycle (about 20% slower); copies of those runs'
decks, cut short, with only the maximum step changed. None of these has been run over a whole CI
run yet. Next: the maximum step under the clock's 1 ns edge, tried on every bench and corner,
and the operating-point failure at ss_cold.

## Power-up start: the references took microseconds to charge
Run: a copy of mod_dc at tt, xin = -0.25, cut to 6.2 us, the first power-up form of bench/board.inc
(every source ramped from 0 over 200 ns): power_mw read 5.66 (0.79 mW in the runs before).
Cause: each reference charged its 100 nF through the board's 10 ohm (tau = 1 us): at the end of
the ramp vrefp was at ~0.08 V and still 0.15 V short when the counting began. Fix: each reference
from its source behind 1 ohm, the impedance that the decoupling leaves at the clock frequency
(architecture §2), and no 100 nF in the simulation (it also made ngspice stop at clock edges).
The same copy then read 0.787 mW and ran at 6.8 s a cycle.

## int1_settle and int1_pole: presets by .ic, and no operating point at ss_cold
Runs: `signoff sim signoff/mash11.toml int1_settle --corner tt` stopped at its first timepoint;
at ss_cold the operating point failed (gmin and source stepping, then the transient op). Cause: a
DC operating point with the comparators' latches and the DAC gates half on (design review R16),
and the .ic presets on top of it. Fix: both benches start from power-up with no .ic. int1_settle
reaches s1 = +1 by one cycle at x = 0 with y1 = -1 after reset, then holds it at x = -1 until the
full-scale step; int1_pole's two runs leave reset one cycle apart (one DAC step between them, the
same y1 pattern after). Runs: int1_settle 54.0 ns (tt), 60.1 ns (ss_cold), 50.4 ns (ff_hot);
int1_pole at tt beta 1.24e-5 (signed -1.24e-5), x common mode 8.0 mV off vrefn.

## Whole-circuit runs still stop at clock edges on the kit's models: the stand-in
Runs, each a whole mod_dc at tt with the power-up start, trap, reltol 1e-4, trtol 7, abstol 1 nA,
vntol 10 uV and 1 ohm references (the recipe that ran five of seven runs in the plan's second
review): xin = 0.5 stopped at 8.746 us and xin = -0.75 at 14.215 us ("timestep too small ...
trouble with node vrefp"), each 0.30 ns after a clk edge began; xin = -0.25, 0.25 and 0.75 were
cut by the bench's 30 minutes (nine runs shared eight cores). Diagnosis, on copies of the
xin = 0.5 deck run to 20 us with the gate current off (swigate = 0 in a copy of the cards) in one
part of the circuit at a time: clkgen alone stopped at 9.723 us and the amplifiers with bias
alone at 10.700 us, again 0.30 ns into clk edges; the comparators alone and the switches with
their select gates alone both ran to 20 us. The comparator by itself, clocked through 50 ohm for
200 cycles, ran. Attempt of this project (one, as the plan allows after the review's own): a
clock with no breakpoints (a smooth tanh edge from a B source, 1 ns) in place of the PWL clock,
on the same xin = 0.5 case: it stopped sooner, at 1.711 us, 3.7 ns before a clk edge. Cause: the
kit's gate-current model, in more than one block; no circuit change of ours removes it. Fix, as
the plan lays down for this case: the locked rows of mod_dc stay in signoff/pending with 'tool:'
reasons, CI bounds the kit's mod_dc runs to 5 minutes, and the command bench mod_dc_gateoff runs
the same deck on a copy of the kit's low-voltage MOS cards made in its run folder with only the
gate-current flag off, feeding rows of the project's own at the same limits. bench/gate_leak.sp
measures what it leaves out: at 85 C OTA1's virtual ground leaks 1.42 nA (tt), 3.33 nA (ff_hot),
0.96 nA (ss_cold), 69-162 uV at the input if all of it were differential.

## Tolerances and speed of the whole-modulator run
Runs: copies of mod_dc at tt, xin = 0.5, 31.7 cycles (6.2 us), gate current off, one core each,
four side by side: trap with trtol 7 (the project's options) 7.5 s a cycle (17,083 points); trap
with trtol 25 5.3 s (9,478 points); gear with trtol 7 9.4 s; trap with reltol 1e-3 3.5 s. Against
the first, gear moved v1's sampled values by at most 7 uV and v2's by 0.15 mV; trtol 25 moved
v2's by 1.3 mV; reltol 1e-3 changed the decisions within the 31 cycles. The points gather at the
clock's events (about 40-60 at each of ~10 edges a cycle, ~10 ps apart), one every 4 ns between
them. Kept: trap, reltol 1e-4, trtol 7.
int1_pole's length: its first power-up runs fitted 64 cycles (77 clk edges a run, ~7 min a run
at tt); refitting the same records over their first 32 cycles read beta -1.27e-5 against -1.24e-5
at tt and 1.61e-4 against 1.73e-4 at ss_cold (the second 32 cycles there: 1.75e-4), far finer
than the row's 5e-4, so the bench now fits 32 cycles (45 edges a run).

## The stand-in's first runs drew the kit's gate current
Runs: the first `signoff sim signoff/mash11.toml mod_dc_gateoff` (all ten corners and inputs):
tt at xin = 0.5 and -0.75 stopped at 8.746 and 14.215 us, the very times of the kit's runs. A
.op of one 40u/0.13u NMOS on the copied header read the kit's 1.54 nA of gate current. Cause: the
copied cornerMOSlv.lib and sg13g2_moslv_mod.lib name the cards they include by relative name, and
ngspice found those on its source path, in the kit, not beside the copy. Fix: bench/gateoff.py
makes each such include absolute, to the copy, and every run now checks by a .op of one NMOS and
one PMOS that the copy's gate current is below 1% of the kit's (it reads 0 A; the kit's 0.37 nA
and 0.17 nA at tt). The ten runs then went through to their ends (docs/runs.md).
