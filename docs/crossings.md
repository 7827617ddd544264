# Crossings: each block's shortest bench at the corners the ranges allow

Outside CI (architecture §8): `signoff sim` on a copy of signoff/mash11.toml with five corners of
the project's own added (made in build/, not committed):

| corner | process | vdd | temp | res, cap |
|---|---|---|---|---|
| x_ss_hv_cold | ss | 1.32 V | -40 C | wcs |
| x_ss_lv_hot | ss | 1.08 V | 85 C | wcs |
| x_ff_lv_hot | ff | 1.08 V | 85 C | bcs |
| x_ss_pass_bcs | ss | 1.08 V | -40 C | bcs (passives against transistors) |
| x_ff_pass_wcs | ff | 1.32 V | 85 C | wcs (passives against transistors) |

Command: `signoff sim build/crossings.toml ota1_loop ota2_loop cbuf_loop clkgen_phases bias_dc
tgtest int1_settle noise --corner x_ss_hv_cold,x_ss_lv_hot,x_ff_lv_hot,x_ss_pass_bcs,x_ff_pass_wcs
--samples 0` (2026-12-23, schematic with estimated wire loads, the cbuf of docs/failures.md
"cbuf: output common mode 22 mV below vrefn"; ota2_loop rerun on the design as committed). The
noise row is at 85 C at each corner's process and supply.

| figure (row, limit) | x_ss_hv_cold | x_ss_lv_hot | x_ff_lv_hot | x_ss_pass_bcs | x_ff_pass_wcs |
|---|---|---|---|---|---|
| settling, ns (≤ 80) | 54.99 | 68.17 | 52.24 | 49.86 | 60.83 |
| ota1_pm, deg (≥ 60) | 94.1 | 85.2 | 84.8 | 75.6 | 84.0 |
| ota1_cmfb_pm, deg (≥ 55) | 98.0 | 100.2 | 91.9 | 94.3 | 89.7 |
| ota2_pm, deg (≥ 60) | see the rerun: 76.9 to 84.5 over the five | | | | |
| ota2_cmfb_pm, deg (≥ 55) | see the rerun: 83.4 to 85.8 over the five | | | | |
| cbuf_pm, deg (≥ 60) | 64.4 | 90.5 | 83.8 | 77.0 | 90.0 |
| cbuf_cmfb_pm, deg (≥ 55) | 81.5 | 78.0 | 66.5 | 92.3 | 74.5 |
| cbuf g / output CM, mV | 0.9981 / 295.1 | 0.9965 / 286.8 | 0.9954 / 286.5 | 0.9975 / 292.5 | 0.9958 / 288.0 |
| noise at 85 C, uV (≤ 14) | 13.04 | 12.47 | **16.30** | 13.89 | **14.89** |
| clk_p1b, ns (≥ 50), clkgen's delay MIMs at 2.9 um (rerun) | 52.7 | 60.4 | 70.2 | 64.6 | 57.0 |
| clk_gap, ns (≥ 1), first run (2.5 um) | 1.52 | 1.35 | **0.964** | 1.42 | 1.46 |
| clk_gap, ns (≥ 1), clkgen's delay MIMs at 2.9 um (rerun) | 1.96 | 1.73 | 1.23 | 1.79 | 1.83 |
| bias_dc error, % (no row; a few % budgeted), first run: pin 1 into a 1u/1u diode | 1.4 | **16.2** (OTA1's output 8.38 uA) | 4.5 | 3.2 | 2.0 |
| bias_dc error, %, rerun with each pin into its block's own diode | 1.38 | 0.41 | 1.10 | 0.42 | 1.94 |
| tgtest, ohm (input TG over its range) | 24-131 | 50-253 | 28-62 | 52-1454 | 23-32 |

The clkgen rows were run again on 2026-12-24 (`signoff sim build/crossings.toml clkgen_phases`
at all five corners, with build/crossings.toml remade from the configuration of that day) after
the mend below; tt, ss_cold and ff_hot then read gaps of 1.58, 2.07 and 1.54 ns and p1b widths of
62.3, 57.7 and 64.5 ns.

Mended:
- clkgen's smallest non-overlap gap was 0.964 ns at ff, 1.08 V, 85 C (row clk_gap, 1 ns): its
  three current-starved delays' MIMs went from 2.5 to 2.9 um square (~15 fF instead of ~12 with
  the gates), 1.23 ns there now; p1b's narrowest is 52.7 ns at ss, 1.32 V, -40 C (row 50).
- bias: the first leg gave 8.38 uA, 16% low, at ss, 1.08 V, 85 C, where its pin sat at 0.237 V,
  too low for the cascoded NMOS mirror. That leg was loaded by a 1u/1u PMOS diode (W/L 1), which
  no block has: the blocks' ib diodes are W/L 4 (clkgen) to 24 (OTA2). The bench was wrong, not
  the mirror: bench/bias_dc.sp now loads each pin with its block's own diode, and the rerun
  (2026-12-24, the eight corners: the five above and tt, ss_cold, ff_hot) reads at most 1.94%
  (ff, 1.32 V, 85 C), the lowest pin 0.440 V (clkgen's, at ss, 1.08 V, -40 C).

Rerun after the noise design (docs/failures.md, "Noise at ff_hot, fifth attempt": OTA1's boosters
at 10 uA, cbuf's 20-square output resistors); noise and int1_settle on the drawn int1 (its
extraction, as signoff/mash11.toml simulates it), the loop benches on their blocks' schematics:
`signoff sim build/crossings.toml noise ota1_loop cbuf_loop --corner
x_ss_hv_cold,x_ss_lv_hot,x_ff_lv_hot,x_ss_pass_bcs,x_ff_pass_wcs --samples 0` and the same for
int1_settle (2026-12-24, build/crossings.toml remade from that day's configuration):

| figure (row, limit) | x_ss_hv_cold | x_ss_lv_hot | x_ff_lv_hot | x_ss_pass_bcs | x_ff_pass_wcs |
|---|---|---|---|---|---|
| noise at 85 C, uV (≤ 14) | 10.01 | 9.90 | 12.40 | 11.29 | 11.00 |
| ota1_pm, deg (≥ 60) | 95.4 | 87.1 | 88.8 | 77.2 | 87.9 |
| ota1_cmfb_pm, deg (≥ 55) | 98.3 | 100.7 | 94.2 | 94.6 | 91.9 |
| cbuf_pm, deg (≥ 60) | 94.6 | 98.8 | 88.2 | 97.0 | 99.9 |
| cbuf_cmfb_pm, deg (≥ 55) | 96.6 | 84.8 | 75.0 | 84.5 | 85.1 |
| settling, ns (≤ 80) | 60.84 | 76.05 | 60.14 | 58.19 | 68.05 |

Settling is slowest at ss, 1.08 V, 85 C on the drawn int1 (76.05 ns; the schematic's 68.17 in the
first run above): met, with 5% margin.

The noise row, missed before at ff, 1.08 V (16.30 uV) and ff with wcs passives (14.89 uV), is met
at all five; no block misses at the crossings now.

Rerun after OTA1's boosters got their level shift and the CMFB its replica (docs/failures.md, "OTA1
lost its gain over the lower part of v1's range at the slow corners"): noise and int1_settle on
the drawn int1, ota1_loop on its schematic, `signoff sim build/crossings.toml noise ota1_loop
int1_settle --corner x_ss_hv_cold,x_ss_lv_hot,x_ff_lv_hot,x_ss_pass_bcs,x_ff_pass_wcs --samples 0`
(2026-12-25, build/crossings.toml remade from that day's configuration, 18 core-minutes). The
pole error at the two slow crossings is a row of signoff/int1.toml now (pole_error_dc_slow_1v32,
pole_error_dc_slow_85c).

| figure (row, limit) | x_ss_hv_cold | x_ss_lv_hot | x_ff_lv_hot | x_ss_pass_bcs | x_ff_pass_wcs |
|---|---|---|---|---|---|
| noise at 85 C, uV (≤ 14) | 10.37 | 10.32 | 11.81 | 11.86 | 10.28 |
| ota1_pm, deg (≥ 60) | 95.9 | 87.6 | 93.2 | 78.4 | 91.5 |
| ota1_cmfb_pm, deg (≥ 55) | 98.9 | 100.5 | 96.4 | 93.7 | 94.7 |
| OTA1's A0 in the hold network, dB | 68.0 | 60.2 | 61.5 | 63.4 | 64.8 |
| settling, ns (≤ 80) | 62.58 | 76.46 | 61.48 | 58.70 | 68.65 |

Settling is still slowest at ss, 1.08 V, 85 C (76.46 ns, 4.4% margin); every row holds at the five.

