# Long runs in CI, with their measured seconds (design review R14, R21, R37)

## How a whole run is made

On the kit's models as loaded, ngspice stops a whole-circuit transient with "timestep too small"
at about one clock edge in fifty. Every whole run therefore goes through bench/segmented.py: the
deck runs in segments of four clock periods, each a fresh ngspice started from the state at the
end of the last (every node voltage as .ic, without uic, so the operating point solves the kit
devices' internal nodes with the nodes held), joined 85 ns into phi1. A segment that stops is run
again from the same state at a maximum step of 4, 3.7, 3.3 and 2.9 ns in turn, and when all four
stop, the segment before is run again at each step with the stopped one after it. The bench
prints its segments, retries (tries that stopped), tries_max (the most tries one segment took),
step_backs, cpu_s (the CPU time of every try, the stopped ones too) and sec_per_cycle (cpu_s over
the cycles simulated). ngspice's own output goes only to each try's log in the run folder.

## The joins, judged on their own

`python3 bench/check_joins.py FOLDER RECORD --joins ... --vdd V --spread trtol=6.5` takes the
state that started the segment before a join, runs one ngspice over that segment and the next,
and compares it with the joined run at the three clk falling edges after the join. With
`--spread` it also runs the same double segment at trtol 6.5, which shows the simulator's own
spread from that state. Design runs of 2026-12-24:

| run | join | bits | largest difference over 3 cycles | the same double run at trtol 6.5 |
|---|---|---|---|---|
| int1_pole at tt, run a | 2, 3, 4, 5 | equal | v1 0.0033, 0.0027, 0.0029, 0.0093 mV | not run |
| mod_dc at ff_hot, xin = -0.5 | 11 (8.93 us) | equal | v1 0.081, v2 0.013 mV | v1 0.097, v2 0.30 mV |
| | 20 (15.96 us) | equal | v1 0.013, v2 0.023 mV | stopped (no figure) |
| | 30 (23.77 us) | equal | v1 0.0005, v2 0.0009 mV | v1 0.29, v2 1.14 mV |
| | 50 (39.40 us) | equal | v1 0.010, v2 0.081 mV | v1 0.20, v2 0.87 mV |
| | 60 (47.21 us) | equal | v1 0.012, v2 0.023 mV | v1 0.058, v2 0.035 mV |

In the pole bench every join stays within 0.01 mV for three cycles. In the whole modulator one
join of five does, and the others move v1 or v2 by 0.01-0.08 mV within three cycles, in every case
less than a trtol change alone moves the same double run (and one of those stopped), so what a
join adds is smaller than the simulator's own spread.

## A segmented whole run against a continuous one

mod_dc at ff_hot, xin = -0.5, on the kit's models, design runs of 2026-12-24. The continuous run
is the same deck in one ngspice; it ran through, as the same case did in the plan's review.

| run | ones1 (ideal 64) | ones2 | stage-2 pole error | stage-2 gain error | fit residual | power | CPU |
|---|---|---|---|---|---|---|---|
| continuous | 64 | 133 | 0.075% | 0.146% | 0.117 mV | 0.97719 mW | |
| segmented, 67 segments, 2 retries | 64 | 133 | 0.074% | 0.148% | 0.118 mV | 0.97715 mW | 2296 s, 8.6 s a cycle with up to 13 runs on 8 cores |

The counts are equal, the power within 0.004% and the stage-2 fit within 0.002% of its rows'
0.5% and 2%. At tt, a trtol change alone (6.5 or 8 against 7) moved a 17-cycle continuous run's v1
and v2 by up to 0.25 and 0.76 mV (copies of mod_dc cut to 3.3 us, 2026-12-24).

## The short model bench and the model-moving fault

The bench model_short (bench/model_bench.py --short, docs/design.md) runs int1_pole on int1 alone
(2 x 30 cycles, 16 segments) and int2_fit (int2 alone, 30 cycles, 8 segments) in segments, the
noise, the two offset decks and the model, two at a time. Design runs of 2026-12-25 (`signoff sim
signoff/mash11.toml model_short --corner C --samples 0`, one at a time at tt, ss_cold and ff_hot
side by side; the faulted ones inside `signoff run signoff/mash11.toml --only faults`, stopped
once they had ended):

| corner | sndr_db | s2_gb | beta_signed | faulted sndr_db | faulted s2_gb | segmented CPU, s (clean, faulted) |
|---|---|---|---|---|---|---|
| tt | 82.98 | 0.99879 | -7.36e-5 | 67.47 | 0.74916 | 185, 194 |
| ss_cold | 84.21 | 0.99690 | +1.72e-4 | 76.32 | 0.74851 | 195, 211 |
| ff_hot | 81.92 | 0.99868 | -2.54e-4 | 66.07 | 0.74912 | 194, 191 |

At tt the whole bench took 162 s of wall time and 249 s of user time; int2_fit alone is 34 s of
CPU (1.1 s a cycle, against 3 s for int1 alone and 7.5-8.3 s for the whole modulator). A corner
costs about 4 core-minutes, so the bench and its fault at three corners add about 25 core-minutes
to CI, against about 220 for the model bench's whole runs. In the CI run of commit 93d60dc every
figure of the table above came again to the digit, with 249-253 s of segmented CPU a corner clean
and 205-217 s faulted, on a loaded machine. The fault moves the model's SNDR by
8-16 dB below the clean one and 3.7-13.9 dB below the 80 dB row. At ss_cold it falls least with the
same gb; which of stage 1's figures there (beta +1.72e-4, a1_eff 0.501) leaves less of the leak in
band was not traced. In the CI run of commit 9d10075, with OTA1's level shift, model_short read
83.17, 84.01 and 83.86 dB at tt, ss_cold and ff_hot, and 74.05, 75.56 and 73.26 dB under the fault
(320-339 s of segmented CPU a corner clean, 274-295 s faulted).

## CI's long runs

The CI run of commit b9df57d (int1's strips 1.8 um apart and the plates' buses under the dummies;
`bash .ci/run` on a clean clone with an empty HOME, 8 cores, 2026-12-26 22:27 to 2026-12-27
00:06): 98.3 minutes of wall time and 667 core-minutes of user time by `time`, against 109.7 and
763 for commit 9d10075 on an extraction of the same size (198 transistors, 2,519 wiring
capacitors). signoff/int1.toml's spec check took 636 s, signoff/mash11.toml's 4408 s and its fault
check 802 s. Every whole run went through, none with a step back. The CPU time below is what each
segmented bench printed.

| bench | runs in CI | length of a run | CPU a run, s | core-minutes |
|---|---|---|---|---|
| mod_dc | 4 at tt | 272 cycles | 2357-2478 (8.9-9.3 s a cycle; 1, 0, 1, 3 retries) | 161 |
| model: its two mod_dc runs and the pole's two runs | 3 corners | 272 cycles each and 2 x 30 cycles | 4740-5478 a corner (8.3-9.7 s a cycle) | 256 |
| int1_pole (mash11.toml) | 13: three corners, ten mismatch samples at tt | 2 x 30 cycles | 316-368 | 73 |
| model_short | 3 corners | int1_pole alone, int2_fit, noise, offsets | 259-287 of segmented CPU | 14 |
| int1.toml's int1_pole | 3 corners | 2 x 30 cycles | 205-222 (3.4-3.7 s a cycle) | 11 |
| int1.toml's int1_pole_dc | 10: two levels at three corners and two crossings | 2 x 45 cycles | 298-344 (3.2-3.7 s a cycle) | 54 |
| faults cbuf_outputs_crossed, int2_cb_unit_on_vcm | three corners each | as their benches | 386-402, 281-310 | 35 |

The netlists are the size of 9d10075's, and the whole runs took 13-18% less CPU a cycle. The CI
run of commit 0f00102 (latch_late listed in signoff/pending, docs, wide_space.py's usage line;
2026-12-27 00:24 to 02:24) printed the same figures to the last digit in every row, and took
120.1 minutes of wall time and 817 core-minutes: its whole runs took 10.7-11.1 s a cycle (mod_dc,
2848-2946 s a run) and 10.2-11.5 (the model bench, 5811-6581 s a corner), int1.toml's
int1_pole_dc 390-451 s a run, mash11.toml's spec check 5391 s and its fault check 920 s. The same
computation thus took a fifth more CPU in one run than in the other: the machine's speed, not the
design, moves CI's time by that much, and the second run ended at CI's 120-minute limit (ci_time
in signoff/pending).

The CI run of commit 9d10075 (OTA1's level shift and replica, cbuf's chopper at p2 falling, int1
redrawn, int1.toml's pole bench over stage 1's patterns added; `bash .ci/run` on a clean clone
with an empty HOME, 8 cores, 2026-12-25 23:53 to 2026-12-26 01:43): 109.7 minutes of wall time and
763 core-minutes of user time by `time`, against 80.0 and 552 for commit 93d60dc. signoff/int1.toml's
spec check took 648 s, signoff/mash11.toml's 5072 s and its fault check 804 s. Every whole run went
through, none with a step back. The CPU time below is what each segmented bench printed.

| bench | runs in CI | length of a run | CPU a run, s | core-minutes |
|---|---|---|---|---|
| mod_dc | 4 at tt | 272 cycles | 2861-2893 (10.8-10.9 s a cycle; 1, 0, 2, 1 retries) | 192 |
| model: its two mod_dc runs and the pole's two runs | 3 corners | 272 cycles each and 2 x 30 cycles | 5660-6397 a corner (9.9-11.3 s a cycle) | 303 |
| int1_pole (mash11.toml) | 13: three corners, ten mismatch samples at tt | 2 x 30 cycles | 356-413 | 82 |
| model_short | 3 corners | int1_pole alone, int2_fit, noise, offsets | 320-339 of segmented CPU | 16 |
| int1.toml's int1_pole | 3 corners | 2 x 30 cycles | 202-212 (3.3-3.5 s a cycle) | 10 |
| int1.toml's int1_pole_dc | 10: two levels at three corners and two crossings | 2 x 45 cycles | 309-348 (3.4-3.8 s a cycle) | 54 |
| faults cbuf_outputs_crossed, int2_cb_unit_on_vcm | three corners each | as their benches | 359-431, 274-295 | 34 |

A whole-modulator cycle costs about 35% more than before. The number of points did not change
(261 rows a cycle in mod_dc's records against 266); the cost of each point did. One mod_dc segment
(four cycles at tt, its deck from the run's folder) took 33.6 s of CPU on the design of commit
f2868c0 and 44.3 s on this one, alone on an idle machine. The redrawn int1's extraction holds 198
transistors and 2,519 wiring capacitors against 181 and 1,972, and most of the new capacitors are
couplings under 0.2 fF: the same segment with the couplings under 0.2 fF dropped took 36.6 s, with
those under 1 fF dropped 28.0 s (copies made to time them, not kept, since dropping them changes
the circuit). The run is inside CI's 120-minute limit but over the 100-minute aim (ci_time in
signoff/pending).

The CI run of commit 93d60dc (the short model bench and its fault added; `bash .ci/run` on a clean
clone with an empty HOME, 8 cores, 2026-12-25 04:38-05:58): 80.0 minutes of wall time and 552
core-minutes of user time by `time`. signoff/int1.toml's spec check took 162 s, signoff/mash11.toml's
4031 s and its fault check 566 s (cbuf_outputs_crossed 558 s, int2_cb_unit_on_vcm 362 s, side by
side). Against fa32900, 35 core-minutes and 7.7 minutes more: the short model bench at three
corners and its fault at three. Every whole run repeats those of fa32900 to the figure (the model
bench's segmented CPU 4287-4870 s a corner).

The CI run of commit fa32900 (the same design, with int1.toml's pole bench on int1 alone and the
latch-flip count added): 72.3 minutes of wall time and 517 core-minutes of user time by `time`;
signoff/int1.toml's spec check took 198 s (int1 alone, 187-194 s of CPU a corner, no retry) and
signoff/mash11.toml's 3817 s and its fault check 280 s. Its whole runs repeat those of c593289
below to the figure (the same counts, betas and late edges).

The CI run of commit c593289 (`bash .ci/run` on a clean clone with an empty HOME, 8 cores,
started 2026-12-24 at 23:29 and ended at 00:45, nothing else on the machine but a few edits):
75.5 minutes of wall time. It was not run under `time`, so its core-minutes are not measured; the
segmented benches' own CPU (cpu_s, every try) adds up to 459 core-minutes, against 469 in the CI
run of commit e8eef95, which `time` put at 535 core-minutes and 81.3 minutes in all.
signoff/int1.toml took its spec check 297 s; signoff/mash11.toml its spec check 3812 s and its
fault check 375 s. signoff runs one bench on each core and the model bench runs its two mod_dc
runs and its pole runs side by side (`--jobs 3`), so up to thirteen ngspice runs shared the
eight cores. The CPU time below is what each segmented bench printed.

| bench | runs in CI | length of a run | segments, retries (most tries of one segment, steps back) | CPU a run, s | core-minutes |
|---|---|---|---|---|---|
| mod_dc | 4: xin -0.75, -0.25, 0.5, 0.75 at tt | 272 cycles: 200 ns power-up, 8 of reset, 256 counted | 67 each; 1, 1, 7, 1 (2, no step back) | 2008-2153 (7.6-8.1 s a cycle) | 138 |
| model: its two mod_dc runs and the pole's two runs | 3 corners | 272 cycles each and 2 x 30 cycles | 150 a corner; 4, 3, 4 (2) at tt, ss_cold, ff_hot | 4214-4714 a corner (7.5-8.3 s a cycle) | 224 |
| model: noise, cbuf_offset, comp_offset, the model | 3 corners | .noise; two short decks; 11 Icarus runs | | ~100 a corner | ~5 |
| int1_pole | 13: three corners, ten mismatch samples at tt | 2 x 30 cycles | 16 each; 0 but samples 1 and 8: 1 and 2 (2) | 276-343 | 67 |
| planted fault cbuf_outputs_crossed | int1_pole at three corners on the patched copy | 2 x 30 cycles | 16 each, no retry | 286-366 | 16 |
| int1.toml | DRC, LVS, extraction, int1_pole at three corners | 2 x 30 cycles | 16 each, no retry | 250-293 | 14 |

Every whole run went through, none with a step back. The planted cbuf fault read beta 4.67e-4
at tt, 1.05e-3 at ss_cold and 1.33e-3 at ff_hot: caught at ss_cold and ff_hot; at tt it stays
just under the row (5e-4).

The CI run of commit e8eef95, for comparison (81.3 minutes, 535 core-minutes by `time`):

| bench | runs in CI | length of a run | segments, retries (most tries of one segment, steps back) | CPU a run, s | core-minutes |
|---|---|---|---|---|---|
| mod_dc | 4: xin -0.75, -0.25, 0.5, 0.75 at tt | 272 cycles: 200 ns power-up, 8 of reset, 256 counted | 67 each; 1, 21 (4, one step back), 1, 0 | 1964-2511 (7.4-9.4 s a cycle) | 142 |
| model: its two mod_dc runs and the pole's two runs | 3 corners | 272 cycles each and 2 x 30 cycles | 150 a corner; 2, 3, 4 (2) at tt, ss_cold, ff_hot | 4076-4685 a corner (7.3-8.2 s a cycle) | 221 |
| model: noise, cbuf_offset, comp_offset, the model | 3 corners | .noise; two short decks; 11 Icarus runs | | ~80 a corner | ~4 |
| int1_pole | 13: three corners, ten mismatch samples at tt | 2 x 30 cycles | 16 each; 0 but sample 3: 4 (3) | 315-417 | 76 |
| planted fault cbuf_outputs_crossed | int1_pole at three corners on the patched copy | 2 x 30 cycles | 16 each, no retry | 295-324 | 16 |
| int1.toml | DRC, LVS, extraction, int1_pole at three corners | 2 x 30 cycles | 16 each, no retry | 259-300 | 14 |
| comp_offset | 30 mismatch samples at tt | two runs at a 0.1 ns maximum step | | ~45 | ~25 |
| the rest (loops, OTA offsets over 30 samples, cbuf_offset over 30, noise, clkgen, gate_leak, int1_settle, logic_tb, flow, unit tests) | short | | | | ~37 |

Every whole run went through. The closest to failing was mod_dc at tt, xin = -0.25: segment 28
stopped at 22.5199 us at all four maximum steps, then again at all four after segment 27 had been
run again at 4 ns, and went through at its first try after segment 27 had been run at 3.7 ns. A
stop that recurs at one time for every maximum step is what the step back is for, and it has two
more steps to try, but a case that outlasts all four would fail its bench (design review R34).

That is over the 240 core-minutes that fit CI's 120 minutes on a 2-core machine (architecture
§8): listed as ci_time in signoff/pending. On 8 cores the run is inside 100 minutes. What is
left to take is the cost of a cycle itself (about 270 accepted points, each a PSP evaluation of
every transistor, design review R28).
