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
| clk_p1b, ns (≥ 50) | 54.1 | 61.6 | 71.1 | 65.8 | 58.3 |
| clk_gap, ns (≥ 1) | 1.52 | 1.35 | **0.964** | 1.42 | 1.46 |
| bias_dc error, % (no row; a few % budgeted) | 1.4 | **16.2** (OTA1's output 8.38 uA) | 4.5 | 3.2 | 2.0 |
| tgtest, ohm (input TG over its range) | 24-131 | 50-253 | 28-62 | 52-1454 | 23-32 |

Where a block misses, listed in signoff/pending under `crossings` (not mended yet):
- clkgen's smallest non-overlap gap is 0.964 ns at ff, 1.08 V, 85 C (row clk_gap, 1 ns).
- bias: the OTA1 output delivers 8.38 uA, 16% low, at ss, 1.08 V, 85 C: the bench's OTA1 pin sits
  at 0.237 V, too low for the cascoded NMOS mirror's output.
- noise: 16.30 uV at ff, 1.08 V and 14.89 uV at ff with wcs passives (the row is already open at
  ff_hot).
