# Design review table

One row per finding of the plan's design review (R1-R14), of its second review (cases S1, S2) and
of the review of the first cut's runs (R15-R22), of the review of the drawn int1 and the checkpoint plan (R23-R37) and of one reviewer's reading of the closed design (V1-V8),
naming the test or run that shows it handled, or saying plainly what is not built yet. "Run"
names a bench of signoff/mash11.toml; the figures stand in the README's table of results, named
by the run that made them.

| finding | what covers it | status |
|---|---|---|
| R1 int1_pole at the wrong common mode | bench/int1_pole.sp: references 0.80/0.30/0.55 V, input shorted to vcm, one y1 pattern in two runs that leave reset one cycle apart (one DAC step between them), v1 loaded by int2 and a comparator; bench/post_pole.py prints x_cm_v and refuses (exit 1, no beta) when x is not vrefn ± 20 mV; own row `xcm` (max 20 mV) | handled: x within 0.9-13.2 mV of vrefn on the kit's models at every corner (the README's table) |
| R2 phi1 sub-phases and cbuf settling through the input path | clkgen times p1a from ib into a MIM cap; bench/clkgen_phases.sp prints the phase widths and gaps at every corner, own rows `clk_p1b` (≥ 50 ns), `clk_gap` (≥ 1 ns); the input switch sized for tau ≤ 8 ns at ss_cold (wn = 40u: 1.45 kohm at 0.55 V, bench/tgtest.sp); bench/cbuf_loop.sp prints rho_50ns into the series load (2.2% at ss_cold in its design run with the mended cbuf, 1.19% before: over the 1% aim, no row holds it) | phases: see the table of results; cbuf's ss_cold settling open |
| R3 phase margins in the easier network only | bench/ota1_loop.sp, ota2_loop.sp, cbuf_loop.sp run every network the amplifier sees (phi1 hold and phi2 integrate; p1b loaded and idle) and print the lower margin, differential and common mode | handled |
| R4 signed beta held only to a maximum | post_pole prints beta = abs(beta) (the row's figure) and beta_signed (the CI run's mismatch sample 6 read -3.2e-6); tests/test_measure.py: pole_error with both signs and both start signs, worst() in both orders; model/mash11_model.sv takes beta signed, and tests/test_model.py shows +2e-3 and -2e-3 lowering the noiseless SNDR by about the same amount | handled; the `model` bench that passes the signed worst case from the corner's runs is not built yet |
| R5 OTA offset from a unity-gain .op | bench/ota_offset.sp: slow differential ramp at 0.30 V input CM, CMFB clocked, signed vos1_mv, vos2_mv | handled |
| R6 model noise from $dist_normal rounds to zero | model/mash11_model.sv draws n = $dist_normal(seed, 0, 1000000) and uses sigma*n/1e6; tests/test_model.py injects 100 uV at zero input and reads it back within 10% (mean power of 4 seeds: 98 uV) | handled |
| R7 OTA1 slew and settling | OTA1 tail 160 uA with folding branches equal; bench/int1_settle.sp: full-scale step after the p2d kick, real switches and phases, t_settle_ns | design runs from power-up: 54.0 ns (tt), 60.1 ns (ss_cold), 50.4 ns (ff_hot); row met at every corner |
| R8 power understated | mod_dc prints power_mw from supply, ibias and references (row power at tt) | see the table of results |
| R9 SNDR budget terms | bench/noise.py counts OTA1's phi1 noise copied by cbuf, cbuf's noise (chopped: its 1/f moved to fs/2) and the switches' kT/C, device by device (on the extracted int1 too: devices belong to cbuf or OTA1 by their nets); it found cbuf's 1/f noise, which the budget had left out (docs/failures.md), and cbuf is now chopped; the model bench puts that noise at 85 C with the measured beta, a1_eff, stage-2 fit and offsets into the model's SNDR (row sndr) | noise open at ff_hot, and with it sndr at ff_hot (signoff/pending) |
| R10 production-test window from cbuf's offset | bench/cbuf_offset.sp prints cbuf's signed offset in each chopper state and as it reaches the input (their mean), over 30 mismatch samples (own row `cbuf_offset`, sigma ≤ 1 mV); rtl/mash_test.sv's windows come from tb/spread.py: 200 seeded model dies at tt and 200 at ff_hot with that offset, (1 - g) of OTA1's and the noise, and the window's reasoning stands beside its parameters | handled; logic_tb (rows logic_bench, logic_reset) |
| R11 stretch gap at bin 64 | model/spectrum.py takes 68608 points (67 cycles of 5 kHz), a 4-term Blackman-Harris window; model/run_model.py averages the noiseless gap over 4 seeded start states. Running it found the gap itself spread about 1 dB from one set of 4 start states to the next (tones of the undithered loop), the size of the stretch row | the `model` bench that prints sqnr_gap at each corner is not built yet |
| R12 reset ties input CM to output CM | spice/int1.spice, spice/int2.spice: rst shorts v1p-v1n and xa-xb (v2, x2 likewise) only; mod_dc starts every run from rst and counts from the first cycle after it | handled |
| R13 dead compensation invisible to the production test | rtl/mash_test.sv says so beside its windows, and the datasheet's production-test section; the pole-error rows (int1_pole at every corner and over mismatch, on the extracted int1) show the compensation's health; the planted fault tests/faults/cbuf_outputs_crossed.patch is aimed at pole_error, its drawing remade from the patched schematic | handled |
| R14 CI time rests on unmeasured speed | mod_dc's post script prints sec_per_cycle; docs/runs.md records every long run of CI with its seconds | measured: the CI run's seconds a cycle and total in docs/runs.md and the datasheet |
| S1 no row checks stage 2 | bench/post_mod_dc.py fits v2[n+1] = p*v2 + gb*v1 - g1*VREF*y1 - g2*VREF*y2 + c over the 256 counted cycles at every corner; own rows `s2_pole` (abs(1 - p) ≤ 0.005) and `s2_gain` (largest relative error of gb, g1, g2 ≤ 2%); the fit refuses a stuck comparator; tests/test_measure.py reads back a 2% pole error and a reversed y1 DAC | fit and rows built; not measured where mod_dc stopped (signoff/pending); passing the fitted values to the model waits for the model |
| S2 pole error measured with bench phases | int1_pole drives int1 from the transistor clkgen and bias; only clk, ibias and the y1 pattern come from the bench, at every corner and in the mismatch run | bench built; it now starts from power-up, so ss_cold has its operating point; see R15 for the runs that stop |
| R15 the kit's gate-current model stops long transients | no option or recipe cured it (the notes and docs/failures.md); bench/segmented.py runs every whole-circuit deck in four-cycle segments from checkpoints and retries a stopped segment at a shorter maximum step (R29); bench/gateoff.py stays for diagnosis (`make mod-gateoff`) and bench/gate_leak.sp (own row `gate_leak_x1`) bounds the leakage into OTA1's x | handled: every whole run of the CI run in the README went through (docs/runs.md) |
| R16 the operating point leaves both DAC gates half on | bench/board.inc ramps vdd, the references and ibias from 0 over 200 ns (tpwr); mod_dc, int1_pole and int1_settle start from power-up with rst high and their inputs ramped with vdd, the clock from 250 ns; the references sit behind 1 ohm (the 100 nF charged too slowly from 0, docs/failures.md) | handled for those benches; int1_settle and int1_pole run at ss_cold now |
| R17 tolerances move figures | docs/failures.md, "Tolerances and speed" and "CI time": reltol 1e-3 changed decisions and trtol 25 moved v2's samples 1.3 mV, so trap, reltol 1e-4, trtol 7 kept; chgtol 1e-13 chosen after its ten-times-tighter runs (chgtol 1e-14): mod_dc_gateoff at tt, +0.25 FS, ones1 160 both, stage-2 pole error 0.087% against 0.095%; int1_pole_gateoff at tt beta -1.81e-5 against -1.55e-5; chgtol 1e-12 refused (stage-2 gain error 8.2%, beta -6.0e-5); int1_pole fitted over 16 cycles against 32 on the same runs (tt -1.554e-5 and -1.559e-5, ss_cold 1.52e-4 and 1.26e-4, ff_hot -2.000e-4 and -1.999e-4); reltol 1e-5 (ten times tighter) on the pole bench and mod_dc at tt moved no row's figure beyond its resolution; the time step moved comp_offset's decisions (the latch's unstable pole: blocks of wrong decisions at a 0.5 and 0.2 ns maximum step, the same pattern at 0.1 and 0.05 ns), so that deck runs at 0.1 ns and its earlier figures were not measurements (docs/failures.md); in mod_dc ngspice steps 20-40 ps through the decisions, and post_mod_dc prints y1_wrong, y2_wrong; one held decision in 266 of a tt run flipped within a 0.62 ns step (docs/failures.md), not mended | open: the step that rules out that flip is not found |
| R18 the model's noise at the corner's temperature | bench/model_bench.py runs bench/noise.py at the corner's process and supply with the header's .temp set to 85 C and prints noise_temp_c with vn_uv; tests/test_model_bench.py: the 85 C rewrite, and a header with no .temp line, two, or temp= in an option line refused | handled: the CI run's model_gateoff prints noise_temp_c = 85 at every corner (README) |
| R19 planted faults aimed where they can't be caught | cbuf_outputs_crossed aimed at pole_error (its drawing remade from the patched schematic, build = make layout, since int1 is simulated as drawn); window_off_by_one caught by logic_tb's directed stream at that bound; the layout fault int1_cs1_strip_on_ci1 caught by int1.toml's LVS; the model-moving circuit fault int2_cb_unit_on_vcm caught by the short model bench's SNDR row (R24, R31) | handled: the four faults caught in the CI run of commit 93d60dc |
| R20 the model bench with no path if transistor runs need the stand-in | the model bench's pole and mod_dc runs go through bench/segmented.py on the kit's models, so no stand-in is needed | handled: the model bench's rows at every corner in the README's table |
| R21 CI's time with stand-ins and faults | docs/runs.md: every long run in CI with its measured seconds; no stand-in runs in CI; int1_pole fits 16 cycles (5.9 us a run); chgtol 1e-13; the cbuf fault reruns the pole bench only | the budget of 240 core-minutes is not met: the CI run's total in docs/runs.md, listed as ci_time in signoff/pending |
| R22 the work does not fit its written order | int1.limits.toml copied from the lock; the model, the logic, its bench and the flow were built beside the corners work; the drawing started once the corners' sizes held, and its extraction sent two circuit changes back (cbuf's chopper buffers, docs/failures.md) | handled |
| R23 noise budget broke in cbuf and OTA1's phi2 | bench/noise.py by device at 85 C: OTA1's boosters and their loads gave 7 of phi2's 10.8 uV at ff_hot and cbuf's sampled white noise 10.5 uV; OTA1's boosters at twice the current (same density) and cbuf's output resistors at 20 squares, which with Cs1 narrow the band of cbuf's noise that Cs1 samples (docs/failures.md, fourth and fifth noise attempts; the level-shifted booster was tried and not kept) | handled: noise on the drawn int1 in the CI run of commit c593289: 10.82 uV at tt, 9.90 at ss_cold, 12.53 at ff_hot (row 14); the crossings 9.90-12.40 uV (docs/crossings.md) |
| R24 the model-moving fault is not in CI | the short bench model_short (bench/model_bench.py --short): int1_pole on int1 alone (bench/int1_pole_alone.sp through bench/alone.py) and int2_fit (int2 alone, its phases, v1, y1 and y2 from sources, stage 2's update fitted over 20 cycles: bench/int2_fit.sp, bench/post_int2_fit.py) feed the model with the noise and the offsets; row sndr_short (at least 80 dB); tests/test_int2_fit.py (the committed stimulus is its generator's; the post script reads unequal known gains back in both orders; a missing record and one without y2 refused), tests/test_model_bench.py (the short bench takes stage 2 from int2_fit and int1 from the pole bench; a missing figure of either fails) | handled: in the CI run of commit 93d60dc model_short read 82.98 dB at tt, 84.21 at ss_cold, 81.92 at ff_hot (row sndr_short met), about 4 CPU minutes a corner (docs/runs.md) |
| R25 the drawn block's own row cannot pass | int1.toml's int1_pole runs bench/int1_pole_alone.sp through bench/alone.py: int1 alone, extracted, its phases and y1 from sources through drivers at clkgen's measured edges at each corner (checked at the pins to 0.1 ns), ibias from sources, v1 loaded by int2's sampling network and a comparator's input stage written in the deck, the same two-run method in segments (docs/design.md) | handled: signoff/int1.toml ends SIGNOFF PASS in the CI runs of commits fa32900 and 93d60dc (beta -7.36e-5 at tt, +1.72e-4 at ss_cold, -2.54e-4 at ff_hot) |
| R26 a1_eff 3.5% high at ss_cold | int1_pole at ss_cold on the schematic with the input short at 8u, at 40u, and with the input through the input path (docs/failures.md, "a1_eff 3.5% high at ss_cold came from the bench's input short"): 0.5235, 0.4998, 0.4999; int1_pole now drives the input through the input path | handled: a1_eff in the CI run of commit c593289: 0.5005 at tt, 0.5011 at ss_cold, 0.4997 at ff_hot; the model's stretch gap at each corner in docs/datasheet.md |
| R27 a held decision flips inside one long step | post_mod_dc prints late_edges, the d1 and d2 edges more than 20 ns after clk rises, in every whole run; rows latch_late (mod_dc's sweep) and latch_late_model (the model bench's runs at every corner) hold it at 0 (docs/failures.md, "The latch flip, counted by its signature") | open: 1 in mod_dc's tt +0.75 FS run in the CI run of b9df57d, 0 in every other whole run there (signoff/pending, mash11:spec:latch_late); before, 2 in the model bench's tt -0.5 FS run (9d10075) and 1 in its tt +0.25 FS run (c593289, fa32900, 93d60dc); a 0.5 ns step bound over phi1's first 40 ns timed at 1.24 times a cycle and cured the recorded flip from its saved state, not adopted yet (docs/failures.md) |
| R28 CI time set by device evaluations and duplicated runs | the stand-in's duplicate runs left CI; the kit's pole runs at three corners and the fault run on the kit's pole row | ci_time still open (docs/runs.md) |
| R29 stopped kit runs can be carried through from checkpoints | bench/segmented.py (tests/test_segmented.py: a latch and an RC of the kit's devices segmented against continuous; a stopped try retried; all steps stopped, one join back; every try stopped fails the run; a garbled or missing state fails); mod_dc, int1_pole and the model bench run through it; the lock's density, power and stage-2 figures come from the model bench | handled: every whole run of the CI run went through (docs/runs.md) |
| R30 the noise aim leaves too little SNDR with the kit's beta | the noise design of R23 (ff_hot 12.53 uV on the drawn int1, design run 2026-12-24) and beta at ff_hot from -3.82e-4 to about -2.2e-4 (cbuf's output RC adds beta0·rho, docs/datasheet.md) | handled: the model bench's SNDR in the CI run of commit c593289: 82.79 dB at tt, 83.74 at ss_cold, 82.14 at ff_hot with the kit's beta (-2.17e-4 there; row 80, aim 81.5) |
| R31 the model-moving fault makes its bench refuse instead of moving the model | tests/faults/int2_cb_unit_on_vcm.patch: one of stage 2's four Cb units with its top plate on vcm; [[fault]] int2_cb_unit_on_vcm fails spec:sndr_short; int2_fit reads gb 0.749 in place of 0.999 and the model runs on it; the written patch int1_dac_switch_on_vcm, which made post_pole refuse, is removed | handled: in the CI run of commit 93d60dc the fault failed sndr_short at all three corners, the faulted SNDR printed: 67.47 dB at tt, 76.32 at ss_cold, 66.07 at ff_hot (faults 3 of 3 in mash11.toml, the layout fault in int1.toml) |
| R32 the latch-flip check cannot pass and its cheap remedy misses the flip | the flip counted by its signature (late_edges, above), y_wrong judged beyond a 10 mV band (y1_wrong_out, y2_wrong_out); tests/test_measure.py (edge_delays: a known answer from clk's rising edge, not its falling one; an edge before the clock and a garbled record refused) and tests/test_model_bench.py (the late edges of the two runs add) | handled for the count; the remedy timed on a 40-cycle copy (docs/failures.md), not adopted yet |
| R33 the stage-2 rows keep six duplicate whole runs | s2_pole and s2_gain take model.s2_pole_err and model.s2_gain_err; mod_dc runs main_tt's four points | handled |
| R34 one segment that fails every try turns CI red | four-cycle segments, four maximum steps, one join back; segments, retries, tries_max and step_backs printed by every whole-run bench | handled: the CI run's counts in docs/runs.md |
| R35 end counts do not validate the joins; instance order fixes the mismatch draw | bench/check_joins.py judges each join from one saved state (docs/runs.md: pole bench within 0.01 mV; whole modulator 0.0005-0.08 mV, below a trtol change's own spread at every join); the end figures of a segmented ff_hot -0.5 FS run against a continuous one (docs/runs.md); segment decks change only source lines and add .ic lines (bench/segmented.py), and the mismatch sample whose unsegmented run stopped read its beta through segments | handled |
| R36 a retried stop still voids the bench's figures | ngspice's output only in each try's log; the retries printed as figures and reasons in other words; tests/test_segmented.py passes a run's printed output, with a retried stop and a step back, through signoff's refusal patterns | handled |
| R37 time figures read one segment | bench/segmented.py sums the CPU time of every try (os.wait4) and prints cpu_s and sec_per_cycle; post_mod_dc no longer reads a log's analysis time | handled: docs/runs.md takes its core-minutes from them |
| C1 int1_pole kept v1 within ±0.25 V, hiding OTA1's lost gain below 0.33 V at ss_cold | int1_pole_dc at +0.25 and -0.5 FS, three corners, two slow crossings; row v1_cm; OTA1's boosters level-shifted, replica CMFB reference | handled: signoff/int1.toml SIGNOFF PASS in the CI run of commit 9d10075 |

## The closed design read by one reviewer (V1-V8)

One reviewer read the netlists, the datasheet, the failures met and the v1/v2 plot at ss_cold of
the CI run of commit f36edaf, and ran single-device operating points only (no transient). Each
finding stands here with the run or test that would answer it. Apart from V7, none has been run yet,
and each open one stands in signoff/pending.

| finding | what would answer it | status |
|---|---|---|
| V1 the short_in switches (wn = 8u) read 7.8 kohm at ss_cold, twice their comment's figure, so int1_pole's top plates still carry 1.5-1.7% of the DAC step when p1d opens, about half of the 3.5% a1_eff error at ss_cold (R26) | int1_pole at ss_cold with the short switches at 40u and with short_in low, the input through the input path: a1_eff 0.4998 and 0.4999 against 0.5235 (schematic, 2026-12-24); int1_pole drives the input through the input path; the switches' comment now gives 7.8 kohm | handled (R26) |
| V2 cbuf's input chopper gives back charge of the wrong sign at each swap (its pair A gates hold about 150 fF), about 2-7e-5 of beta by hand | int1_pole with cbuf's chopper held still, at the three corners | open |
| V3 OTA1's gain falls over the upper half of the swing at ss_cold (41.5 dB at ±0.4 V), and no bench reaches that swing | mod_dc at ss_cold at xin = ±0.9; a sine input on transistors | open |
| V4 no range is stated for ibias, the clock's duty cycle or the input's source impedance, and the phases and settling depend on them | clkgen_phases and int1_settle at 8 and 12 uA and at 45/55% duty; the input path behind 1 kohm | open in part: the README's pin table states 100 ohm and 10 uA (int1_settle at 8-10 uA, ss, 1.08 V, 85 C) |
| V5 a stopped clock lets x's common mode drift with the gate leakage (up to about 0.4 mV/us at 85 C by hand), and no restart rule is stated | int1 with clk held for 100 us, then restarted with and without rst | open |
| V6 cbuf's settling (rho 2.2% at ss_cold against 1%) and its power (0.277 mW against 0.15 mW) miss their budgets with no row or pending line | both budgets amended in docs/datasheet.md with the beta arithmetic: rho ≤ 0.3 at 50 ns (now 0.149, 0.287, 0.093 at tt, ss_cold, ff_hot: cbuf's output RC, R23), power 0.28 mW within the 1.0 mW row; the pole error judged by int1_pole at every corner | handled |
| V7 the model took the stand-in's beta | answered: the model bench takes int1_pole's beta on the kit's models (R20, R29); at ff_hot that moved its SNDR below 80 dB in the CI run of commit e8eef95; after the noise design (R23, R30) the CI run of commit c593289 reads 82.14 dB there | handled |
| V8 overload and its recovery are neither tested nor stated | mod_dc with xin stepping from 1.5 to 0.5 at tt and ss_cold, counting the cycles to recover | open |
