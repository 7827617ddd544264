# Long runs in CI, with their measured seconds (design review R14, R21)

Every run that CI's `signoff run` makes that lasts minutes, from the CI run of commit f36edaf
(`bash .ci/run` on a clean clone with an empty HOME, 8 cores, 2026-12-24): "Total analysis
time" as ngspice reported it in each run's log (one core a run; the pole bench reports its first
run of two). signoff runs several benches at once and the model bench runs its two mod_dc runs
side by side, so up to eleven ngspice runs shared the eight cores and each ran slower than alone:
a whole-modulator cycle took 4.4 s alone at tt (design run, chgtol 1e-13) and 8.9-10.5 s in this run. In
this run's first 37 minutes (its set-up, short benches and the first 17 minutes of the long
runs) the machine also carried one other whole-modulator run and the end of another CI run.

| bench | runs in CI | length of a run | seconds a run in the CI run | core-minutes |
|---|---|---|---|---|
| mod_dc (kit's models) | 10: xin 0.25 and -0.5 at three corners, -0.75, -0.25, 0.5, 0.75 at tt | bounded by minutes = 1 (signoff: "had not finished after 1 minutes (patience = 3 triples every time-out)"); none gives a count | the bound | 10-30 |
| mod_dc_gateoff (stand-in) | 4: xin -0.75, -0.25, 0.5, 0.75 at tt | 272 cycles: 200 ns power-up, 8 of reset, 256 counted | 2372-2563 (8.9-9.6 s a cycle) | 164 |
| model_gateoff: its mod_dc runs | 6: xin 0.25 and -0.5 at three corners, two side by side | 272 cycles | 2379-2780 (9.0-10.5 s a cycle) | 257 |
| model_gateoff: pole, noise, both offsets | 3 corners | the pole deck's two runs of 16 cycles; .noise; cbuf_offset and comp_offset nominal | pole 145-178 (first run of two) | ~15 |
| int1_pole (kit's models) | 13: three corners, ten mismatch samples at tt | two runs of 5.9 us | 141-183 for the first run (samples 3 and 9 stopped) | ~66 (twice 1976 s) |
| int1_pole_gateoff (stand-in) | 13, as int1_pole | as int1_pole | 138-266 for the first run | ~80 (twice 2407 s) |
| planted fault cbuf_outputs_crossed | pole_error_gateoff again on the patched copy, three corners | as int1_pole | the fault check took 284 s of wall time | ~15 |
| comp_offset | 30 mismatch samples at tt | two runs: the ramps (60 decisions at a 0.1 ns maximum step) and the decision time | ~45 (a design run, 2026-12-24) | ~25 |
| int1.toml | DRC, LVS, extraction, pole_error on the extracted int1 at three corners | as int1_pole | its spec check 290 s of wall time | ~15 |
| the rest (loops, OTA offsets over 30 samples, noise, clkgen, bias, gate_leak, cbuf_offset, int1_settle, logic_tb, flow) | short | | | ~40 |

Totals: `time bash .ci/run` read 78.6 minutes of wall time and 531 core-minutes of user
time; signoff's spec check of mash11.toml 4102 s, its fault check 284 s. An earlier CI run of the
same commit, with the machine to itself through its spec check, read 66.2 minutes and 456
core-minutes (spec check 3384 s); its fault check failed, as one of its fault runs was ended from
outside the run (SIGTERM), so it is not the run that this page and the README cite.

That is over the 240 core-minutes that fit CI's 120 minutes on a 2-core machine (architecture
§8, design review R21): listed as ci_time in signoff/pending. What was done (docs/failures.md,
"CI time"): int1_pole fits 16 cycles (5.9 us a run, from 9.1); chgtol 1e-13; the kit's runs that
are known to stop bounded to 1 minute; the model bench's +0.25 and -0.5 runs feed the stand-in's
density, power and stage-2 rows, so mod_dc_gateoff runs only the typical sweep. The model-moving
planted fault, whose three model_gateoff reruns would add about 35 minutes of wall time, is not in
CI (signoff/pending, fault_model_circuit).
