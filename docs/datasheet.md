# mash11 datasheet (first cut, first integrator drawn)

Every figure here names the run that made it. "CI run" is `signoff run` on signoff/mash11.toml
and signoff/int1.toml as `.ci/run` calls them; mash11's spec table is copied into the README.
int1 is drawn (layout/int1.py) and simulated as extracted (Magic's extraction with each
transistor's fingers merged, layout/merge_fingers.py); the other blocks are schematics, int2, OTA2
and the clock lines with estimated wire loads (the kit's cparasitic). Figures marked "schematic"
were taken before int1 was drawn.

## What it is

A fully differential switched-capacitor MASH 1-1 delta-sigma modulator: stage 1 a compensated
integrator (int1) and a StrongARM comparator, stage 2 an integrator (int2) fed with v1 and both
bits, and a second comparator. The integrators' gains are a1 = Cs1/Ci1 = 0.5 (4 pF/8 pF a side)
and a2 = 0.5. Bits d1 and d2 leave through inverter pairs; the cancellation
D[n] = y1[n-1] + y2[n] - y2[n-1] is digital and outside.

## How the compensation works here

cbuf, a chopped differential-difference follower, copies OTA1's held virtual ground onto Cs1's
bottom plates in p1b (the last 60 ns of the sample phase), so the charge Cs1*Vx that a plain
integrator loses each cycle comes back (reference thesis, ch. III). cbuf swaps its inputs and
outputs every sample (at p2 falling), which moves its own offset and 1/f noise to fs/2, out of band.

## Blocks and their budgets

Design runs of each block while it was built (`signoff sim signoff/mash11.toml BENCH --corner C`,
schematic, tt unless named); the CI run's figures, at every corner, are in the README.

| block | what | budget | design run figures |
|---|---|---|---|
| ota1 | PMOS-input folded cascode, NMOS cascodes gain-boosted by weak-inversion boosters (10 uA each) whose gates follow the fold nodes through an SC level shift that holds the fold nodes near fref (0.20-0.24 V over the corners and crossings, so the outputs keep their room at the slow corners); SC CMFB (Cc 200 fF, Cs 100 fF) on the reference of a static quarter-scale replica of a branch | A0 ≥ 50 dB, GBW ≥ 40 MHz, 0.45 mW | ota1_loop (design runs 2026-12-25): A0 65.6 dB (ss_cold 63.4, ff_hot 64.8), phi2 crossover 38.3 MHz, pm 95.5° (ss_cold 79.9°, ff_hot 89.5°), CMFB pm 97.3° (93.3°, 94.2°); ota_offset: 0.481 mW (ss_cold 0.413, ff_hot 0.545); the amplifier's open-loop gain at ±0.375 V differential out, from DC sweeps with an ideal CMFB and level shift (design runs, not a committed bench): 1,470 (tt), 1,030 (ss_cold), 1,240 (ff_hot), 370-400 at 1.08 V and 85 C, against 49 at ss_cold before the level shift |
| ota2 | OTA1's topology at 1/8 the current, its boosters level-shifted (a long NMOS through a PMOS follower) so that the fold node follows the sinks' Vdsat and the output spans 0.30-0.80 V at ss_cold | A0 ≥ 50 dB, 0.08 mW | ota2_loop (design runs 2026-12-24): A0 70.2 dB, pm 74.3°, CMFB pm 80.6° (ff_hot 74.1°, 81.3°); open-loop gain at ±0.45 V out 1630 (ss_cold), 1930 (tt), 400 (ff_hot); ota_offset: 0.069 mW |
| cbuf | chopped DDA follower (inputs and outputs swapped every sample; the chopper's enables from 4x and 2x buffers), Miller two-stage, 20-square (~5.2 kohm) output resistors that with Cs1 narrow the band of its noise that Cs1 samples | g ≥ 0.99; rho ≤ 0.3 at 50 ns into p1b (amended from 1%, below); 0.28 mW (amended from 0.15) | cbuf_loop (design runs 2026-12-24): g 0.9976 (ss_cold 0.9975, ff_hot 0.9958), output CM 292.3 mV (292.5, 288.0), rho_50ns 0.149 (0.287, 0.093), pm 99.0° (95.5°, 88.6°), CM pm 85.1° (96.1°, 74.9°), 0.277 mW |
| comp | NMOS-input StrongARM, inverters, NAND SR latch | sigma(Vos) ≤ 5 mV, 1 mV in 20 ns at ss_cold | comp_offset, mended deck: sigma 3.39 mV over 30 samples at tt (CI run of commit f36edaf), 1 mV decided in 0.71 ns (ss_cold 1.24, ff_hot 0.49 ns; nominal design runs 2026-12-24); the old deck's figures were artifacts of its time step (docs/failures.md) |
| clkgen | non-overlap by feedback from the loaded lines, delays from ib-starved inverters (~15 fF each), p1a timed by 10 uA into 0.58 pF | p1a 30 ns ± 20%, p1b ≥ 50 ns, gaps ≥ 1 ns | clkgen_phases (2026-12-24, delay MIMs at 2.9 um): p1a 30.2 ns (ss_cold 33.0, ff_hot 28.5), p1b 62.3 (57.7, 64.5), gap 1.58 (2.07, 1.54) ns; 1.23 ns at ff, 1.08 V, 85 C (docs/crossings.md) |
| bias | cascoded NMOS mirror, four 10 uA outputs | within a few % | bias_dc (2026-12-24, each pin into its block's own diode): within 1.24% (ss_cold 0.42%, ff_hot 1.94%), 12 uW |
| int1 | Cs1 4 pF, Ci1 8 pF a side (cmim4 groups of 250 fF units), TG switches, input path wn = 40u; drawn (below) | beta ≤ 5e-4 (aim 5e-5), 0.1% in 80 ns | int1_pole on the kit's models (power-up start, two runs leaving reset one cycle apart, the input at vcm through the input path, 16 fitted cycles, in segments, the extracted int1, CI run of commit b9df57d): beta +1.11e-4 at tt (a1_eff 0.5001), +1.80e-4 at ss_cold (0.5007), +9.2e-5 at ff_hot (0.5000; x's CM 15.7 mV off vrefn); over the ten mismatch samples at tt at most 1.33e-4. At tt the bench resolves beta to about 5e-5 (docs/failures.md). int1_settle: 67.6 ns at ss_cold (57.8-67.6 over the corners) |
| noise | .noise of int1 in phi1 and phi2, device by device | ≤ 14 uV | noise (85 C) on the extracted int1, CI run of commit b9df57d: 11.07 uV at tt, 10.35 at ss_cold, 11.89 at ff_hot (table below) |

cbuf's budgets, amended (design review V6). rho, the part of the copy of X not settled when p1b
opens, enters the pole error as beta1 ≈ beta0·(rho + 1 - g) with beta0 = a1/A1 ≤ 7.6e-4 (A1 ≥
56.4 dB, ff_hot). Its first budget, 1%, asked cbuf to copy X into Cs1 over its whole bandwidth,
and Cs1 then sampled cbuf's white noise over that bandwidth (10.5 uV in band at ff_hot). Now
the output resistors make the copy an RC of ~25 ns, and rho is held to what keeps beta0·rho at
half the pole-error row or less: rho ≤ 0.3 at 50 ns (cbuf_loop's rho_50ns: 0.149 at tt, 0.287 at
ss_cold, 0.093 at ff_hot, where beta0 is largest), which leaves the other half of the row to the
drawing's parasitics. The pole error itself is judged by int1_pole at every corner. cbuf's power
is amended to what it draws, 0.28 mW, inside the 1.0 mW row at tt (the architecture's 0.84 mW
split gave it 0.15).

Noise at 85 C on the extracted int1, by part (bench/noise.py, CI run of commit b9df57d), in uV
in band at the input. The phi1 parts add in power to the phi1 figure, and phi1 and phi2 add in
power to the total.

| corner | cbuf in phi1 | OTA1 copied by cbuf in phi1 | switches in phi1 | phi1 | phi2 (OTA1 and switches) | total (row 14) |
|---|---|---|---|---|---|---|
| tt | 6.95 | 2.58 | 1.01 | 7.48 | 8.17 | 11.07 |
| ss_cold | 6.51 | 2.28 | 1.50 | 7.06 | 7.57 | 10.35 |
| ff_hot | 7.35 | 2.88 | 0.87 | 7.95 | 8.85 | 11.89 |

The CI run of commit e8eef95 had read 16.53 uV at ff_hot (cbuf 10.49, OTA1 via cbuf 6.65, phi2
10.76). Two changes brought it down (docs/failures.md, fifth noise attempt): OTA1's boosters at
twice the current, which halves the power of the fold node's noise, and cbuf's 20-square output
resistors, which with Cs1 narrow the band of cbuf's white noise that Cs1 samples. OTA1's level
shift then took phi2's part at ff_hot from 9.63 to 8.67 uV (the CI run of commit 93d60dc against
that of 9d10075; 8.85 uV in that of b9df57d): its fold nodes sit at 0.22 V there instead of 0.14 V, and the sinks' conductance,
which turns the fold nodes' noise into current, is lower.


## int1 as drawn (layout/int1.py)

![int1's layout](img/int1_layout.png)

One klayout.db script draws int1 from its schematic's connections (spice/int1.spice and the files
it uses): the kit's SG13_dev PCells; Cs1 and Ci1 as 96 units of 250 fF in twelve strips of eight,
in the order xa bp xb xa bn xb, mirrored, so that all four capacitors share one centroid and each
strip's neighbours are p/n symmetric, inside a ring of narrow dummy MIMs; OTA1's and cbuf's input
pairs split A B B A; a guard ring around each transistor row; every wire on fixed tracks (Metal3
channels between rows, Metal4 spines beside them), clock and logic nets never on a track beside
an analog net, a supply spine between them, OTA1's booster gates with nothing beside them but a
supply or their own side's level-shift plate; ports labelled on Metal4 in the top cell. In the CI
run of commit b9df57d: DRC 0 (the kit's KLayout deck; antennas are not checked) and no violation
of the wide-line space rules M1.e/f and Mn.e/f, which that deck does not report between two wide
lines (layout/wide_space.py, docs/design.md), LVS match (Magic and Netgen), 49,679 um^2 (budget
50,000), wiring capacitance extracted; the planted layout fault
(one Cs1p strip dropped on the Ci1p bus) caught by LVS. What the drawing cost and how it was mended (clock couplings, the
CMFB spines' order, the strips' order, cbuf's chopper enables) is in docs/failures.md.

int1 on its own (signoff/int1.toml, CI run of commit b9df57d) ends **SIGNOFF PASS**: DRC, LVS,
extraction, the area goal, the layout fault, and the pole error on the extracted int1 alone, its
phases and y1 from sources through drivers at clkgen's measured edges (within 0.09 ns at the
pins), ibias from sources, and v1 loaded by int2's sampling network and a comparator's input stage
written in the deck (bench/int1_pole_alone.sp through bench/alone.py, docs/design.md).

| corner | beta (signed, row 5e-4) | a1_eff | phase error at the pins, ns |
|---|---|---|---|
| tt | +1.13e-4 | 0.5001 | 0.062 |
| ss_cold | +1.69e-4 | 0.5007 | 0.092 |
| ff_hot | +8.2e-5 | 0.5000 | 0.043 |

On the loop with the transistor clkgen, bias and comparator (signoff/mash11.toml's int1_pole) the
same corners read +1.11e-4, +1.80e-4 and +9.2e-5, within 1.1e-5 of these.

The pole error over the range of v1 that stage 1 uses (int1_pole_dc: y1 in stage 1's own pattern
at the DC input, that input applied, docs/design.md), same run. v1 covers -0.37..+0.06 V and
-0.02..+0.43 V in the two runs at -0.5 FS, -0.19..+0.30 V and -0.01..+0.49 V at +0.25 FS.

| condition | beta at -0.5 FS | beta at +0.25 FS | OTA1's output CM, V |
|---|---|---|---|
| tt | +1.06e-4 | +1.03e-4 | 0.549, 0.544 |
| ss_cold | +5.9e-5 | +7.9e-5 | 0.542, 0.542 |
| ff_hot | +8.7e-5 | +6.7e-5 | 0.546, 0.541 |
| ss, 1.32 V, -40 C | +9.3e-5 | +9.4e-5 | 0.550, 0.545 |
| ss, 1.08 V, 85 C | +2.46e-4 | +3.25e-4 | 0.551, 0.547 |

Before OTA1's boosters got their level shift, the same bench read 9.37e-4 and 1.24e-3 at ss_cold
on the drawing of commit f2868c0 (docs/failures.md).

## The real-number model (model/mash11_model.sv)

A SystemVerilog model of both stages as the architecture's equations (stage 1 with its signed pole
error and gain, stage 2 as the whole modulator's fit of v2, comparator and input offsets, input
noise drawn at integer scale, the OTAs' swing as a clip) and the digital cancellation
D[n] = y1[n-1] + y2[n] - y2[n-1], with mash11's ports (analog pins as reals), for Icarus. Run at
figures typed in from the tt design runs of the schematic before this cbuf (beta -1.27e-5, a1 0.5,
stage-2 pole 0.9991, comparator offsets 3.2 mV (the old comp_offset deck's sigma; the mended deck reads 3.39 mV), noise 13.9 uV; `make model`, model/run_model.py): SNDR 81.77 dB at
-6 dBFS and 5 kHz over 68608 points (80.65 dB with 16.2 uV of noise, ff_hot's figure before this cbuf), stage-1 ones 160
and 64 of 256 at +0.25 and -0.5 FS. The noiseless model against an ideal MASH 1-1, each averaged
over 4 seeded start states, read -0.29 dB: one set of four start states against another moves
that gap by about 1 dB (tones of the undithered loop). These are the model at typed-in figures. The `model` bench (bench/model_bench.py) takes
them instead from each corner's own transistor runs: int1_pole (signed beta, a1_eff), mod_dc at
+0.25 and -0.5 FS (stage 2's fit, the counts the model is held to), the noise at 85 C at the
corner's process and supply, cbuf's and the comparator's offsets, all on the kit's models, the
whole runs in segments. In the CI run of commit b9df57d:

| corner | SNDR, dB (row 80) | agree +0.25 / -0.5 | SQNR gap, dB (stretch 1) | noise at 85 C, uV | beta (signed) | a1_eff | stage-2 p | comparator offset, mV | power, mW |
|---|---|---|---|---|---|---|---|---|---|
| tt | 83.01 | 1 / 1 | 0.88 | 11.07 | +1.11e-4 | 0.5001 | 0.9994 | 0.50 | 0.929 |
| ss_cold | 83.57 | 0 / 1 | 1.82 | 10.35 | +1.80e-4 | 0.5007 | 0.9991 | 0.50 | 0.803 |
| ff_hot | 82.89 | 1 / 1 | 0.85 | 11.89 | +9.2e-5 | 0.5000 | 0.9993 | 0.50 | 1.056 |

The SNDR row is met at every corner with 2.8 dB or more of margin (the CI run of commit e8eef95
read 79.65 dB at ff_hot, with 16.53 uV and beta -3.82e-4). Power is a row at tt only (1.0 mW);
OTA1's level shift and replica raised it from 0.872 to 0.929 mW there (CI runs of commits 93d60dc
and 9d10075).

The comparator offset is the nominal deck's reading, its 1 mV grid's half step (the design is
symmetric; its mismatch sigma is 3.39 mV); cbuf's offset read below 1 nV at every corner (nominal).

Stage 1's gain (design review R26). a1_eff had read 0.5175 at ss_cold, and the stretch row's gap
there 5.70 dB. The cause was the pole bench, not the integrator: it shorted the input with int1's
test-mode switches (8u, 7.8 kohm at ss_cold), which left part of the DAC level on Cs1's top plates
(docs/failures.md). Driven through the input path, as in operation, int1 reads a1_eff 0.5000 to
0.5007 at the three corners, and the model's gap to an ideal MASH 1-1 is 0.88 dB at tt, 1.82 dB at
ss_cold and 0.85 dB at ff_hot (CI run of commit b9df57d; stretch aim 1 dB; the gap moves with the
start states as above).
It had read 2.60 dB at ff_hot with that corner's beta of -2.17e-4 (CI run of commit c593289).

![SNDR against input level, model at tt figures](img/model_sndr_vs_level.png)

![Output spectrum at -6 dBFS, model at tt figures](img/model_spectrum.png)

SNDR against input level (`make model-sweep`, docs/model_sndr_vs_level.csv, the same figures):
81.77 dB at -6 dBFS, 87.40 dB at 0 dBFS, 0 dB between -90 and -85 dBFS (-2.28 and 1.88 dB).

## Production test (rtl/mash_test.sv)

While the tester pin `test` is high (two-flop synchroniser), the logic holds the modulator's rst
and short_in for 8 cycles, releases rst with the input still shorted, waits 16 cycles, counts the
ones of d1 and d2 over 4096 cycles (sampled on clk falling) and raises pass1 and pass2 when each
count lies in its window, then done; the flags hold until `test` falls. Windows (inclusive):
stage 1 2016..2080 (2048 ± 32: an input offset up to 7.8 mV, the offset at which stage 1's density
is 2/256 off), stage 2 768..3328 (its density at a shorted input follows stage 1's limit-cycle
phase, 1018..3087 over 200 seeded model dies at tt). How they were derived stands beside the
parameters in the RTL (tb/spread.py, `make logic-spread`). The stock flow (`make flow`) routes it
with no violation; its slack at the slow and fast corners with a 5% derate stands in the README's
results.

### Limits the production test can't see

- A dead compensation (cbuf unbiased or its copy lost) changes the shorted-input counts by 2 of
  256 at most (design review R13): both windows still pass. The compensation's health is shown
  only by the pole-error rows (int1_pole at every corner and over mismatch) and the model.
- A stage 2 whose input gain is lost merely toggles: its count reads near 2048 and passes. The
  stage-2 window catches a stuck stage 2 or a dead comparator 2 (0 or 4096 ones).
- The test-mode short (short_in's switches, 8u, 7.8 kohm at ss_cold) settles Cs1's top plates
  five times slower than the input path, so with the input shorted stage 1's gain reads 0.5235
  at ss_cold instead of 0.4999 (int1_pole on the schematic, 2026-12-24, docs/failures.md). A
  count at a shorted input does not depend on that gain, so the test is not moved; it is said
  here so that nobody measures the gain in the test mode.

## The whole modulator on transistors

The whole runs of the CI run of commit b9df57d on the kit's models as loaded, in segments
(bench/segmented.py): mod_dc's typical sweep and the model bench's +0.25 and -0.5 FS runs at every
corner, int1 as extracted. The last column is the longest delay from clk rising to a d1 edge.

| corner | xin | ones1 (ideal) | ones2 | power, mW | stage-2 pole error | stage-2 gain error | y1 against v1's sign (largest v1) | clk to d1, ns | s a cycle |
|---|---|---|---|---|---|---|---|---|---|
| tt | -0.75 | 33 (32) | 127 | 0.927 | 0.066% | 0.120% | 0 | 5.39 | 9.0 |
| tt | -0.5 | 65 (64) | 125 | 0.928 | 0.063% | 0.121% | 0 | 5.30 | |
| tt | -0.25 | 97 (96) | 128 | 0.929 | 0.061% | 0.117% | 0 | 5.33 | 9.1 |
| tt | 0.25 | 161 (160) | 130 | 0.929 | 0.067% | 0.118% | 2 (1.52 mV) | 5.28 | |
| tt | 0.5 | 192 (192) | 126 | 0.928 | 0.069% | 0.123% | 2 (1.45 mV) | 5.27 | 8.9 |
| tt | 0.75 | 224 (224) | 133 | 0.927 | 0.070% | 0.123% | 3 (89.7 mV) | 34.11 | 9.3 |
| ss_cold | -0.5 | 65 (64) | 126 | 0.802 | 0.092% | 0.423% | 0 | 7.77 | |
| ss_cold | 0.25 | 160 (160) | 128 | 0.803 | 0.084% | 0.433% | 0 | 7.60 | |
| ff_hot | -0.5 | 65 (64) | 127 | 1.055 | 0.068% | 0.138% | 0 | 4.34 | |
| ff_hot | 0.25 | 161 (160) | 129 | 1.056 | 0.077% | 0.137% | 1 (2.39 mV) | 4.35 | |

The model bench prints one time for its four segmented runs together (9.0, 8.3 and 9.7 s a
cycle at tt, ss_cold and ff_hot). Stage 2's comparator decided against v2's sign once in four of
the ten runs, each time with v2 within 1 uV of zero. Stage 1's few decisions against v1's sign at
a few millivolts are part of its quantisation error, which stage 2 measures from v1 and y1 as
decided and the cancellation takes out. The tt +0.75 FS run holds one d1 edge 34.11 ns after clk
rose, its decision against v1 at 89.7 mV, where every other decision settles within 4.3-7.8 ns:
the signature of a latch flipping inside one long simulator step (docs/failures.md;
signoff/pending, latch_late). ones1 reads one above the ideal count in seven of the ten runs,
within the rows' 2 counts; on the OTA1 before its level shift every run read it exactly (CI run
of commit c593289). One count of 256 stands for about 3.9 mV at the input, so this points at an
input offset of a few millivolts that the runs do not locate; the model, which takes cbuf's and
the comparators' offsets, reads the ideal counts.

![DC transfer on transistors (CI run of commit c593289)](img/dc_transfer.png)

![v1 and v2 over two periods at ss_cold (CI run of commit c593289)](img/v1v2_cycle.png)

## Simulation time (design review R14, R21, R37)

docs/runs.md lists every long run of CI with its measured CPU time. A whole-modulator cycle took
8.3-9.7 s of CPU in the CI run of commit b9df57d, where up to thirteen runs shared eight cores,
and 10.2-11.5 s in that of 0f00102, which printed the same figures (9.9-11.3 s in that of 9d10075
on the same extraction size, 7.5-8.3 s in that of c593289, before int1's redrawing). Most of its points sit at the clock's
edges, and the segments add about 1.5 s of start-up to every four cycles.
