# mash11: MASH 1-1 delta-sigma modulator on IHP SG13G2

mash11 is a fully differential switched-capacitor MASH 1-1 (cascaded 1-1) delta-sigma modulator
for a microcontroller on IHP SG13G2: a 20 kHz audio and sensor band at OSR 128 with a 5.12 MHz
clock, ±0.5 V differential full scale against the board's references, from a 1.2 V sg13_lv
supply (1.08-1.32 V, -40..85 C), aiming at 80 dB SNDR. Its first integrator is compensated: a
buffer (cbuf) copies the OTA's held virtual-ground error back onto the sampling capacitors at the
end of each sample phase, so the integrator's pole error cancels and a modest-gain folded-cascode
OTA suffices. Outputs d1 and d2 are the two stages' bits; the digital cancellation
D[n] = y1[n-1] + y2[n] - y2[n-1] (values -3, -1, 1, 3) and the decimation filter follow outside.

```
 vinp/vinn ─►[int1: Cs1 ─ OTA1 ─ Ci1, cbuf]──v1──►[comp1]──y1──┬──────────────► d1
   short_in ─┘   ▲ DAC(y1)                  │                  │
                 └──────────────────────────┼─────────────y1───┤
                                            ▼                  ▼
                          [int2: Cb ─ OTA2 ─ Ci2, DAC(y1)+DAC(y2)]──v2──►[comp2]──y2──► d2
 clk ─►[clkgen]─► p1a p1b p1d p2 p2d pc (+bars)     ibias ─►[bias]─► every block
```

## Results

signoff's spec tables of signoff/int1.toml and signoff/mash11.toml from the CI run of commit
b9df57d (`bash .ci/run` on a clean clone with an empty HOME, 2026-12-26/27, 98.3 minutes and 667
core-minutes by `time` on 8 cores; corners tt, ss_cold = ss/1.08 V/-40 C, ff_hot = ff/1.32 V/85 C;
int1 as drawn and extracted, the other blocks schematics). Every whole-circuit run went through
on the kit's models as loaded, in checkpointed segments (docs/runs.md).

- int1 (signoff/int1.toml) ended **SIGNOFF PASS**: DRC 0, LVS match, 49,679 um^2, the layout
  fault caught, and its pole error on the extracted int1 alone, with its phases from sources at
  clkgen's measured edges, met at every corner with the input shorted (tt 1.13e-4, ss_cold
  1.69e-4, ff_hot 8.2e-5) and with stage 1's own patterns at +0.25 and -0.5 FS, where v1 covers
  -0.37..+0.49 V (at most 1.06e-4 at the corners, 9.4e-5 at ss, 1.32 V, -40 C and 3.25e-4 at ss,
  1.08 V, 85 C). OTA1's output common mode stays within 9.1 mV of vcm over those runs. The kit's
  wide-line space rules (M1.e/f, Mn.e/f), which the kit's deck as signoff runs it does not report
  between two wide lines, are checked by layout/wide_space.py in `make layout`: none violated.
- mash11 ended **SIGNOFF FAIL** in that run: 34 of 36 spec items met, its three planted faults
  caught: cbuf's outputs crossed, the test logic's window off by one (logic bench), and one of
  stage 2's Cb units on vcm. The failed row, latch_late, counts one comparator latch that flipped
  inside a long simulator step in mod_dc's tt +0.75 FS run (d1 34.1 ns after clk rose), with the
  signature of the flip that earlier runs showed in the model bench's runs; there latch_late_model
  read 0, so its pending row, under which nothing failed, was the other failed item. signoff/pending
  now lists latch_late in its place; it is not the circuit, and its remedy is timed but not
  adopted (docs/failures.md). The CI run of commit 0f00102, with that list, printed the same
  figures in every row and ended **SIGNOFF OPEN** (34 of 35 items met, latch_late open), int1
  SIGNOFF PASS, in 120.1 minutes and 817 core-minutes. The stretch row's SQNR gap, 0.85-1.82 dB
  against 1, is printed and does not gate.

What is open or not built yet stands in `signoff/pending`, with its reason. The verdicts judge the
configured rows and faults; the specification's parts not built yet are listed there, not
judged. "Met on the schematic" marks rows whose benches hold blocks that are not drawn yet.

signoff/int1.toml:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| first-integrator pole error, extracted layout | at most 0.0005 | 0.0001688 |  | ss_cold | 8.2174e-05 | 0.0001688 | met |
| first-integrator pole error at the DC inputs +0.25 and -0.5 FS, v1 over the range stage 1 uses there, extracted layout | at most 0.0005 | 0.00010559 |  | tt xin=-0.5 | 5.8939e-05 | 0.00010559 | met |
| first-integrator pole error at +0.25 and -0.5 FS, ss, 1.32 V, -40 C, extracted layout | at most 0.0005 | 9.359e-05 |  | ss_cold vdd=1.32 xin=0.25 | 9.2987e-05 | 9.359e-05 | met |
| first-integrator pole error at +0.25 and -0.5 FS, ss, 1.08 V, 85 C, extracted layout | at most 0.0005 | 0.00032514 |  | ss_cold temp=85 xin=0.25 | 0.00024557 | 0.00032514 | met |
| OTA1's output common mode off vcm at the end of phi1, over int1_pole_dc's runs, extracted layout | at most 10 | 9.141 | mV | ff_hot xin=0.25 | 0.535 | 9.141 | met |

signoff/mash11.toml:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| first-integrator pole error | at most 0.0005 | 0.0001799 |  | ss_cold | 9.2362e-05 | 0.0001799 | met on the schematic |
| first-integrator pole error over the mismatch run | at most 0.0005 | 0.00013324 |  | tt sample 10 | 0.00010477 | 0.00013324 | met on the schematic |
| first integrator settles to 0.1% after a full-scale feedback step | at most 80 | 67.64 | ns | ss_cold | 57.78 | 67.64 | met on the schematic |
| OTA1 loop phase margin | at least 60 | 79.881 | deg | ss_cold | 79.881 | 95.476 | met |
| OTA1 CMFB loop phase margin | at least 55 | 93.264 | deg | ss_cold | 93.264 | 97.271 | met |
| OTA2 loop phase margin | at least 60 | 72.275 | deg | ss_cold | 72.275 | 74.286 | met |
| OTA2 CMFB loop phase margin | at least 55 | 80.637 | deg | tt | 80.637 | 81.328 | met |
| compensation buffer loop phase margin | at least 60 | 88.568 | deg | ff_hot | 88.568 | 98.971 | met |
| compensation buffer common-mode loop phase margin | at least 55 | 74.857 | deg | ff_hot | 74.857 | 96.058 | met |
| OTA1 input offset sigma | at most 3 | 1.4552 | mV | tt, sigma of 30 samples | 1.4552 | 1.4552 | met |
| OTA2 input offset sigma | at most 3 | 1.7619 | mV | tt, sigma of 30 samples | 1.7619 | 1.7619 | met |
| comparator offset sigma | at most 10 | 3.3884 | mV | tt, sigma of 30 samples | 3.3884 | 3.3884 | met on the schematic |
| stage-1 ones in 256 cycles at +0.25 FS, off ideal 160 | at most 2 | 1 | counts | tt | 0 | 1 | met on the schematic |
| stage-1 ones in 256 cycles at -0.5 FS, off ideal 64 | at most 2 | 1 | counts | tt | 1 | 1 | met on the schematic |
| stage-1 ones in 256 cycles, DC sweep at typical | at most 2 | 1 | counts | tt xin=-0.75 | 0 | 1 | met on the schematic |
| power from supply, bias and references | at most 1 | 0.92889 | mW | tt | 0.92889 | 0.92889 | met on the schematic |
| input-referred in-band noise at 85 C, estimated from .noise and sampled kT/C | at most 14 | 11.89 | uV | ff_hot temp=85 | 10.35 | 11.89 | met |
| model SNDR at -6 dBFS, 5 kHz, with the estimated noise | at least 80 | 82.89 | dB | ff_hot | 82.89 | 83.57 | met on the schematic |
| model against transistors, stage-1 ones in 256 cycles at +0.25 FS | at most 2 | 1 | counts | tt | 0 | 1 | met on the schematic |
| model against transistors, stage-1 ones in 256 cycles at -0.5 FS | at most 2 | 1 | counts | tt | 1 | 1 | met on the schematic |
| noiseless model SQNR at -6 dBFS, below an ideal MASH 1-1 | at most 1 | 1.82 | dB | ss_cold | 0.85 | 1.82 | missed on the schematic (stretch) |
| self-checking bench of the test logic around the model | at most 0 | 0 |  | tt | 0 | 0 | met |
| outputs after reset that are unknown | at most 0 | 0 |  | tt | 0 | 0 | met |
| routing and antenna violations after the stock OpenROAD flow | at most 0 | 0 |  | tt | 0 | 0 | met |
| worst setup slack, slow and fast corners, 5% derate | at least 0 | 57.68 | ns | tt | 57.68 | 57.68 | met |
| worst hold slack, slow and fast corners, 5% derate | at least 0 | 0.19 | ns | tt | 0.19 | 0.19 | met |
| int1_pole's x common mode off vrefn (design review R1: beta is measured at the operating point) | at most 20 | 15.718 | mV | ff_hot | 10.077 | 15.718 | met on the schematic |
| p1b width, the time cbuf has to settle (design review R2) | at least 50 | 57.672 | ns | ss_cold | 57.672 | 64.501 | met on the schematic |
| smallest non-overlap gap between phases (design review R2) | at least 1 | 1.54 | ns | ff_hot | 1.54 | 2.0692 | met on the schematic |
| stage-2 pole error fitted from the whole modulator's v2, the worse of the model bench's +0.25 and -0.5 runs (second review case 1) | at most 0.005 | 0.00092 |  | ss_cold | 0.00067 | 0.00092 | met on the schematic |
| stage-2 input and DAC gains fitted from the whole modulator, largest relative error, the worse of the model bench's +0.25 and -0.5 runs (second review case 1) | at most 0.02 | 0.00433 |  | ss_cold | 0.00121 | 0.00433 | met on the schematic |
| d1 and d2 edges later than 20 ns after clk rises in mod_dc's runs (a latch flipped inside one simulator step) | at most 0 | 1 | edges | tt xin=0.75 | 0 | 1 | missed on the schematic |
| d1 and d2 edges later than 20 ns after clk rises in the model bench's +0.25 and -0.5 runs (a latch flipped inside one simulator step) | at most 0 | 0 | edges | tt | 0 | 0 | met on the schematic |
| model SNDR at -6 dBFS, 5 kHz, with the estimated noise, fed by the short benches (int1 and int2 alone) in place of the whole runs | at least 80 | 82.68 | dB | ff_hot | 82.68 | 83.71 | met on the schematic |
| OTA1's x leakage over a period as charge on Cs1, in input volts, bounded at a tenth of a count (3.9 mV a count) | at most 390 | 153.53 | uV | ff_hot temp=85 | 46.175 | 153.53 | met on the schematic |
| cbuf's offset as it reaches the input (mean of the two chopper states), sigma (design review R10) | at most 1 | 3.9633e-07 | mV | tt, sigma of 30 samples | 3.9633e-07 | 3.9633e-07 | met |

## Use

Needs: ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT` (`ihp-sg13g2`), Python 3 with NumPy,
pytest and KLayout's `klayout` module, Magic and Netgen (signoff's extraction and LVS), Icarus
Verilog 13 (`iverilog -g2012`), Yosys with read_slang, OpenROAD-flow-scripts under `$FLOW_HOME`
with its ihp-sg13g2 platform, GNU make, and **`signoff`**, the sign-off command this project is
judged by (read `signoff help`). `signoff run` ends in one line: SIGNOFF PASS, SIGNOFF OPEN,
SIGNOFF FAIL or SIGNOFF ERROR; **only SIGNOFF PASS is signed off**. SIGNOFF OPEN means that
everything that failed stands in `signoff/pending`, the list of what is not met or not built yet.

    make          # the whole modulator on transistors at tt, xin = +0.25, to its end: prints its counts
    make test     # unit tests, then `signoff run` on every configuration (signoff/mash11.toml, signoff/int1.toml)

Both first run `make layout`: layout/int1.py draws int1 (build/int1.gds, docs/img/int1_layout.png),
`signoff extract` extracts it, and layout/merge_fingers.py merges each transistor's fingers back
into one device (build/int1_extracted.spice), the netlist of int1 that every bench simulates.
`make` runs the bench `mod_dc` at tt and xin = +0.25: the whole modulator on the kit's models,
in segments of four clock periods (bench/segmented.py), each a fresh ngspice started from the
state where the last one ended, so that a "timestep too small" stop at a clock edge costs a retry
of that segment at a shorter maximum step, not the run (docs/failures.md). It takes 30 to 40
minutes of one core. `make mod-gateoff` runs the same on a copy of the kit's MOS cards with only
their gate-current flag off (bench/gateoff.py), for diagnosis.

`make bench B=int1_pole C=ss_cold` runs one bench at one corner while designing. `make model`
runs the real-number model (model/mash11_model.sv) at typed-in tt figures and prints its SNDR at
-6 dBFS; `make model-sweep` writes SNDR against input level (needs matplotlib); `make logic`
runs the production-test logic's bench around the model; `make flow` runs the stock OpenROAD flow
on it; `make plots RUN="..."` draws the datasheet's DC transfer and v1/v2 plots from the last
`signoff run`'s run folders. CI (`.ci/run`) installs what it needs and runs `make test`.

## Signal interface

| signal | direction | domain | description |
|---|---|---|---|
| vdd, vss | supply | 1.08-1.32 V | sg13_lv supply and ground |
| vinp, vinn | input | analog | differential input, vcm ± vin/2, full scale vin = ±0.5 V; driven from at most 100 Ω a side, the source impedance of every figure here |
| vrefp, vrefn, vcm | input | analog | references 0.80, 0.30, 0.55 V from the board (low impedance, decoupled) |
| ibias | input | analog | 10 µA into the pin from vdd, the current of every figure here; 10% low already fails the settling row at ss, 1.08 V, 85 C (below) |
| clk | input | digital | 5.12 MHz; high = sample (phi1), low = integrate (phi2) |
| rst | input | digital | high: both integrators' differential charge cleared (8 cycles suffice) |
| short_in | input | digital | high: the input is replaced by vcm (production test) |
| d1, d2 | output | digital | stage-1 and stage-2 bits; change within 20 ns after clk rises, sample on clk falling |

The input's source settles Cs1's top plates from the last DAC level back to vin in every phi1, and
its resistance adds to the input path's; a larger one leaves part of that step on Cs1, which the
digital cancellation does not expect. ibias sets every block's current. At ss, 1.08 V, 85 C the
first integrator's settling to 0.1% (row 80 ns) reads 76.5 ns at 10 µA, 82.1 ns at 9 µA and
88.9 ns at 8 µA (int1_settle on the drawn int1 with the board's ibias source set to each current,
design runs of 2026-12-25).

## Key parameters

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| supply | 1.08 | 1.2 | 1.32 | V |
| temperature | -40 | | 85 | C |
| clock | | 5.12 | | MHz |
| oversampling ratio | | 128 | | |
| signal band | | 20 | | kHz |
| full scale (differential) | -0.5 | | 0.5 | V |
| a1 = Cs1/Ci1, a2 | | 0.5 | | |
| Cs1, Ci1 per side | | 4, 8 | | pF |

Measured figures, with the run that made them, are in the table of results above and in
[docs/datasheet.md](docs/datasheet.md).

## Status

A first cut on transistors with its first integrator drawn: every analog block is a circuit of
the kit's devices, int1 is drawn (layout/int1.py: DRC clean, LVS matched, 49,679 um^2) and every
bench that holds it simulates its extraction; the other blocks are schematics (int2, OTA2 and the
clock lines with estimated wire loads). What is open is exactly what `signoff/pending` lists (CI
prints it), each row with its figure and reason.

Whole-circuit benches start from power-up (every board source ramped from 0 over 200 ns), so no
DC operating point is needed. On the kit's models as signoff loads them (PSP 103.6 with its gate
current), ngspice stops whole-circuit runs with "timestep too small" at about one clock edge in
fifty. The benches mod_dc and int1_pole and the model bench's transistor runs therefore go in
segments of four clock periods (bench/segmented.py), each a fresh ngspice started from the
previous segment's state, and a segment that stops is run again at a shorter maximum step. Each
bench prints its segments, retries, tries_max, step_backs, cpu_s and sec_per_cycle; a join's own
error and the end figures against a continuous run are in docs/runs.md.

| view | state |
|---|---|
| schematic (spice/) | all blocks; simulated at tt, ss_cold, ff_hot |
| layout, DRC, LVS, extraction | int1 drawn (layout/int1.py, signoff/int1.toml): DRC 0 and no wide-line space violation (layout/wide_space.py), LVS match, 49,679 um^2 (budget 50,000); extracted int1 in every bench; the other blocks not drawn |
| model (SystemVerilog) | model/mash11_model.sv, fed at each corner by that corner's transistor runs on the kit's models (the `model` bench) |
| production-test logic | rtl/mash_test.sv; self-checking bench and reset test around the model (logic_tb) |
| flow | the stock OpenROAD flow on rtl/mash_test.sv (flow/), slow and fast corners, 5% derate |

## Layout of the repository

| folder | what |
|---|---|
| spice/ | one block a file: hand-written subcircuits with the reasons for their sizes |
| bench/ | ngspice decks, one a bench, the command benches (segmented.py, model_bench.py, noise.py, alone.py: a block alone on phases from sources), the measurement scripts they run (`measure.py`), the generated sources with their generators (clock.inc, int2_stimulus.inc, y1_pattern.inc: `make stimulus`), check_joins.py, gateoff.py (diagnosis) and plot_runs.py |
| layout/ | int1.py (the drawing, klayout.db) and merge_fingers.py (int1's extraction with each transistor's fingers merged) |
| signoff/ | the configurations (`mash11.toml`, `int1.toml`), the lock's copies (`mash11.limits.toml`, `int1.limits.toml`), `pending` |
| model/ | the real-number model, its Icarus top, the spectrum measurement, run_model.py and the level sweep |
| rtl/, tb/ | the production-test logic and its Icarus benches (tb/spread.py: the windows' good-part spread) |
| flow/ | config.mk, constraints and the script (run_flow.py) for the stock OpenROAD flow |
| tests/ | unit tests of the measurement code, the model and its bench (the short one too), int2_fit's stimulus and post script, the logic bench's and the flow's report reading, the segmented runs and their join check, the stand-in, the layout script and the finger merge (`cases/`: own inputs), planted faults (`faults/`) |
| docs/ | datasheet, design notes on every block, bench and script (`design.md`: method, use, printed figures, timing), design-review table, failures met, long runs in CI (`runs.md`), crossings (`crossings.md`), img/ (the datasheet's plots) |
