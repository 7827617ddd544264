# Long runs in CI, with their measured seconds (design review R14, R21)

Every run that CI's `signoff run signoff/mash11.toml` makes that lasts minutes, with the seconds
that ngspice reported for it ("Total analysis time", one core a run). "Design runs" are
`signoff sim signoff/mash11.toml BENCH` on this machine on 2026-12-23, six to nine runs side by
side on eight cores; the CI run's own totals stand at the end.

| bench | runs in CI | length of a run | seconds a run (design runs) | core-minutes |
|---|---|---|---|---|
| mod_dc (kit's models) | 10: xin 0.25 and -0.5 at three corners, -0.75, -0.25, 0.5, 0.75 at tt | bounded to 5 minutes (a whole run is 272 cycles, ~31 min); each stops or is cut | 300 (the bound) | 50 |
| mod_dc_gateoff (stand-in) | 10, as mod_dc | 272 cycles: 200 ns power-up, 8 of reset, 256 counted | CI run of 918d8bd: tt 7.3-7.8 s a cycle, ss_cold 7.7-7.8, ff_hot 7.4-7.7 (1970-2120 s a run) | ~340 |
| int1_pole (kit's models) | 13: three corners, ten mismatch samples at tt | two runs of 45 clk edges (9.1 us each) | ~250 a run, ~500 a bench (tt 252, ss_cold 291 for the first run) | ~110 |
| int1_pole_gateoff (stand-in) | 13, as int1_pole | as int1_pole | 209-291 for the first of the two runs | ~110 |
| planted fault cbuf_outputs_crossed | pole_error_gateoff again on the patched copy, three corners | as int1_pole | as int1_pole | ~25 |
| logic_tb and the planted fault window_off_by_one | 2 | Icarus: 31 cases and the reset test | ~3 | <1 |
| flow (the stock OpenROAD flow on rtl/mash_test.sv) | 1 | to the routed and reported design, 2 cores | ~80 | ~3 |
| int1_settle | 3 | 11 cycles and a 400 ns hold at a 0.2 ns maximum step | ~60 | 3 |
| the rest (loops, offsets over 30 samples, noise, clkgen, bias, gate_leak, cbuf_offset) | short | | | ~40 |

Sum by these figures: about 680 core-minutes. The CI run of commit 918d8bd (`bash .ci/run` on a
clean clone with an empty HOME, 8 cores, 2026-12-23) took 99.5 minutes of wall time and 671
core-minutes (user time); signoff's spec check 5431 s, its fault check 516 s (the run of commit
f2444d6 before it: 101 minutes, 693 core-minutes). That is over the 240
core-minutes that fit CI's 120 minutes on a 2-core machine (design review R21), and on 8 cores it
leaves 20 minutes under the 120-minute limit. The
stand-in doubles the whole-circuit runs; what brings it down is open: the points of a cycle sit at
the clock's ~10 edges, 40-60 each (docs/failures.md, "Tolerances and speed").

Seconds a cycle, whole modulator (sec_per_cycle of post_mod_dc, mod_dc_gateoff in the CI run of
commit 918d8bd): tt 7.3-7.8, ss_cold 7.7-7.8, ff_hot 7.4-7.7.
