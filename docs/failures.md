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
(docs/design.md, "Noise estimate", says why); 8 uV.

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
out of headroom at 1.08 V. Mended for OTA1 by its boosters' level shift (below, "OTA1 lost its
gain over the lower part of v1's range at the slow corners"); OTA2's fold node is level-shifted
already.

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
Ten times tighter (design review R17), on a copy with reltol 1e-5, abstol 0.1 nA, vntol 1 uV (trap,
trtol 7): int1_pole_gateoff at tt read beta -1.489e-5, x's common mode 5.013 mV off vrefn and
a1_eff 0.49956, against -1.559e-5, 5.042 mV and 0.49956 at the project's options in the CI run of
commit 918d8bd: beta moved 7e-7, 0.14% of the row's 5e-4.
mod_dc_gateoff at tt, xin = 0.25, the same tighter options: ones1 160 (160 at the project's
options), ones2 130 (129), 0.85076 mW (0.85087), stage-2 pole error 0.090% (0.095%), gain error
0.169% (0.161%), fit residual 0.050 mV rms (0.070), at 13.1 s a cycle (7.4): no row's figure moved
beyond its resolution (ones1 exact; the stage-2 pole error by 1% of its row).

## The stand-in's first runs drew the kit's gate current
Runs: the first `signoff sim signoff/mash11.toml mod_dc_gateoff` (all ten corners and inputs):
tt at xin = 0.5 and -0.75 stopped at 8.746 and 14.215 us, the very times of the kit's runs. A
.op of one 40u/0.13u NMOS on the copied header read the kit's 1.54 nA of gate current. Cause: the
copied cornerMOSlv.lib and sg13g2_moslv_mod.lib name the cards they include by relative name, and
ngspice found those on its source path, in the kit, not beside the copy. Fix: bench/gateoff.py
makes each such include absolute, to the copy, and every run now checks by a .op of one NMOS and
one PMOS that the copy's gate current is below 1% of the kit's (it reads 0 A; the kit's 0.37 nA
and 0.17 nA at tt). The ten runs then went through to their ends (docs/runs.md).

## cbuf: output common mode 22 mV below vrefn at ff_hot, so int1_pole gave no beta there
Runs: cbuf_loop at the three corners read cm_out_mv 305.4 (tt), 292.1 (ss_cold), 278.3 (ff_hot),
and int1_pole at ff_hot refused its beta, x's common mode 20.3 mV off vrefn (the bench's limit is
20). A .op of cbuf alone (a deck of cbuf_loop's header and cbuf with X held at 0.30 V) at ff_hot:
each stage-1 load carried 43.9 uA against the CMFB diode's 12.9 uA, 3.4:1 where the sizes say 3:1.
Causes, both in the load mirror: (1) each load was one 4.5u finger against the diode's 1.5u one
(at tt, with the other cause removed, still 3.32:1: the narrow-width shift of Vt); (2) the loads'
drains are stage 2's gates, 0.29 V at ff_hot (stage 2 at 25 uA, 7.5u/0.5u) against the loads'
0.56 V gate: the loads sat in triode. The CMFB made up the current by moving the output common
mode: with its 2u/1u pairs (gm 45 uA/V a device) a couple of uA cost 20 mV.
Attempts, each on cbuf_loop at three corners:
1. loads as three 1.5u fingers, CMFB pairs 8u/1u, stage 2 at the CMFB diode's current density at
   L = 2u (2.5u/2u, gate = cs exactly): output CM within 3 mV at every corner, but stage 2's gm
   fell to 0.14 mS: phase margin 37 deg at tt, 22 at ff_hot, g 0.971 at ff_hot. Dropped.
2. loads as three fingers, stage 2 back at 7.5u/0.5u with its current doubled to 50 uA (gate at
   0.35 V at ff_hot, 0.42 at tt, 0.50 at ss_cold): output CM 292.9 / 293.7 / 288.6 mV, g 0.9958 at
   ff_hot (was 0.9917); the idle loop lost margin (43.5 deg at ss_cold) as stage 2's gm doubled.
3. kept: attempt 2 with output caps 730 fF (from 250), Rz 6.3 kohm (from 7.3), Cc 1.45 pF (from
   1.0) and the CMFB pairs at 4u/0.5u (8u/1u put cap on cs and left the CM p1b loop 52 deg at
   ff_hot). cbuf_loop: output CM 292.3 (tt), 292.5 (ss_cold), 288.0 mV (ff_hot); g 0.9976, 0.9975,
   0.9958; phase margin 83.6 / 65.7 / 81.4 deg, CM margin 75.9 / 82.7 / 65.1 deg; rho after 50 ns
   0.46% / 2.2% / 0.22%; 277 uW at tt (was 215).
int1_pole then: x's common mode 2.96 mV off vrefn at ss_cold (kit's models, beta 1.29e-4); with
the gate current off 5.04 mV (tt, beta 1.56e-5) and 9.05 mV (ff_hot, beta 2.0e-4, signed
negative). The kit's runs at tt and ff_hot stopped in the second run at 6.50 and 6.60 us
("timestep too small", the gate-current stops above).
What it cost: rho at ss_cold went from 1.19% to 2.2% (the budget is 1%; Cc is the knob, and noise
pulls the other way, see the next entry). Beta at ss_cold went from 1.61e-4 to 1.29e-4.

## Noise at ff_hot: the cbuf change above raised it, Cc brought part of it back
Runs: noise at ff_hot (85 C): 16.24 uV before the cbuf change; 17.30 uV with attempt 2 above
(cbuf's part 10.17 -> 11.23 uV, OTA1's copied by cbuf 6.73 -> 7.58 uV): a wider closed-loop
bandwidth in p1b, over which Cs1 samples cbuf's white noise; 16.62 uV with Cc 1.45 pF (cbuf 10.61,
OTA1 via cbuf 6.92, phi2 10.60 uV). Not met (row 14). Where the rest lies, by device (the same
.noise records, folded as the bench folds them): in phi2, OTA1's boosters and their loads (xmb*,
xmbl*) give 3.4-3.5 uV each at ff_hot against 1.5 at tt, as the folding sinks sit near triode
there (fold node 0.14 V), and the input pair, PMOS loads and sinks 2.2-3.4 uV each.

## Model: the injected noise read back 8% low, and the noiseless SQNR moves with the start state
Runs: tests/test_model.py's first form injected 100 uV at zero input with one seed and read back
92 uV: one record's in-band estimate spreads about 5% rms. Fix: the test takes the mean power of
4 seeds (98 uV). The noiseless model's SQNR at -6 dBFS moved about 1.5 dB rms with its start
state (16 ideal runs: 86.0 to 91.5 dB), the tones of an undithered MASH 1-1. Fix: run_model.py
averages the powers of 4 seeded start states, and the tests allow ±1.5 dB around the ideal.
Left open: even averaged over 4 states, the noiseless gap moves by about 1 dB between one set of
start states and the next (-1.19, -0.44, -0.29, +0.95 dB over four sets at the tt figures), the
size of the stretch row sqnr_gap.

## Flow: the first floorplan was too small for the flip-flops
Run: the first flow/config.mk fixed a 70 x 70 um core; on a throw-away module of 314 cells the
synthesised area came to 5,107 um^2 (51 flip-flops of ~49 um^2 each made half of it) and global
placement stopped with "GPL-0301 Utilization 120.777 % exceeds 100%". Cause: the core was guessed
before the cells were counted. Fix: the core follows the synthesised area (CORE_UTILIZATION 40,
square): 146.5 um a side, 44% after placement on mash_test.

## Stage 2 at ss_cold: twice OTA2's current did not mend its fit
Run: mod_dc_gateoff at ss_cold, xin = 0.25, with OTA2 at twice its current (tail 40 uA, every
branch doubled; ota2_loop kept 78.8 deg at ss_cold, A0 62.6 dB): stage 2's fitted pole error
2.76% and gain error 5.36%, residual 6.50 mV rms (before: 2.47%, 4.91%, 6.1 mV), ones1 160 of
160; at tt 0.12% and 0.20%, and 0.898 mW with the cbuf change above. So phi2 settling of OTA2 is
not the cause; the 6.5 mV residual at ss_cold points at a nonlinearity, most likely v2 at the edge
of OTA2's swing at 1.08 V and -40 C (v2 spans about ±0.25 V a side at a2 = 0.5). Reverted (the
power went to the row's margin). Next: a2 = 0.25 (Ci2 doubled), which halves v2's swing and moves
no decision (y2 = sgn(v2)); the stage-2 fit and the model then take a2 as a parameter.
Second attempt, on a copy (not kept): a2 = 0.25 (Ci2 four units a side instead of two, halving
v2's swing; no decision moves). mod_dc_gateoff at ss_cold, xin = 0.25 (design run, 7.5 s a
cycle): ones1 160 of 160; fitted pole error 2.10% (p = 0.979), input gain gb 0.480 against 0.5
(4.0% low), DAC gains 0.2461 and 0.2497 against 0.25 (1.6% and 0.1%), residual 2.97 mV rms (half
of 6.3 mV, as v2 is half). So v2's swing is not the cause either: the error scales with the
signal and sits in the pole and in v1's path (gb), not in y2's DAC. Next to look at, with v2's
waveform kept: OTA2's operating point at ss_cold (its input common mode and tail headroom at
1.08 V and -40 C, where int1's had to be mended, design review R1) and Cb's sampling of v1.

## Noise at ff_hot, third attempt: a narrower p1b switch does not narrow what Cs1 samples
Runs: noise at ff_hot on copies with int1's p1b bottom-plate switches (xs_bp, xs_bn) at wn = 4u
and 2u instead of 8u (`signoff sim signoff/mash11.toml noise --corner ff_hot`, 2026-12-24, before
the drawing): 16.41 and 16.01 uV (cbuf's part 10.33 and 9.77 uV, OTA1's via cbuf 6.75 and 6.41)
against 16.62 uV (10.61, 6.92). Cause: the bandwidth over which Cs1 samples cbuf's noise is
cbuf's own closed-loop bandwidth into Cs1, not the switch's RC; a quarter of the switch took
0.6 uV off and would slow p1b's settling at ss_cold four times. Not kept. The row stays unmet with
its three attempts (chopping, Cc, the switch); what is left is cbuf's white noise itself (a DDA
follower's two pairs) and OTA1's in phi2: more current in both, or a larger Cs1 (architecture §5).

## CI time: the points at the clock's edges are set by the charge tolerance
Runs: a 32-cycle copy of mod_dc_gateoff at tt, xin = 0.25 (one core each, `rusage all`,
2026-12-24): at the project's options 26,311 timepoints (7,993 rejected) and 102,874 iterations
in 222 s, of which 198 s was matrix load (the PSP evaluations of 507 transistors, ~2 ms an
iteration); KLU 210 s (5% less; the sparse solver is not what costs); chgtol 1e-13 12,282 points
and 140 s; chgtol 1e-12 4,764 points and 79 s; trtol 25 14,096 points and 151 s. ngspice's
truncation-error tolerance on a charge is reltol times the larger of the charge and chgtol, and
with reltol 1e-4 and ngspice's default chgtol 1e-14 the floor sets the step on every small node
at each edge. Whole runs (`signoff sim` on copies of the configuration): mod_dc_gateoff at tt,
xin = 0.25, chgtol 1e-13 with KLU: ones1 160, ones2 127, stage-2 pole error 0.087%, gain error
0.155%, residual 0.079 mV rms, 0.8511 mW, 4.38 s a cycle; the CI run of commit 918d8bd at the
default chgtol (ten times tighter) read 160, 129, 0.095%, 0.161%, 0.070 mV, 0.851 mW at 7.3-7.8
s a cycle: no row's figure moved beyond its resolution. At chgtol 1e-12 stage 2's fit broke
(residual 42 mV, gain error 8.2%) and int1_pole at tt read beta -6.0e-5 against -1.81e-5 at
1e-13 and -1.55e-5 at 1e-14 (the 32-cycle run refitted over 16 cycles). Kept: chgtol 1e-13
(signoff/mash11.toml, signoff/int1.toml). KLU was kept at first and then dropped: ngspice runs no
.noise with it ("not (yet) supported"), and ota2_loop found no operating point at ss_cold with it
(gmin and source stepping failed, for the OTA2 before and after the mend below; both converge
with the default solver). The kit's own runs still stop with it: mod_dc at
tt, xin = 0.5, chgtol 1e-12 stopped at 10.1 us ("trouble with node vrefp"); int1_pole at tt,
chgtol 1e-13, at 3.86 us (ss_cold and ff_hot ran through: beta 3.7e-5 and -1.89e-4).
int1_pole's length: refitting the stand-in's 32-cycle design runs of 2026-12-23 (the design of the
CI run of commit 918d8bd, whose figures they equal) over their first 16 cycles read -1.554e-5 against -1.559e-5 at tt,
1.52e-4 against 1.26e-4 at ss_cold (its slow start; 64 cycles had read 1.73e-4) and -2.000e-4
against -1.999e-4 at ff_hot: at most 5% of the row's 5e-4, so the bench now fits 16 cycles and
runs 5.9 us (29 edges) instead of 9.1 us, two thirds of its time.

## int1 drawn: Magic's extraction holds every finger as a device
Run: the first `signoff sim signoff/mash11.toml int1_pole_gateoff --corner tt` on the drawn int1
(2026-12-24): Magic's netlist held 631 transistors where the schematic has 181 (each finger one
device), and the first run of the pole bench took 227 s against 84 s on the schematic. Cause:
ngspice spends its time evaluating PSP models, one per device. Fix: layout/merge_fingers.py
merges parallel fingers (one model, gate, bulk, length and pair of diffusion nets) into one
device with ng fingers and the junctions summed by net, and drops the array's dummy units whose
plates are both vss; the result is int1's `extracted` in both configurations (signoff checks that
it matches the schematic and holds Magic's capacitance). The same run then took 102 s (the 2,247
wiring capacitors cost the rest).

## int1 drawn: the extracted int1 misses its pole error five times over
Runs: int1_pole_gateoff at tt on the drawn int1 (2026-12-24): beta -1.42e-3 on the first
drawing, +2.63e-3 on the second (smaller, 49,330 um^2), a1_eff 0.458 and 0.461 against 0.4996 on
the schematic, while x's and v1's common modes moved by about 40 mV from cycle to cycle with the
DAC sign (steady on the schematic). On copies of the extracted netlist (run A of the deck, 3.6
us): with every wiring capacitor removed the run equals the schematic's (step 0.2498 V, common
modes steady), so the devices as drawn are right; without the capacitors at OTA1's internal nets
the step stayed 6% short, without those at X, the plates and v1 9% short, and with every coupling
capacitor turned into two to vss beta read +5.2e-3. Cause: the drawing's parasitics, among them
clock-to-analog couplings (p2 to OTA1's cascode bias 51 fF, cbuf's chopper nets to v1n 37 fF and
to X 20 fF, p2d and p1a_b to xa 13 and 12 fF), v1p with 208 fF to vss against v1n's 66 fF, and
OTA1's CMFB nodes at about 260 fF each against their 100 fF capacitors. Fix: the third drawing
(layout/int1.py, 47,856 um^2), found by the same remove-and-rerun method:
- clock and logic nets never run on a track beside an analog net; on each side the analog spines
  stand next to the rows, then the supply spine, then the clock spines (p2 to OTA1's cascode bias
  and the like are gone);
- OTA1's CMFB spines had stood in p, n, p, n order (sn to smp 59 fF), so the CMFB read part of
  the differential output as common mode: a fixed mirror-symmetric order tp v1p sp smp cmc smn sn
  v1n tn (and xb xa);
- the capacitor strips' order gave v1n 194 fF to Cs1's top plates and v1p none: the order
  xa bp xb xa bn xb, mirrored, keeps each strip's neighbours p/n symmetric (tests/test_layout_int1.py);
- cbuf's chopper enables (e0, e0_b, e1, e1_b) ran as long spines with 12-38 fF to each other and
  16-18 fF to their complements: with minimum buffers and a 0.3 ns non-overlap the input chopper's
  two switch sets overlapped at the start of phi2 and shorted xa to xb (removing only the
  enable-to-complement capacitors gave beta -6.9e-5 and a1_eff 0.5004). The chopper and the
  switches it drives now sit in one channel, the enables on no neighbouring tracks.
int1_pole_gateoff then read beta -1.69e-4 (a1_eff 0.5004) at tt and -1.61e-4 (0.4997) at ff_hot,
but -2.20e-3 (0.5147) at ss_cold, where the enables' edges into ~25 fF of wiring each still
outlast the chopper's non-overlap.
A slip met on the way: with `extracted` set in signoff/int1.toml, `signoff extract` handed back
the project's own netlist, so `make layout` re-merged an old extraction and layout changes were
simulated on a stale netlist. Fix: the Makefile extracts with that key set empty
(`-D int1_extracted=`).

## mod_dc's post script: rst read as falling twice at ff_hot
Run: model_gateoff at ff_hot (`signoff sim signoff/mash11.toml model_gateoff --corner ff_hot`,
2026-12-24, chgtol 1e-13, the drawn int1): post_mod_dc.py refused the -0.5 FS run with "rst falls
2 times, once wanted". Cause: during the power-up ramp (vdd 0.74 V of 1.32 at 112 ns) rst's
driver, which follows the supply, dipped from 0.74 to 0.61 V, across the fixed vdd/2 of 0.66 V,
and the script counted every falling crossing of the whole record. Fix: measure.release takes
rst's one fall after the clock's first rising edge (tests/test_measure.py: a dip while the supply
ramps is ignored; none, two, or no clock refused). The same record then read ones1 63 (ideal 64),
stage-2 pole error 0.034%, gain error 0.18%, 5.0 s a cycle.

## Stage 2 at ss_cold, third attempt: the DAC plates unsettled when p1a opens, and OTA2's range
Run: a 40-cycle copy of mod_dc at ss_cold, xin = 0.25 (gate current off), with int2's nodes saved
and stage 2's update checked cycle by cycle (2026-12-24). Neither suspect held: OTA2's virtual
ground was 0.1-0.5 mV off at the end of phi2 in cycles that were 10 mV off, v2 moved under 0.4 mV
in the phi1 hold, and Cb's top plate was within 0.3 mV of v1 when p1a opened.
Cause 1: int2's bottom-node charge is frozen when p1a opens (~32 ns into phi1 at ss_cold), and the
2u TGs that return the Cc top plates to vcm (~47 kohm at mid-rail there) had not settled: the
plates were 3-7 mV off vcm, so the bottom node kept ±5 mV set by the previous cycle's y1 + y2 and
v2 ±10 mV; the fit, which has no y[n-1] term, read that as a 6 mV residual and as pole and gain
errors. Fix: those four switches at wn = 8u (settled within 0.1 mV by 20 ns); on 38 cycles 1.93%
and 5.4% (residual 5.7 mV) went to 0.51% and 1.36% (2.5 mV).
Cause 2: OTA2's output range at ss_cold was 0.45-0.77 V against the 0.30-0.80 V that ±0.47 V of
differential v2 needs: its booster set the fold node to its own Vgs (0.33 V at ss_cold, 0.15 V at
ff_hot), the PMOS loads had 28 mV of margin, and the fixed sink half carried 12.9 of 19 uA, so the
output common mode sat at 0.49 V; the open-loop gain at ±0.45 V was about 50. Fix
(spice/ota2.spice): level-shifted boosters (a long narrow NMOS driven through a PMOS follower; the
fold node now 0.195 / 0.24 / 0.30 V at ss_cold / tt / ff_hot, following the sinks' Vdsat), PMOS
mirror units three times wider (the ib diode W/L 24), wider cascodes, fixed sink half 3.4u: gain
at ±0.45 V 1630 (ss_cold), 1930 (tt), 400 (ff_hot).
Whole runs (`signoff sim signoff/mash11.toml mod_dc_gateoff --at xin=0.25`, design runs): ss_cold
0.138% and 0.291% (residual 0.35 mV), tt 0.059% and 0.119%, ones1 160 both, 0.859 mW at tt. The
two attempts above (twice OTA2's current, a2 = 0.25) touched neither cause.

## Model bench: runs started in their own sessions would outlive a time-out
Found by reading, before any time-out: the first bench/model_bench.py started each ngspice in a
new session so that a failure elsewhere could end it by its group, but signoff's `minutes` ends
the bench's own process group, which would not reach runs of up to 30 minutes. Fix: the runs stay
in the bench's group; on a failure elsewhere the bench ends each by its process id, and on
SIGTERM it ends them and exits 1 (checked at tt: no run left behind, exit 1, nothing printed).

## comp_offset: the decisions followed the time step, not the input
Seen: the model bench at ff_hot printed nothing because comp_offset's ramp run failed there
("measure tdn out of interval": y stayed high through the down ramp). Reading the decision pattern
of the old deck (tran 0.5n, ±40 mV in 1 mV decisions) at tt nominal found the tt figures wrong
too: y came out in blocks of wrong decisions, and the deck read vup -19.99 mV, vdn +20.5 mV, a
"hysteresis" of -40.5 mV and vos_mv 0.25, an artifact of the blocks. So the comp_offset figures
of earlier CI runs were not valid measurements.
Cause: the StrongARM latch regenerates through an unstable pole with a time constant of tens of
ps. Trapezoidal integration of such a pole with a step longer than about twice that constant
flips its sign, and with a small input imbalance the error estimate allows long steps: the
decision then followed the step count. The same 32 us of decisions at tt (design runs, one deck
each): maximum step 0.5 ns and 0.2 ns gave wrong blocks; 0.1 ns gave a clean pattern (first 1 at
decision 41 up, first 0 at decision 121 on the way down); 0.05 ns gave the same pattern as 0.1 ns
over 10 us.
Fix (bench/comp_offset.sp): maximum step 0.1 ns, a ±30 mV ramp at 2 mV a decision over 30 periods
each way (interleaved to a 1 mV grid) so that the run stays short, the measure windows taken from
the ramp's own times. Nominal design runs (`signoff sim signoff/mash11.toml comp_offset --samples
0`): vos_mv 0.500 at tt, ss_cold and ff_hot (the grid's half step: the design is symmetric), t_dec
0.708 / 1.244 / 0.492 ns, 45 s a run at tt; ff_hot now runs through. Over 30 mismatch samples at
tt (design run): sigma 3.39 mV (row 10 mV), t_dec 0.69-0.79 ns.
With it the model bench's stand-in runs through at ff_hot (`signoff sim signoff/mash11.toml
model_gateoff --corner ff_hot`, design run 2026-12-24): sndr_db 80.48, agree_p25 and agree_m50 0,
ones1 160 and 64, s2 errors 0.079% and 0.139%, 0.978 mW, in 31 minutes.
Checked in the whole modulator (mod_dc, 4 ns maximum step): bench/post_mod_dc.py now prints
y1_wrong and y2_wrong, the counted decisions whose sign differs from v1's or v2's as the stage-2
fit samples them. In model_gateoff's design runs at ff_hot (2026-12-24) stage 1 made 2 of 256
such decisions at +0.25 FS (largest at v1 = 1.52 mV) and 2 at -0.5 FS (1.64 and 4.72 mV, both
y1 = 1 on a negative v1); stage 2 none beyond its first counted cycle, where reset leaves v2 at
zero. They are not the time step: ngspice took 20-40 ps steps through those decisions (every
phase switches at that edge), and v1 moved by 0.7 mV before and by about 25 mV during the latch's
regeneration (its kickback into OTA1's output). In a MASH 1-1 a stage-1 decision error is part of
the quantisation error that stage 2 measures from v1 and y1 as decided, so the cancellation takes
it out; the counts (ones1 64 and 160, exact) and stage 2's fit are of the decisions as made.
One is the time step after all. In the CI run, model_gateoff's tt run at +0.25 FS read y1 = 1
at v1 = -20.1 mV in its 228th counted cycle. The same deck run again, saving the comparator's nodes
(design run 2026-12-24, the same power_mw 0.85933 and counts): the latch decided 0 at 4.9 ns
after clk rose (x2 low, d1 fell); then, held with x1 and x2 at the rails and nothing switching,
it flipped within one 0.62 ns step ending 33.9 ns into phi1, just before p1a fell; before it the
held nodes rang by ±0.1 mV from step to step (trapezoidal ringing on their stiff poles). A step
that long lets the implicit equations of a bistable latch settle in its other state. In that run
it was the only change of the latch's q later than 3 ns after pc rose, in 266 decisions. Not
mended: a maximum step or method that rules it out has not been tried or costed here (the runs
are already over CI's budget); it acts as one comparator error, which the cancellation takes
out, but it is not the circuit's behaviour, so y1_wrong stays printed for every whole run.

## Whole-circuit runs on the kit's models: segments from checkpoints
Seen before: on the kit's models as loaded ngspice stopped whole-modulator runs with "timestep too
small" at about one clock edge in fifty, at a different edge with every change of circuit,
tolerance or run length (the sections above), so the locked rows of those runs stood on the
gate-current-off stand-in. Fix: bench/segmented.py runs a deck in segments of four clock periods,
each a fresh ngspice started from the last segment's state (every node voltage but the kit
devices' internal nodes as .ic, without uic, the sources' waveforms moved back by the segment's
start), joined 85 ns into phi1. A segment that stops is run again from the same state at a
maximum step of 4, 3.7, 3.3 and 2.9 ns in turn; when all four stop, the segment before is run
again at each step and the stopped one after it. The segment decks change only source and .ic
lines, so every device keeps its mismatch draw. mod_dc, int1_pole and the model bench's
transistor runs go through it; the stand-in benches left CI.
Design runs (`signoff sim`, 2026-12-24, up to thirteen runs on eight cores):
- int1_pole at tt and its ten mismatch samples: all 22 runs through. Sample 3 stopped at 1.6227 us
  in both runs at 4 and 3.7 ns and went through at 3.3 ns (tries_max 3); it is the sample whose
  unsegmented run stopped at 1.62 us before.
- mod_dc at ff_hot, xin = -0.5: 67 segments, 2 stops, each passed at 3.7 ns.
- the model bench at tt: its two mod_dc runs and two pole runs in 150 segments, 2 stops.
What a join costs was measured on its own (docs/runs.md): from one saved state, one run over two
segments against the two segments joined. Each segment adds about 1.5 s of ngspice start-up (a
10 ns copy of mod_dc at tt, 2026-12-24) to its 30-60 s of simulation.
A first try passed each board source's PWL a negative td to move it in time; the current source
ibias refused it ("unknown parameter (td)"), so the PWL points themselves are moved now. A try
that fails with any other error than a time-step stop fails the run at once, with no retry.

## int1_pole resolves beta to about 5e-5 at the project's tolerances
Runs at tt, the nominal extracted int1 (2026-12-24): the pole deck unsegmented read beta -5.51e-5
in the CI run of commit f36edaf (both runs in one ngspice, alterparam and reset), -7.93e-5 as two
separate continuous runs, -9.66e-5 the same at trtol 6.5 (at trtol 8 run A stopped at 5.23 us),
and -1.356e-4 in segments. Judged on its own, each join of the segmented run moved v1 by at most
0.0093 mV over the three cycles after it (joins 2 to 5), which moves a 16-cycle beta by about 4e-6.
The spread is the simulator's own: each run holds steps of 0.05-0.15 mV in v1 that another run
does not, at no join, on a 0.25 V difference fitted over 16 cycles, which is 1-4e-5 of beta a
step. Not mended: the row (5e-4) is ten times this resolution, but the architecture's aim of 5e-5
is below what the bench resolves at reltol 1e-4, so a figure under 1e-4 at tt says only that
beta is small.

## Model SNDR at ff_hot below 80 dB once the model takes the kit's beta
Run: the CI run of commit e8eef95, the model bench on the kit's models: 79.65 dB at ff_hot (81.23
at tt, 82.29 at ss_cold). Cause: int1_pole's beta on the kit's models at ff_hot is -3.82e-4, where
the gate-current-off stand-in read -2.37e-4 and gave 80.48 dB; its leak adds to ff_hot's 16.53 uV of
noise, itself over its row (design review R30 estimated about 79.7 dB). Not mended: the levers are
the noise row's (OTA1's phi2 share, cbuf's noise) and a smaller beta at ff_hot; listed in
signoff/pending.
Mended by the noise design below (fifth noise attempt): the CI run of commit c593289 reads 82.14 dB
at ff_hot (12.53 uV, beta -2.17e-4), 82.79 at tt and 83.74 at ss_cold.

## Noise at ff_hot, fourth attempt: OTA1's boosters with a level shift, as in OTA2
Run: `signoff sim signoff/mash11.toml noise --corner ff_hot --schematic` and ota1_loop at ss_cold
(2026-12-24), with each OTA1 booster made a long NMOS in strong inversion (w=1.2u l=8u, 5 uA)
behind a PMOS source follower (w=40u l=0.5u, 2 uA), so that the fold node would track the sinks'
Vdsat as in OTA2: phi2's part rose from 10.82 to 19.74 uV (the boosters' loads alone 11.0 uV
each) and the hold-phase margin fell to 12.4 deg at ss_cold (row 60). Cause: the fold node's
noise is the boosters' input noise, which the sinks' gds and the node's capacitance turn into
current and which phi2 samples over its whole band; a booster at gm/Id ~ 7 has four times the
noise voltage of a weak-inversion one at the same current, its loads' noise referred to its gate
grows with it, and its long gate (10 um^2) behind a 2 uA follower puts a pole inside the booster
loop. OTA2 (8x less current, a slower loop) affords it; OTA1 does not. Not kept.

## Noise at ff_hot, fifth attempt: twice the boosters' current, and an RC at cbuf's outputs
Runs: noise at 85 C on the schematic (`--schematic`) and on the drawn int1, 2026-12-24.
- OTA1's boosters at 10 uA instead of 5 (w=32u, same density, so the same Vgs and fold node;
  loads w=8u): phi2's part at ff_hot 10.82 -> 9.66 uV, OTA1's part copied by cbuf in phi1
  4.06 -> 3.60 uV; ota1_loop's margins 94.9 (tt), 78.9 (ss_cold), 85.4 deg (ff_hot), A0 65.7,
  62.8, 56.4 dB; OTA1's power 0.416 -> 0.423 mW (ota_offset at tt).
- cbuf's output resistors (outside its loop, between the output chopper and the p1b TGs) from
  1 square of rppd (~260 ohm) to 16, 20 and 24 squares (w=0.5u, l=8u, 10u, 12u): with Cs1 they
  form an RC of 20-35 ns that narrows the band over which Cs1 samples cbuf's white noise (cbuf's
  closed loop reaches 50-100 MHz; a narrower p1b TG, the third attempt, added too little R to do
  it). ff_hot schematic, with the booster change: 12.95, 12.75, 12.54 uV (cbuf's part 7.77,
  7.56, 7.33 uV against 10.65 at 1 square). 24 squares drew int1 at 55,321 um^2 with the rows
  cut at 150 um, 50,886 at 160 um (goal 50,000), 20 squares at 48,900 um^2: kept at 20.
- With the larger R, the devices' noise parts stopped adding up to the total (the bench's 2%
  check) from about 2.2 GHz: the .noise grid now ends at 1 GHz (above it 0.03% of phi1's
  variance at ff_hot, 16-square run).
Drawn int1 (`signoff sim signoff/mash11.toml noise --corner C`): 10.82 uV at tt, 9.90 at ss_cold,
12.53 at ff_hot (row 14); at the crossings (docs/crossings.md) 9.90-12.40 uV. Cost on the pole
error: the copy of X settles only in part by p1b's end (rho), which leaves beta1 = beta0*rho:
int1_pole on the drawn int1 read -6.96e-5 (tt), +1.69e-4 (ss_cold), -2.17e-4 (ff_hot), within the
row (5e-4), and cbuf's rho budget of 1% (architecture §5) no longer holds (docs/datasheet.md).
Cost on the input path: in p1b the top plates finish settling through Cs1 in series with the
bottom path, now ~30 ns at ss_cold instead of ~10, so the top plate keeps about 0.2% of its
step at p1b's end instead of about 0.01% (hand estimates from the switches' and resistors' values); that part is linear in the step (vin less the last DAC
level, which the loop keeps first-order shaped), and int1_pole's a1_eff reads 0.4997-0.5011; a
sine on transistors, which would show the part that the switches' nonlinearity leaves, is not run
(review_v3 in signoff/pending).

## int1_pole: a1_eff 3.5% high at ss_cold came from the bench's input short
Runs: int1_pole at ss_cold on the schematic, 2026-12-24 (cbuf's output resistors at 16 squares):
a1_eff 0.5235 and beta +2.69e-4 with the input shorted by int1's short_in switches (wn = 8u, 7.8
kohm at ss_cold), 0.4998 and +3.5e-5 with those switches at 40u, and 0.4999 and +8.5e-5 with
short_in low and the input at vcm through the driver's 100 ohm and the input switches (40u).
Cause: the test-mode short is five times slower than the input path, so Cs1's top plates kept
part of the last DAC level at p1b's end: a bench error (design review V1, R26), not the
integrator's gain. Fix: int1_pole drives the input at vcm through the input path, as in
operation, with short_in low; short_in's switches stay at 8u (a 40u pair drew int1 at 50,051
um^2, over its goal), as the test mode counts at a shorted input, where the gain does not move
the density. The drawn int1 then read a1_eff 0.5011 at ss_cold (0.5175 before).

## The latch flip, counted by its signature
Runs: the CI runs of commits e8eef95 and c593289, their records read again by bench/post_mod_dc.py
(2026-12-25). y1_wrong cannot be the test for the flip above: it also counts genuine decisions
within the comparators' offset (2-3 a run at 0.3-3.8 mV). The flip has a signature of its own:
d1 changes long after clk rises. Every decision of the ten whole runs of c593289 settled within
4.4-7.8 ns, but in the model bench's tt run at +0.25 FS d1 changed 34.07 ns after clk rose, with
y1 = 1 against v1 at 152 mV. post_mod_dc.py now prints late_edges, the d1 and d2 edges more than
20 ns after clk rises (the pins' stated timing), and y1_wrong_out and y2_wrong_out, the wrong
decisions beyond 10 mV. The rows latch_late (mod_dc's sweep) and latch_late_model (the model
bench's runs at every corner) hold late_edges at 0. Not mended: the tt +0.25 FS run reads 1, and
the row is listed in signoff/pending with its count.
Remedy, timed (2026-12-25): a breakpoint grid over the first 40 ns of every phi1 (a PWL source
with a corner every 0.1, 0.25 or 0.5 ns), which bounds the step there. Rerun from the saved state
of the flipped run's segment 37 (29.24 us on), the plain segment flipped again (d1 34.07 ns after
clk rose) and each of the three grids did not (d1 at 5.0-5.1 ns in all three cycles). On a 40-cycle
copy of mod_dc at tt, +0.25 FS, three runs side by side from power-up: 7.12 s a cycle plain, 8.84
with the 0.5 ns grid (1.24 times), 10.69 with 0.25 ns (1.50 times), and 18.34 with 0.1 ns (2.6
times, run beside the plain one at 6.95). Not adopted yet: the 0.5 ns grid is the candidate, but
one cured case does not show that it rules the flip out, it adds about a quarter to CI's whole
runs (ci_time is already over its budget), and it changes every whole run's numerics, so it
wants a CI run of its own. Where the flip lands moves with the extracted int1: one edge in the
model bench's tt +0.25 FS run in the CI runs of c593289, fa32900 and 93d60dc, two in its tt -0.5
FS run in that of 9d10075, and one in mod_dc's tt +0.75 FS run in that of b9df57d (d1 34.11 ns
after clk rose, y1 against v1 at 89.7 mV), with none in the model bench's runs there; the row
that holds it is the one listed in signoff/pending.

## int1_pole on int1 alone: every phase 0.2-0.3 ns early at the pins
Runs: bench/int1_pole_alone.sp's first two segments (run A only) at tt, ss_cold and ff_hot,
2026-12-25, with the sources placed at the table's times and no lead. Every edge at int1's pins
came 0.20-0.29 ns (tt), 0.11-0.24 ns (ss_cold) and 0.25-0.31 ns (ff_hot) before clkgen's. Cause:
the table counts from clk's vdd/2 crossing, 0.5 ns after tck0, where the sources started, and the
drivers then added 0.21-0.30 ns. Widths and gaps were already right to 0.09 ns. Fix: the sources
count from tck50 = tck0 + 0.5 ns less one driver lead a corner (the mean over the lines, rising
and falling within 2 ps), and the script refuses a run whose edges are more than 0.1 ns off the
table. The signoff run that followed read 0.058 ns (tt), 0.086 ns (ss_cold) and 0.040 ns (ff_hot) at most.

## cbuf's nulling resistors shortened by a slip
Found by reading the change against commit 105d7ae (2026-12-25): the edit that tried cbuf's output
resistors at 12 um and back (a `sed` of `l=12u` to `l=8u` over the whole file) also turned the
Miller nulling resistors xrzp and xrzn from 24 to 16 squares (~6.3 to ~4.2 kohm). Every figure
since was taken at 16 squares, the noise runs, int1's drawing and the CI runs of commits c593289
and fa32900 among them, and every row held: cbuf_loop in the CI run of fa32900 read pm 99.0, 95.5 and 88.6 deg and CM pm
85.1, 96.1 and 74.9 deg at tt, ss_cold and ff_hot (rows 60 and 55). Not changed back: the design as
measured stands and its comment now says 16 squares. Kept at 16 squares by choice (2026-12-25):
the CI run of commit 93d60dc, the third at 16 squares, read the same margins (pm 88.6 deg and CM
pm 74.9 deg at ff_hot, the worst corner), and a larger Rz leaves less CM margin at ff_hot (5.7
kohm read 52 deg in the cbuf design runs, spice/cbuf.spice); 24 squares were not run again. Fix
for the slip itself: edit a device by its name, not by a value that two devices share.

## OTA1 lost its gain over the lower part of v1's range at the slow corners
Found at ss_cold by a whole-modulator run with y1 in stage 1's own DC patterns: the pole error
1.6e-3 at -0.5 FS, against the row's 5e-4. Shown by the bench int1_pole_dc (int1 alone, extracted,
y1 in the +0.25 and -0.5 FS patterns with that input applied, so that v1 covers the range that
stage 1 uses there), `signoff sim signoff/int1.toml int1_pole_dc` on the drawing of commit
f2868c0: beta 9.37e-4 (-0.5 FS) and 1.24e-3 (+0.25 FS) at ss_cold, 7.2e-5 and 8.1e-5 at tt.
int1_pole had missed it because its alternating y1 keeps v1 within ±0.25 V differential.

Cause, from DC sweeps of ota1_amp with an ideal CMFB (design runs of 2026-12-25, not kept as a
bench): each booster held its fold node at its own Vgs, 0.33 V at ss_cold, and the output's low
side lost the NMOS cascode's headroom below about 0.37 V. The gain at ss_cold was 1,459 at zero,
876 at ±0.25 V and 49 at ±0.375 V differential. The output CM sat 14-27 mV below vcm as well,
where the Castello CMFB put it (cmc - vbref), which moved the low side closer still.

Attempts, each measured:
1. A switched-capacitor level shift between each fold node and its booster's gate (ota1_shift),
   the fold nodes at vrefn less a Vgs difference (0.18-0.21 V), a quarter-scale replica of a
   branch as the CMFB's reference with its cascode on the boosters' outputs, PMOS cascodes at
   80u and their bias diode at 2u. On the schematic int1_pole_dc read 2.5e-5 to 1.3e-4 at tt,
   ss_cold, ff_hot and both slow crossings. Drawn, the fold nodes sat 70-100 mV low and the CM
   loop swung at fs/2 at ff_hot, and int1_pole read -6.9e-4 at ss_cold: the level shift's
   switched plates moved 0.1 V each phase and pumped charge into the booster gates through the
   drawing's couplings (bgp took 64 fF from fn beside it), and the replica carried the boosters'
   swings into the CMFB's reference. Removing the couplings of the shift's nets in a copy of the
   extraction brought the fold nodes back (0.18 V) and stopped the swing.
2. The level shift's references moved to the levels its plates see in the other phase (q at the
   boosters' density, fref = vrefn less a Vgs difference), so the plates hardly move; the booster
   gates drawn with no signal net beside them (layout/int1.py, QUIET); the replica dropped and the
   sinks' fixed half made 14u. Drawn: int1_pole 2.3e-5, 1.05e-4, -1.88e-4 at tt, ss_cold, ff_hot,
   int1_pole_dc within 1.9e-4 at the corners and ss, 1.32 V, -40 C, but -1.75e-3 at ss, 1.08 V,
   85 C, and the output CM from -14 mV (ss_cold) to +12 mV (ss, 1.08 V, 85 C).
3. The ss, 1.08 V, 85 C case traced in copies of the extraction with groups of coupling
   capacitors removed (int1_pole_dc at -0.5 FS, design runs of 2026-12-25): without OTA1's
   couplings -2.08e-3, without cbuf's +9.8e-5, and of cbuf's, the chopper logic's own ones alone
   (+9.6e-5). The chopper's enables switched 2-4 ns after p2 rose, never overlapping (0.75-1 ns
   apart), but inside the bottom plates' charge step at phi2's start, and the couplings moved
   that moment. Fix: cbuf's chopper toggles on p2's falling edge, where x has settled (spice/cbuf.spice);
   on the same extraction with the chopper's clock swapped: +2.4e-4 at ss, 1.08 V, 85 C, +1.07e-4 at tt,
   +5.4e-5 at ss_cold, +8.7e-5 at ff_hot.
4. The output CM, -14 to +12 mV with temperature, back on a replica (quarter scale, each device with
   its original's fingers) whose fold node is held at fref by a cascode on fref's own bias, so vrep
   is static: within 3 mV of vcm over the corners and crossings in a DC sweep of the amplifier.

`signoff run signoff/int1.toml` on the final drawing (49,450 um^2, goal 50,000) ends SIGNOFF PASS,
with the same figures in the CI run of commit 9d10075:
int1_pole 1.13e-4, 1.55e-4, 8.4e-5 at tt, ss_cold, ff_hot; int1_pole_dc at most 1.06e-4 (tt),
8.0e-5 (ss_cold), 8.9e-5 (ff_hot), 9.3e-5 (ss, 1.32 V, -40 C) and 3.24e-4 (ss, 1.08 V, 85 C); the
output CM 0.541-0.551 V. The drawing first came out at 72,302 um^2 (the new capacitors in one row
wider than the unit array, two more PMOS rows); the capacitors of the CMFB and the level shift
drawn 27-30 um tall (TopMetal1 needs 2.4 um of width: 2.16 um failed TM1.a), every PMOS mirror's
fingers kept within the rows' heights, and cbuf's output resistors moved to the half-empty NMOS row
before the chopper's brought it back.

The redrawn int1 costs the whole runs about 35% more CPU a cycle (docs/runs.md): CI took 109.7
minutes against 80.0, inside its 120-minute limit and over the 100-minute aim (ci_time in
signoff/pending).

## int1's strips 0.21 um apart on Metal5 (M5.e, M5.f)
Found by a KLayout check run outside this repository on commit b3aa4ae: 11 places each of M5.e
and M5.f, at (17.965, 61.74) and every 14.27 um to the right. The twelve strips' Metal5 plates
(14.06 um wide, 108 um long) stood 0.21 um apart (Mn.b), where M5.f asks 0.6 um beside a line over
10 um wide along a run over 10 um (M5.e 0.24 um over 0.39 um and 1 um). signoff's drc check read
0: the kit's deck measures these rules as a separation of the metal from its own wide part with
shielding on, and the wide part's edge, on the metal's own edge, screens the line across the gap
(docs/design.md, layout/wide_space.py). Fix: the strips stand 1.8 um apart, as the dummies beside
them already did, so the plates are 0.6 um apart. That alone made the block 187.2 x 269.5 um =
50,436 um^2, over the 50,000 goal; the Metal2 buses that gather the plates moved under the foot
and head dummies' Metal5, which gives 187.2 x 265.4 um = 49,679 um^2. layout/wide_space.py, run
by `make layout`, measures M1.e/f and Mn.e/f with shielding off: 11 of each on the old drawing,
none on the new one; the kit's deck, full (run_drc.py, no density), reads 0 on the new one too.
Extracted, neighbouring strips' Metal5 plates couple about 16 fF instead of 31 (v1p-v1n 31.1 fF
against 62.4). Design runs (signoff sim, 2026-12-26): int1_pole at tt 1.13e-4; int1_pole_dc at
tt 1.03e-4 and 1.06e-4, at ss_cold 7.9e-5 and 5.9e-5, at ss, 1.32 V, -40 C 9.4e-5 and 9.3e-5, at
ss, 1.08 V, 85 C 3.25e-4 and 2.46e-4; v1's CM within 8.3 mV. The larger of each pair is within
2e-6 of the CI run of 9d10075's (1.06e-4, 8.0e-5, 9.3e-5, 3.24e-4), and int1_pole's too (1.13e-4).
The CI run of commit b9df57d read the same int1_pole_dc figures, and int1_pole 1.13e-4, 1.69e-4 and
8.2e-5 at tt, ss_cold and ff_hot (1.13e-4, 1.55e-4 and 8.4e-5 in that of 9d10075); int1.toml ends
SIGNOFF PASS there.
