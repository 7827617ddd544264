# mash11 design notes

Measured figures are in [datasheet.md](datasheet.md), each with the run that made it.

## The modulator (spice/mash11.spice)

mash11.spice holds the top of the MASH 1-1 modulator (architecture §2). It is not a listed cell.
The benches `.include` it, and its leaf cells (int1, int2, comp, clkgen and bias) come from their
own files.

| output | bit | timing |
|---|---|---|
| d1 | y1, stage 1 | changes within 20 ns after clk rises, because the comparators decide at the start of phi1 |
| d2 | y2, stage 2 | as d1 |

You should sample d1 and d2 on clk falling. The digital cancellation
D[n] = y1[n-1] + y2[n] - y2[n-1] is done outside the block.

## First integrator (spice/int1.spice)

int1 is the compensated first integrator of mash11 (architecture §3, §4). On each side,
Cs1 = 4 pF (16 units) samples the input against its bottom plate and Ci1 = 8 pF (32 units)
integrates. The gain is a1 = Cs1/Ci1 = 0.5, so v1 = a1·VREF·s1 swings by ±0.25 V on each side.

| phase | top plate of Cs1 | bottom plate of Cs1 |
|---|---|---|
| phi1 | vin (p1d), or vcm when short_in is high | vrefn (p1a, the large sampling charge), then cbuf's outputs (p1b) |
| phi2 | vrefp or vrefn, selected by y1 (p2d) | the OTA input x (p2) |

In p1b, cbuf copies OTA1's held virtual ground (x) onto the bottom plates. The charge Cs1·Vx that
a plain integrator throws away each cycle is therefore given back, and the pole error cancels:
beta1 = beta0·(1 - g·(1 - rho)).

The charge into x is Cs1·[(vin - B) - (vref_sel - x)], so v1p - v1n gains a1·(vin_diff - y1·VREF)
and the state follows s1[n+1] = s1[n] + x[n] - y1[n]. Cs1p's bottom plate meets xa (the OTA's
inn), and Ci1 closes the loop from v1p to xa. The n side is connected in the same way. The common
mode of x settles to the bottom plates' vrefn (0.30 V), where OTA1's PMOS pair works (design review
R1, R5). When rst is high, v1p is shorted to v1n and xa to xb, which clears the differential charge
of Ci1.

## Compensation buffer (spice/cbuf.spice)

cbuf is the compensation buffer of int1 (architecture §4). Its second cut is a chopped DDA
follower with outp - outn = g·(inp - inn), where g is close to 1, and its output common mode at
vrefn. It is used in p1b only.

| port | connection |
|---|---|
| vdd, vss | supply |
| inp, inn | X, int1's xa and xb |
| outp, outn | to the p1b switches |
| vrefn | the output common mode |
| ib | 10 uA sunk |
| p2, p2_b | int1's phi2 phase; the chopper toggles on the falling edge of p2 |
| rst | high sets the chopper to state 0; the noise and loop benches hold it high for a known DC state |

cbuf is chopped because its output in p1b is sampled onto Cs1 and reaches the modulator's input
1:1. Its offset and 1/f noise would otherwise land in band untouched. In the first cut, about
46 uV of the 55 uV input noise was cbuf's flicker noise. The amplifier's input and output are
therefore swapped every clock period, at the end of phi2, where x has settled and cbuf's output is
not used until p1b. The
sign of the copied X is kept (two swaps), while the sign of the amplifier's own error alternates
from one sample to the next. Its offset and 1/f noise reach the input as a tone at fs/2 (a mV at
most, far out of band). Its white noise is not doubled, as an auto-zero would double it, and no
storage capacitor adds its kT/C. OTA1's X nodes see only the input chopper's four small switches
(about 20 fF of junctions) ahead of pair A's gates.

The amplifier, cbuf_amp, is built in three parts:

- Stage 1 has two identical PMOS pairs, A on the inputs and B on the outputs, summed into NMOS
  loads. The loop drives (ina - inb) - (oap - oan) to zero, so g = (gmA/gmB)·T/(1 + T).
- Stage 2 is an NMOS common source with PMOS current sources, and Miller capacitors with nulling
  resistors.
- The CMFB has two PMOS pairs that compare each output with vrefn and steer all of the stage-1
  load current.

The current at tt is 10 uA (ib diode) + 2 x 45 uA (pair tails) + 2 x 50 uA (stage 2) + 2 x 15 uA
(CMFB) = 230 uA. The chopper's logic draws current only at its edges.

| figure (cbuf_loop) | tt | ss_cold | ff_hot |
|---|---|---|---|
| power | 0.277 mW | | |
| output common mode | 292.3 mV | 292.5 mV | 288.0 mV |

## OTA1 (spice/ota1.spice)

ota1 is the PMOS-input folded-cascode OTA of the first integrator, with its switched-capacitor
CMFB. Its polarity is v(outp) - v(outn) = +A·(v(inp) - v(inn)). The input common mode is 0.30 V
(vrefn) and the output common mode is vcm.

| budget (architecture §5) | value |
|---|---|
| A0 | at least 50 dB |
| GBW | at least 40 MHz into 3.3 pF at f = 0.65 |
| tail current | at least 150 uA, with folding branches equal to the tail |
| power | about 0.45 mW at tt |
| offset sigma | at most 3 mV |
| phase margin | at least 60 deg in phi1 hold (f = 0.96, about 1.1 pF) and in phi2 integrate |
| CMFB phase margin | at least 55 deg |

It is three subcircuits, so that bench/ota1_loop.sp can break its loops with the same parts:

- ota1_amp: the amplifier. Each NMOS cascode is regulated by a one-transistor booster near weak
  inversion, which multiplies the NMOS side's output resistance.
- ota1_cmfb: the Castello SC CMFB. In steady state cmc - vrep = (outp + outn)/2 - vcm, where
  vrep comes from a quarter-scale replica of one side of the amplifier whose output drives its own
  controlled sink: the cmc at which a branch balances.
- ota1_shift: the boosters' SC level shift, built like the CMFB. A 200 fF capacitor joins each
  fold node to its booster's gate, and a 100 fF capacitor, charged to q - fref in p2 and put
  across it in p1, holds the gate at fold node + q - fref. q is a diode at the boosters' density,
  and fref = vrefn - (Vgs at four times that density - Vgs at that density).

The fold nodes therefore settle near fref, 0.20-0.24 V at every corner and crossing, whatever the
boosters' own Vgs. A booster gated by its fold node directly held it at its Vgs (0.33 V at
ss_cold, 0.14 V at ff_hot), and the outputs ran out of room below about 0.37 V at ss_cold: OTA1's
gain there fell from 876 at ±0.25 V differential to 49 at ±0.375 V, and the pole error with it
(docs/failures.md). With the level shift it reads 1,030 at ±0.375 V there (DC sweeps of the
amplifier with an ideal CMFB and level shift, design runs of 2026-12-25). The switched plates see nearly the same voltage in both phases (q against the
booster gate, fref against the fold node), so they pump little charge into the booster gates
through the drawing's parasitics.

The replica's fold node is held at fref by an NMOS cascode at fref's own bias, so vrep is a static
level. With vbref as the CMFB's reference the output common mode sat 14-27 mV below vcm in the
first cut, because the mirrors' Vds differ from their diodes', and a replica whose cascode sat on
the boosters' outputs carried their phase-to-phase swings into the CM loop (docs/failures.md).

The currents at tt are 160 uA in the tail, about 150 uA in each folding sink, 80 uA in each output
branch, 10 uA in the ib diode, 2 x 10 uA in the internal bias branches, 2 x 10 uA in the boosters,
3 x 5 uA for q and fref and 2 x 20 uA in the replica.

## OTA2 (spice/ota2.spice)

ota2 is the PMOS-input folded-cascode OTA of the second integrator, with its switched-capacitor
CMFB. It is OTA1's topology scaled down (architecture §5), with the same polarity and common
modes as OTA1.

| budget | value |
|---|---|
| power | about 0.08 mW at tt |
| A0 | at least 50 dB |
| phase margin | at least 60 deg in phi1 hold (Ci2 = 0.5 pF, f about 0.9) and in phi2 integrate (1 pF to AC ground, f about 0.33) |
| CMFB phase margin | at least 55 deg |
| offset sigma | at most 3 mV |
| settling | to about 1% in about 85 ns |

In the modulator, v2 spans ±0.47 V differential (±0.235 V a side around 0.55 V). Both output
stacks must therefore stay saturated from 0.30 to 0.80 V at ss_cold (1.08 V, -40 C). The open-loop
DC gain was read in the phi1-hold network (DC sweep, gate current off):

| differential output | ss_cold | tt | ff_hot |
|---|---|---|---|
| ±0.45 V | 1630 | 1930 | 400 |
| 0 V | 2540 | 3250 | 3440 |

The currents at tt are 20 uA in the tail, 20 uA in each folding sink, 10 uA in each output branch,
10 uA in the ib diode, 2 x 2.5 uA of internal bias, 2 x 1.25 uA in the boosters and 2 x 0.4 uA in
the level shifters. The total is about 59 uA, or about 0.07 mW.

## Stage-2 integrator (spice/int2.spice)

int2 is the stage-2 integrator of mash11 (architecture §1, §3). On each side it is built of
250 fF units: Cb = 2 samples v1, Cc(y1) = 1 and Cc(y2) = 1 are the two DACs, and Ci2 = 2
integrates. The charge into x2 in phi2 is Cb·v1 - Cc·VREF·(y1 + y2). With Cb = Ci2 and
Cc = Ci2/2, the state v2 = a2·VREF·s2 (a2 = 0.5) follows s2[n+1] = s2[n] + (s1[n] - y1[n]) - y2[n]
(Cb·a1/(Ci2·a2) = 1, Cc = a2·Ci2).

| phase | Cb's top plate | each Cc's top plate | shared bottom node |
|---|---|---|---|
| phi1 | v1 (p1d) | vcm (p1d) | vrefn (p1a) |
| phi2 | vcm (p2d) | vrefp or vrefn by its y (p2d) | the OTA input (p2) |

p1a opens first, which gives bottom-plate sampling, and OTA1 holds v1 for all of phi1. The common
mode of x2 settles to vrefn (0.30 V) as in int1. rst shorts v2p to v2n and xa2 to xb2 only.

## Comparator (spice/comp.spice)

comp is a StrongARM latched comparator with a NAND SR latch. One sits on each integrator's
output. When pc is high the comparator evaluates, and when pc is low it precharges. y = 1 when
v(inp) > v(inn) at the decision. y and y_b hold through precharge (SR latch), so the decision made
at the start of phi1 is valid in phi2.

Kickback reaches the inputs through the input devices' Cgd, which sees the d1/d2 swing. The inputs
are the integrator outputs, held by the OTA in phi1. d1 and d2 are precharged to vdd too, so the
kick is common-mode to first order and its differential part comes from mismatch only.

## Clock generator (spice/clkgen.spice)

clkgen makes the non-overlapping phases p1a, p1b, p1d, p2, p2d and pc, each with its complement,
from the 5.12 MHz clk (T = 195.3 ns; clk high is phi1 and clk low is phi2). It uses static CMOS
gates only. The sequence (architecture section 3) is as follows:

1. clk rises, p2 falls, and p2d falls after a BD delay.
2. p1a, p1d and pc rise an RD delay after the p2d line is seen low.
3. p1a lasts 30 ns (ib's current into a MIM capacitor up to an inverter threshold) and falls, and
   p1b rises an RD delay later.
4. clk falls, p1b falls, p1d falls after an FD delay, and pc falls.
5. p2 rises an RD delay after the p1d and pc lines are seen low, and p2d rises after a BD delay.

Non-overlap comes from feedback from the loaded output lines themselves, because a phase starts
only after the other phase's last line has crossed the NOR threshold, plus a delay of about
1.5 ns. RD delays rising edges only, FD falling edges only and BD both edges. C (MIM, ±10%) and
vdd/2 (±10%) move against each other at the corners (ss_cold has C high and vdd low), so the
smallest gap stays 1.5..2.1 ns from ff_hot to ss_cold (1.23 ns at ff, 1.08 V, 85 C) instead of
tripling as a gate chain would.

The p1a timer is the same idea scaled up. 10 uA flows into 0.58 pF up to about vdd/2, which gives
30 ns at tt, 33 ns at ss_cold and 28.5 ns at ff_hot (row 30 ns ± 20%).

Each output and its complement come from one node through identical two-stage drivers. The
complement's extra minimum inverter is matched by an always-on transmission gate in the true path.
ib is sunk by the bias block (10 uA). The diode xpd sets pb for every PMOS current source, and one
5 uA branch (xpn into xnd) sets nb for the NMOS current sources (6 uW static at tt).

## Bias (spice/bias.spice)

bias distributes the 10 uA reference (ibias) as four 10 uA NMOS sinks, one for each block's ib pin.

| output | block |
|---|---|
| ib_ota1 | OTA1 |
| ib_ota2 | OTA2 |
| ib_cbuf | cbuf |
| ib_clk | clkgen |

Each receiving block puts a diode-connected PMOS on its pin, so a pin sits at vdd - |Vgs,p| =
0.44..0.97 V over corners and blocks (clkgen's W/L 4 diode lowest, OTA2's W/L 24 highest). The
sinks must therefore hold 10 uA down to about 0.4 V. The mirror is a self-biased (Sooch) cascode,
with the bottom and cascode gates both on the ibias node and no extra bias branch. The block's own
current is the 10 uA reference alone (12 uW at tt). The cascodes are 12 times stronger (W/L) than
the bottom devices, so the bottom devices keep Vds = Vgs,b - Vgs,c = 0.21..0.29 V over corners. The
bottom Vds of the input and the outputs are equal by construction, so the ratio is exact to the
cascodes' output resistance. Measured with bench/bias_dc.sp (each pin into its block's diode),
every output is within 1.94% of 10 uA at tt, ss_cold, ff_hot and the five crossing corners of
[crossings.md](crossings.md).

## Small cells (spice/tg.spice, dacsel.spice, cmim4.spice)

tg is the CMOS transmission gate of the kit's sg13_lv devices, the one switch of the design.

dacsel gates a switch phase by a select bit and gives both senses for the transmission gates
(a = ph AND sel and b = ph AND sel_b, each with its complement a_b and b_b). It is used for the DAC
(ph = p2d, sel = y) and for the input short (ph = p1d, sel = short_in). Each output is a NAND2
followed by an inverter, so the complement lags its true output by one inverter delay
(about 0.1-0.3 ns), well inside the 1 ns non-overlap gaps.

cmim4 is four 250 fF cap_cmim units in parallel (1 pF), one group of the common-centroid arrays.

## The board and the clock (bench/board.inc, bench/make_clock.py)

Every whole-circuit bench puts the board around mash11 with board.inc (architecture §2 "Pins").
The deck must set `.param vdd` (signoff sets it) and tpwr > 0, the power-up ramp. Every source of
the board starts at 0 V (or 0 A) and ramps linearly with vdd to its value at t = tpwr, so the
operating point is all zeros and the run shows the start-up.

The supply vdd comes from an ideal source. Each reference comes from an ideal source behind
1 ohm, which is the impedance that the board's 100 nF decoupling (with its ESR, trace and bond
wire) leaves at the clock frequency (architecture §2). The 100 nF itself is not simulated. Behind
the reference's 10 ohm it would take about 10 us (10 time constants) to charge after power-up, and
ngspice stopped on it at the clock edges (board.inc gives the reason). ibias is 10 uA from vdd with a
10 Mohm shunt. Each deck makes its own clock (clk_s), with 1 ns edges.

bench/clock.inc holds the benches' 5.12 MHz clock as a piecewise-linear source. You regenerate it
with `python3 bench/make_clock.py > bench/clock.inc`. ngspice's PULSE source with the period
195.3125 ns met "timestep too small" (timestep 5e-21 s) at clk rising edges deep into long runs,
because the breakpoints it computes from the period drift by roundoff. A PWL source with every
edge written out as a number has no such drift. The clock is high (phi1) first from 250 ns, with
1 ns edges, for 280 periods, and then stays low. The start leaves the board's 200 ns power-up ramp
50 ns to settle before the first edge, and the decks read it as the parameter tck0.

## Benches

You run one bench at one corner while designing with `make bench B=int1_pole C=ss_cold` (add
`AT=xin=0.25` for a bench with a parameter). The target calls `signoff sim signoff/mash11.toml`
after `make layout`. The whole-circuit decks go in segments of four clock periods (see
[runs.md](runs.md)).

### int1_pole (bench/int1_pole.sp, bench/post_pole.py)

int1_pole measures the first-integrator pole error from the decay of two runs' difference
(architecture §6, design review R1, R4, second review case 2). int1 sits at its operating point
(references 0.80/0.30/0.55 V, input shorted to vcm outside int1), with its phases from the
transistor clkgen and bias. Only clk, ibias and the y1 pattern come from the bench. v1 is loaded by
int2's sampling network and a comparator as in the modulator.

Both runs start from power-up (no .ic) and follow one fixed alternating y1 pattern. They differ
only in when rst lets go. Run A lets go in cycle 8, where y1 = +1 (s1 = -1), and run B one cycle
later. From then on both runs see the same y1, so their states differ by one DAC step (A between
-1 and 0, B between 0 and +1, the same swing about zero). The DAC and every per-cycle offset cancel
in the difference, which decays as (1 - beta)^n. signoff runs the two runs in segments with
`python3 bench/segmented.py bench/int1_pole.sp bench/post_pole.py --run a:release=8 --run b:release=9`.

post_pole.py samples v1 at each clk falling edge (end of phi1, v1 held) of pole_a.txt and
pole_b.txt. It fits the difference of the runs as d0·(1 - beta)^n over 16 cycles, after 12 edges of
reset, the two releases and settling.

| printed | meaning |
|---|---|
| x_cm_v | the common mode of x |
| xcm_err_mv | its distance from vrefn |
| beta | abs(beta) |
| beta_signed | the fitted beta with its sign |
| a1_eff | the stage-1 gain from the per-cycle DAC steps |
| d0_v | the first difference of the runs |

The script exits with 1 and prints no beta when x's common mode is more than 20 mV from vrefn.

### int1_pole on int1 alone (bench/int1_pole_alone.sp, bench/alone.py, bench/phases.inc)

signoff/int1.toml judges the pole error on the drawn int1 by itself, so its int1_pole bench holds
no other cell of the library. Everything that clkgen, bias and comp give int1 in the modulator
comes from the bench:

| int1 pin | driven by |
|---|---|
| p1a ... p2d_b (ten lines) | one PULSE source a line through a two-inverter driver (1.5/3 um into 6/12 um, clkgen's last stages) |
| y1, y1_b | the y1 pattern of int1_pole.sp through drv and drvn (board.inc) |
| ib_ota1, ib_cbuf | 10 uA sunk out of each pin, ramped with vdd over tpwr |
| vinp, vinn | vcm through 100 ohm, short_in low |
| rst | rst_s through drv, released in cycle 8 (run A) or 9 (run B) |

v1 is loaded by int2's sampling network as in int1_pole.sp and by comparator 1's input stage
(tail, input pair and drain precharge of spice/comp.spice, the subcircuit comp_input of
bench/comp_input.inc, which int2_fit loads v2 with too), both in bench/int1_load.inc, which
int1_pole_dc includes too. The tail is
driven by pc from its own source and driver. The board's references and clock come from
board.inc and clock.inc, and its unused ibias pin is tied to vdd. The two runs, their segments and
post_pole.py are those of int1_pole.

Every line's rising and falling edge is placed at the time that clkgen gives it, measured from
clk rising at vdd/2. The times come from `signoff sim signoff/mash11.toml clkgen_phases --corner C
--samples 0` at commit fecfc21 (tt, ss_cold, ff_hot) and are kept as a table in
bench/alone.py. The sources and drivers are in bench/phases.inc, which int2_fit includes too. The
script takes the deck, its post script and its runs as arguments:

    python3 bench/alone.py bench/int1_pole_alone.sp bench/post_pole.py --run a:release=8 --run b:release=9

It reads the corner from $SIGNOFF_CORNER, writes
header_phases.spice into the run folder (signoff's header and the corner's .param lines), and runs
bench/segmented.py with that header. The drivers' delay is taken out by one lead a corner (0.243,
0.300 and 0.210 ns), the mean over every line on this bench's own pins. The edges at the pins have
10-90% times of 0.04-0.24 ns, against clkgen's 0.07-0.17 ns in its own bench, because the lines
carry their real loads here.

After the runs the script checks every edge at the pins that the deck records (phases.txt of each
run) against the table over cycles 2-27 and prints the largest distance as phase_err_ns. A line
that the table does not hold, or a record with no line, is refused. It exits with 1 when that is over 0.1 ns. p2_b
(the largest load) and pc (the smallest) are the farthest from the mean lead.

You run it at one corner with `signoff sim signoff/int1.toml int1_pole --corner tt` after
`make layout`. In the CI run of commit b9df57d (SIGNOFF PASS) it read:

| corner | beta_signed | a1_eff | xcm_err_mv | phase_err_ns | loop bench beta_signed, a1_eff (same run) |
|---|---|---|---|---|---|
| tt | +1.13e-4 | 0.50011 | 11.54 | 0.062 | +1.11e-4, 0.5001 |
| ss_cold | +1.69e-4 | 0.50069 | 10.03 | 0.092 | +1.80e-4, 0.5007 |
| ff_hot | +8.22e-5 | 0.49999 | 15.93 | 0.043 | +9.24e-5, 0.5000 |

Each corner took 205-222 s of CPU (16 segments, 3.4-3.7 s a cycle, no retries), within 1.1e-5 of
the loop with the transistor clkgen. The bench differs from the loop in the bias currents (exactly
10 uA here, within 1.94% in the bias block), the comparator (input stage only) and the phases'
loads.

### int1_pole_dc (bench/int1_pole_dc.sp, bench/post_pole_dc.py, bench/make_pattern.py)

int1_pole_dc measures the pole error over the range of v1 that stage 1 uses at a DC input. It is
int1_pole on int1 alone (the same sources, drivers, load, two runs and segments, through
bench/alone.py) with two changes. The input sits at vcm ± xin/4 from the driver's 100 ohm, and
y1 follows stage 1's own decisions at that input: cycle k gives y1 = +1 where
floor(k·dens) - floor((k - 1)·dens) = 1, with dens = (1 + xin)/2, which is the loop's pattern from
s1 = 0 at cycle 8, where run A leaves reset. Run A's v1 therefore follows the loop's own
trajectory, and run B's lies one DAC step above it. At -0.5 FS the pattern has period 4 and the
runs cover -0.37..+0.05 V and +0.01..+0.42 V at tt; at +0.25 FS it has period 8 and they cover
-0.17..+0.30 V and +0.01..+0.48 V (CI run of commit b9df57d). bench/make_pattern.py writes the source (bench/y1_pattern.inc, 60 cycles, then held;
`make stimulus`).

post_pole_dc.py samples v1 at 33 clk falling edges after the first 12 (four periods of the +0.25
pattern) and fits log|d[n]| of the runs' difference with one slope and one offset for each phase of
the pattern (measure.pole_error with the pattern's period, found by measure.pattern_period). The
per-phase offsets take out the part of the difference that repeats with the pattern, and the slope
is the decay per cycle averaged over it.

| printed | meaning |
|---|---|
| beta, beta_signed | abs(beta) and the fitted beta with its sign |
| period | the y1 pattern's period |
| x_cm_v, xcm_err_mv | x's common mode and its distance from vrefn (refused beyond 20 mV, as int1_pole) |
| v1_cm_v, v1_cm_err_mv | OTA1's output common mode at the fitted edges, and its distance from vcm |
| v1_a_min_v ... v1_b_max_v | the range of v1 in each run |

signoff/int1.toml runs it at xin = +0.25 and -0.5 at the three corners (row pole_error_dc) and at
ss_cold with vdd = 1.32 V and with 85 C (rows pole_error_dc_slow_1v32, pole_error_dc_slow_85c),
and holds the output common mode within 10 mV of vcm (row v1_cm). bench/alone.py keeps clkgen's
edges for those two crossings beside the corners' (read from clkgen_phases with `--at`), and names
a run away from its corner's own supply and temperature by what differs ("ss_cold temp=85").

### int2_fit (bench/int2_fit.sp, bench/post_int2_fit.py, bench/make_int2_stimulus.py)

int2_fit is the stage-2 counterpart of the pole bench: int2 alone (its schematic), its update
fitted as mod_dc's post script fits it on the whole modulator,

    v2[n+1] = p*v2[n] + gb*v1[n] - g1*VREF*y1[n] - g2*VREF*y2[n] + c

(ideal p = 1, gb = Cb/Ci2 = 1, g1 = g2 = Cc/Ci2 = 0.5, VREF = 0.5 V), over 20 cycles from rst's
release in cycle 8, 30 cycles in all (6.1 us). Its phases come from bench/phases.inc at clkgen's
edges, through bench/alone.py as for int1 alone:

    python3 bench/alone.py bench/int2_fit.sp bench/post_int2_fit.py

| int2 pin | driven by |
|---|---|
| p1a ... p2d_b (eight lines) | bench/phases.inc, checked at the pins against clkgen's table |
| v1p, v1n | PWL sources behind 100 ohm around vcm: held in phi1, moved 20-40 ns after clk falls (int1 integrates in phi2) |
| y1, y2 and complements | PWL sources through drv and drvn, changing 10 ns into phi1 (the latches decide 4.4-7.8 ns after clk rises) |
| ib_ota2 | 10 uA sunk out of the pin, ramped with vdd |
| rst | rst_s through drv, released 2 ns into phi1 of cycle 8 |

v2 is loaded by comparator 2's input stage (comp_input, bench/comp_input.inc, as int1_pole_alone.sp
loads v1). The loop is open: y2 does not follow v2 in the circuit but a table.
bench/make_int2_stimulus.py draws v1 (within +-0.25 V differential, as stage 1's output spans)
and y1 with a fixed seed, and sets y2 to the sign of the ideal stage's v2. It takes the first seed
(182) for which the ideal stage and stages with gb = 0.75 and 0.5 or with g1, g2 = 0.45/0.55 keep
v2 within +-0.45 V, both decisions change, and the fit's columns are well conditioned (condition
number under 20). It writes bench/int2_stimulus.inc (`make stimulus`; tests/test_int2_fit.py
checks that the committed file is the generator's output), with the cycle counts as .param release
and updates, from which the deck sets rst's release and the run's end; post_int2_fit.py takes
UPDATES and VREF from the generator itself.

post_int2_fit.py samples v1, v2, y1 and y2 at the 21 clk falling edges after rst's release, fits
the update with measure.fit_stage2 and prints s2_p, s2_gb, s2_g1, s2_g2, s2_fit_rms_mv,
s2_pole_err, s2_gain_err (measure.stage2_lines, which post_mod_dc prints too) and v2_max_mv.

It has no bench of its own in signoff/mash11.toml: it runs inside the short model bench (below),
which is what the rows judge. At tt on the design run of 2026-12-25 (`signoff sim` with a bench
entry of its own, not committed) it read p 0.99936, gb 0.99879, g1 0.49942, g2 0.49943, fit
residual 5 uV, in 34 s of CPU (8 segments, no retry): a largest gain error of 0.12%, against
0.12-0.26% (s2_gain_err, the worse of the two runs at each corner) in the whole-modulator fits of
the CI run of 93d60dc. With the planted fault (one Cb unit's top plate
on vcm) it read gb 0.74916 and the rest unchanged.

### int1_settle (bench/int1_settle.sp, bench/post_settle.py)

int1_settle measures the first integrator's settling after the largest feedback step (architecture
§6, budget R7). int1 runs with the transistor clkgen and bias, loaded by int2 and a comparator, and
starts from power-up.

1. rst holds the differential charge at zero for 8 cycles.
2. One cycle with the input at vcm (x = 0) and y1 = -1 brings v1 to +0.25 V differential (s1 = +1).
3. The input goes to x = -1 (vinp = 0.30 V, vinn = 0.80 V), and y1 stays -1 for two more cycles.
   x - y = 0, so v1 stays.
4. y1 goes to +1, so the next phi2 integrates x - y = -2 and v1 steps by -0.5 V differential. This
   is the full-scale feedback step, after the wrong-way kick through Ci1 at p2d.
5. That phi2 is held 400 ns, and its end is the final value.

post_settle.py reads settle.txt (time, p2d, v1d). t0 is the last rising edge of p2d, where
integration starts, and the step is the final value minus v1d(t0).

| printed | meaning |
|---|---|
| t_settle_ns | from p2d rising to within 0.1% of the step for good |
| step_v | the step |
| t_settle_1pct_ns | to 1%, for a reader |

### mod_dc (bench/mod_dc.sp, bench/post_mod_dc.py)

mod_dc runs the whole mash11 on transistors at a DC input (architecture §6). rst is held for 8
cycles, and d1 is then counted over the next 256 cycles, sampled on clk falling, at the DC input
xin (of full scale, so vin = xin·0.5 V differential). The ideal count of ones is 128·(1 + xin). The
deck runs in segments (bench/segmented.py). `make` runs it at tt and xin = +0.25.

post_mod_dc.py reads mod_dc.txt (time, clk, d1, d2, rst, v1d, v2d) and the input xin
($SIGNOFF_XIN). d1 and d2 are sampled at the 256 clk falling edges after rst falls.

| printed | meaning |
|---|---|
| ones1, ones2 | the ones of d1 and d2 |
| ones1_err | abs(ones1 - 128·(1 + xin)) |
| td_d1_ns | the longest delay from clk rising to a d1 edge |
| t_first_d1_ns | the first d1 rising edge after rst falls (the loop is alive) |
| s2_p, s2_gb, s2_g1, s2_g2 | the fitted stage-2 update (second review case 1) |
| s2_fit_rms_mv | the fit's residual |
| s2_pole_err | abs(1 - p) |
| s2_gain_err | the largest relative error of gb (ideal 1), g1 and g2 (ideal 0.5 each) |
| y1_wrong, y2_wrong | the counted decisions whose sign differs from their comparator's input (v1, v2 sampled with the fit) |
| y1_wrong_out, y2_wrong_out | those of them beyond 10 mV, outside the comparators' offset (sigma 3.4 mV) |
| y1_wrong_max_mv, y2_wrong_max_mv | the largest such input |
| late_edges, late_max_ns | the d1 and d2 edges more than 20 ns after clk rises, and the latest |
| power_mw | the mean power from supply, ibias and the three references, from rst's release to the record's end |

The segmented bench (bench/segmented.py) prints the run's time.

A decision settles 4.4-7.8 ns after clk rises at every corner. A comparator's latch that flips
inside one long simulator step changes d1 tens of ns later, and the decision then disagrees with a
v1 far outside the offset (docs/failures.md). late_edges counts that signature, and the rows
latch_late and latch_late_model hold it at 0 in every whole run.

### cbuf_loop (bench/cbuf_loop.sp)

cbuf_loop measures cbuf's loop gain, differential and common mode, in the p1b-loaded and idle
networks. The loop is broken with Tian's method at the feedback nodes of cbuf_core (pair B and the
CM-sense gates). cbuf_core's chopper is held in state 0 (rst high, p2 low, as in p1b). State 1 is
the same amplifier with its input and output swapped outside the loop. Four AC runs inject a DM
voltage, a DM current, a CM voltage and a CM current. The loop gain is
T = -1/(1 - 1/(2(Iv·Vi - Vv·Ii) + Vv + Ii)), checked against an ideal loop with a known answer.
Each margin is read at every downward unity crossing (phase unwrapped, crossing interpolated in
log-magnitude), and the lowest counts.

| printed | meaning |
|---|---|
| pm_deg | the lower DM margin of the two networks |
| cmfb_pm_deg | the lower CM margin |
| pm_deg_*, fc_mhz_*, a0_db_* | each network's margin, crossover and DC loop gain |
| g | the closed-loop DM gain at DC, from ±5 mV at the input |
| cm_out_mv | the output common mode (target vrefn = 300 mV) |
| power_uw | one cbuf |
| rho_50ns, rho_35ns | the unsettled part of the charge on Cs1 (v(bp) - v(tp), differential) 50 ns and 35 ns after a 2 mV differential step at the held input, with the p1b switches closed |
| rho_max_after_50ns, rho_max_after_35ns | the largest error from that time on (ringing can cross zero at the sampling instant) |

### cbuf_offset (bench/cbuf_offset.sp)

cbuf_offset measures the input offset of the chopped cbuf, signed, in each chopper state and as it
reaches the input. The inputs are shorted at the X common mode (0.30 V), and each output carries
its idle load (the open p1b switch's junctions and wire, about 40 fF). cbuf swaps its amplifier's
input and output at each falling edge of p2, so its own offset comes out with alternating sign:
outp - outn = g·(inp - inn) + (-1)^n·vos. What reaches the modulator's input in band is the mean of
two consecutive samples, and the alternating part is a tone at fs/2.

The bench first finds the closed-loop gain g from ±5 mV at the input (DC, chopper held in state 0
by rst). A transient then runs with rst released and p2 clocked at 5.12 MHz (high in the second
half of each period, as phi2). The differential output is read at the end of two consecutive phi1
(where p1b samples it) and divided by g. A positive offset lifts outp above outn.

| printed | meaning |
|---|---|
| vos_state0_mv, vos_state1_mv | each chopper state's offset |
| vos_cbuf_mv | their mean, the offset that reaches the input (about 0 with chopping) |
| vos_chop_mv | half their difference, the amplitude of the fs/2 tone at the input |
| g_offset | the closed-loop gain |

### ota1_loop and ota2_loop (bench/ota1_loop.sp, bench/ota2_loop.sp)

These benches measure an OTA's loop gain, differential and common mode, in the phi1-hold and
phi2-integrate networks. They use Middlebrook's double injection (voltage, then current) at the
break, combined as T = (Tv·Ti - 1)/(Tv + Ti + 2), so both sides keep their loading and the
operating point stays. The differential loop is broken at both OTA inputs and injected in
antiphase. The CM loop is broken at the CMFB output (cmc, between the CMFB and the sink gates of the
amplifier, the two halves of the OTA).

At DC, every node that the switched capacitors leave floating gets its operating value through a
1 TH inductor (open at AC). The inputs come from vrefn (0.30 V, the operating input common mode),
and cmc comes from a bench servo that holds the output common mode at vcm. The deck holds four
copies of the DUT, {hold, integrate} x {differential probe, CM probe}.

| printed | meaning |
|---|---|
| pm_deg, cmfb_pm_deg | the lower differential and CM margins of the two networks |
| pm_hold_deg, pm_int_deg, ugf_hold_mhz, ugf_int_mhz | the differential margin and crossover in each network |
| cmfb_pm_hold_deg, cmfb_pm_int_deg, cmfb_ugf_hold_mhz, cmfb_ugf_int_mhz | the same for the CM loop |
| a0_db, a0_int_db | the open-loop DC gain in each network |
| t0_hold_db, t0_int_db, cmfb_t0_hold_db, cmfb_t0_int_db | the DC loop gains |
| vocm_hold_v, vocm_int_v, vicm_v | the operating output and input common modes |

A missing crossover leaves its figure at -1, which fails the row.

### ota_offset (bench/ota_offset.sp)

ota_offset measures the signed input offsets of OTA1 and OTA2. Each OTA runs open loop with its
inputs at the operating common mode (vrefn = 0.30 V) and a slow differential ramp from -12 mV to
+12 mV and back to -12 mV. Its SC CMFB is clocked by real phases (the bench clock through 50 ohm,
1 ns edges), and its outputs are loaded as in operation. The offset is the input at which the
differential output crosses zero.

| printed | meaning |
|---|---|
| vos1_mv, vos2_mv | the offsets of OTA1 and OTA2 |
| lag1_mv, lag2_mv | half the difference of the rising and falling crossings |
| p_ota1_mw, p_ota2_mw | each OTA's supply power over the settled periods before the ramp |

### gate_leak (bench/gate_leak.sp)

The stand-in runs of the whole modulator (bench/gateoff.py) use the kit's MOS cards with the gate
current off. gate_leak measures, with the gate current on, what flows into the nodes that nothing
drives but capacitors and gates. These are OTA1's and OTA2's virtual grounds (x), their CMFB
control nodes (cmc) and a comparator's inputs. Each node is held at its operating voltage by a
source, and the source's current is the node's whole DC leakage (gate tunnelling of every device
whose gate, channel or overlap meets the node, and the junctions of the switches on it). The bench
reads both phases, the phi1 configuration (comparator evaluating, pc high) and the phi2 one (pc low,
precharge), with the switches held by DC levels as bench/noise.py holds them. The row temperature is
85 C.

| printed | meaning |
|---|---|
| ileak_x1_na, ileak_cmc1_na, ileak_x2_na, ileak_cmc2_na, ileak_comp_na | the largest magnitude over both phases, in nA |
| err_x1_uv | OTA1's x leakage over one period (195.3 ns) as charge on Cs1 (4 pF), the input voltage it stands for if all of it were differential |

### tgtest (bench/tgtest.sp)

tgtest reads the on-resistance of int1's input switch (spice/tg.spice, wn = 40u) with 10 uA forced
through the closed gate at 0.30, 0.45, 0.55, 0.65 and 0.80 V. No row uses it. It is a design bench
for the input path's time constant, which you run with `make bench B=tgtest C=ss_cold`.

## Noise estimate (bench/noise.py)

noise.py estimates the input-referred in-band noise of the first integrator from .noise. signoff
runs it as a command bench, which reads SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST and
SIGNOFF_TEMP.

ngspice has no periodic noise analysis and its devices are silent in transient. The noise of this
clocked circuit is therefore estimated from two .noise runs of int1, with its switches held in one
phase each (the phases from DC levels, everything else as in the modulator).

| run | switches on | output |
|---|---|---|
| phi1 | p1b and p1d | the voltage sampled across Cs1, (tp - bp) - (tn - bn), when p1b opens. It holds the input switch's and the bottom switch's kT/C, cbuf's noise and OTA1's noise copied by cbuf. |
| phi2 | p2 and p2d | the voltage across Ci1, (v1p - xa) - (v1n - xb), whose charge is what the integrator keeps when p2 opens, referred to the input by a1. v1 itself also moves with x above OTA1's bandwidth, which carries no charge. |

Each device's density is computed over 1 Hz..1 GHz and folded into the 20 kHz band
(bench/measure.py fold_inband). Below the band edge it stays, and above fs/2 it folds with weight
1/OSR. How it folds depends on what the circuit does to it:

- cbuf's devices are chopped at fs/2, because cbuf swaps its inputs and outputs every sample. Their
  1/f noise and offset move to fs/2, and what lay near fs/2 moves into the band
  (measure.chopped_inband).
- OTA1's devices count only above fs/2. Their slow part (offset, 1/f) is copied onto the bottom
  plates in phi1 and cancelled in phi2 by the compensation's correlated double sampling.
- Every other device (the switches) counts whole.

phi2 counts only what lies above fs/2. The static phi2 network integrates charge noise into X with
no end (its density rises as 1/f^2 below about 100 kHz), while the real circuit lives in phi2 for
half a period. Its slow part is OTA1's offset and 1/f noise, which the compensation samples in phi1
and cancels. The two phases are added as independent.

Sampled kT/C appears in these runs as the switches' thermal noise integrated over their RC
bandwidth. As a check, the script computes the bare kT/C floor of Cs1 from the netlist's capacitors
(two samplings a side) and fails if the .noise estimate comes out below it.

At DC, the nodes that the switched capacitors leave floating get their operating point through
1 TH inductors (open at every frequency that counts). OTA1's inputs come from vrefn, and OTA1's
CMFB control (cmc) comes from a servo that holds v1's common mode at vcm, as the clocked CMFB does.
The bench resistors (the references' 10 ohm, the source's 100 ohm) are noiseless because they are
the board's.

| printed | meaning |
|---|---|
| vn_uv | the input-referred noise, differential, rms, in band |
| vn_phi1_uv | its phi1 part |
| vn_phi1_cbuf_uv, vn_phi1_ota1_uv, vn_phi1_other_uv | the phi1 part of cbuf, OTA1 and the other devices |
| vn_phi2_uv | its phi2 part |
| ktc_uv | the kT/C of Cs1 |
| a1 | Cs1/Ci1 from the netlist |

## Stand-in without gate current (bench/gateoff.py)

gateoff.py runs a whole-circuit deck on a copy of the kit's low-voltage MOS models with only the
gate-current flag off (swigate = 0). It is the stand-in for the locked rows whose runs ngspice
stops. With the kit's models as signoff loads them (PSP 103.6, swigate = 1), ngspice stopped the
whole-modulator transients with "timestep too small" 0.3 ns into a clk edge, in run after run and
at a different edge with every change of circuit or tolerance. With the gate current off in a copy
of the low-voltage cards, those runs went through ([failures.md](failures.md), "whole-circuit
runs"). What the stand-in leaves out, the gate leakage on the design's high-impedance nodes, is
measured on its own by bench/gate_leak.sp.

It is a command bench of signoff, which sets SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST,
SIGNOFF_VDD and one SIGNOFF_<PARAMETER> for each `at` parameter of the rows:

    python3 bench/gateoff.py bench/mod_dc.sp bench/post_mod_dc.py

`make mod-gateoff` runs mod_dc this way. In SIGNOFF_DIR the script works in these steps:

1. It copies the kit's cornerMOSlv.lib and sg13g2_moslv_*.lib from $PDK_ROOT (never into the
   project) and sets every swigate = 1.0 there to 0.0. It fails unless it found some.
2. It writes the corner's header with that copy in place of the kit's.
3. It checks by a .op of one NMOS and one PMOS that the copy's gate current is below 1% of the
   kit's.
4. It joins header, netlist and the deck's body into run.sp, with the deck's own .include lines
   made absolute and its parameters set last.
5. It runs ngspice in that folder into run.log, then the post script there.

It prints the deck's and the post script's "name = value" lines. It exits non-zero when ngspice
reports an error or stops, when the post script fails, or when neither printed a figure.
bench/model_bench.py --gateoff runs its decks through the same functions.

## The model bench (bench/model_bench.py)

The `model` bench is the command bench of the mash11 model (architecture §6, §7, design review
R18, R20). At one corner it measures on transistors what the real-number model takes, runs the
model with it, and compares the model's stage-1 ones with fresh transistor runs. signoff sets
SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_VDD, and PDK_ROOT must be set:

    python3 bench/model_bench.py [--gateoff] [--jobs N]

| option | effect |
|---|---|
| --gateoff | runs every transistor deck (pole, both mod_dc runs, both offsets) on the stand-in of bench/gateoff.py, for diagnosis. The noise stays on the kit's models in both cases, as it is a .noise analysis. |
| --jobs N | runs up to N side by side. Runs go one after another by default, and signoff/mash11.toml gives 3 (both mod_dc runs and the pole runs at once). |

| run | what |
|---|---|
| pole | bench/int1_pole.sp and bench/post_pole.py, its two runs in segments (bench/segmented.py): beta_signed, a1_eff (and beta, xcm_err_mv) |
| mod_p25, mod_m50 | bench/mod_dc.sp and bench/post_mod_dc.py at xin = +0.25 and -0.5, in segments: ones1 (the transistor counts the model is held to), stage 2's fit, power |
| noise | bench/noise.py at the corner's process and supply but at 85 C, the specification's noise temperature (the corner's header with its .temp line set to 85). At ss_cold the corner's -40 C would read about 2 uV less (design review R18). |
| cbuf_offset, comp_offset | bench/cbuf_offset.sp and bench/comp_offset.sp at the corner, nominal (no mismatch) |
| model | model/run_model.py with those figures (about 7 s) |

Each run has its own subfolder of $SIGNOFF_DIR. Nothing is shared with other benches or cached.

| model parameter | taken from | why |
|---|---|---|
| BETA1 | int1_pole's beta_signed | signed, because an overcompensated stage leaks with abs(beta) (R4) |
| A1_EFF | int1_pole's a1_eff | |
| S2_* | the mean of the two mod_dc runs' stage-2 fits | Both fit the same linear update of the same circuit, and the -6 dBFS record that the model runs swings across both inputs, so the mean stands for the range the signal covers and halves each fit's own scatter. The fit's constant term (OTA2's offset, the comparator's at v2) is not taken, because stage 2's loop absorbs a constant in v2 and its density follows stage 1's error. |
| VOS_IN | minus cbuf's offset as it reaches the input (cbuf_offset's vos_cbuf_mv, the mean of its two chopper states) | cbuf copies X onto Cs1's bottom plates, and in phi2 stage 1 integrates a1·((vin - vdac) + (X - B)), so a B lifted by vos reads as vin - vos. OTA1's offset is left out. cbuf samples it onto the bottom plates in phi1 and phi2 cancels it (correlated double sampling). (1 - g) of it remains, with g ≥ 0.99, and at the nominal corner the offset itself is the systematic part only (no mismatch). |
| VOS_C1, VOS_C2 | comp_offset's vos_mv (volts differential, positive means y = 1 needs inp - inn above it) | the one comparator cell at both places. OTA2's offset is not in the model, because it acts in stage 2's v domain as the fit's constant term above. |
| VN_UV | the noise bench's vn_uv at 85 C | |

The bench prints one "name = value" a line, in this order:

| printed | meaning |
|---|---|
| sndr_db, agree_p25, agree_m50, sqnr_gap_db | the model's figures (see run_model.py below) |
| noise_temp_c, vn_uv | the noise run's temperature and figure |
| beta, beta_signed, a1_eff, xcm_err_mv | int1_pole's figures |
| ones1_err_p25, ones1_err_m50, ones1_p25_tran, ones1_m50_tran | the transistor counts and their errors |
| power_mw | from the +0.25 run |
| s2_pole_err, s2_gain_err | the worse of the two mod_dc runs |
| late_edges | the late latch outputs of the two mod_dc runs together |
| sec_per_cycle | the slower of the two mod_dc runs |
| segments, retries, tries_max, cpu_s | the segmented runs together |
| s2_p, s2_gb, s2_g1, s2_g2, vos_cbuf_mv, vos_comp_mv | what the model took |
| ones1_p25_model, ones1_m50_model, sqnr_db, sqnr_ideal_db | the model's own counts and SQNR |

It prints nothing and exits non-zero when a simulation fails (a segment that stops at every maximum
step, or any other ngspice error), when a post script fails, or when a figure that it needs is
missing.

### The short bench (--short, bench model_short)

    python3 bench/model_bench.py --short [--jobs N]

runs, in place of the whole runs, int1_pole on int1 alone (bench/int1_pole_alone.sp through
bench/alone.py, as signoff/int1.toml runs it) and int2_fit, with the same noise and offsets, and
runs the model on them (design review R24, R31). The model's S2_* come from int2_fit's one fit;
BETA1 and A1_EFF from the pole bench on int1 alone; the rest as in the table above. There are no
transistor counts, so run_model prints no agreement. It prints sndr_db, sqnr_db, sqnr_ideal_db,
sqnr_gap_db, noise_temp_c, vn_uv, beta, beta_signed, a1_eff, s2_p, s2_gb, s2_g1, s2_g2,
s2_pole_err, s2_gain_err, vos_cbuf_mv, vos_comp_mv and the two segmented runs' segments, retries,
tries_max and cpu_s together. --gateoff is refused with --short.

signoff/mash11.toml runs it as the bench model_short (cells int1 and int2, --jobs 2) under its own
row sndr_short (at least 80 dB, the specification's SNDR limit). The planted fault
int2_cb_unit_on_vcm (tests/faults/int2_cb_unit_on_vcm.patch) puts one of stage 2's four Cb units'
top plate on vcm, which int2_fit reads as gb near 0.75. Its figures at each corner are in
docs/runs.md.

## Measurement code (bench/measure.py)

measure.py holds the measurements of the mash11 benches. It reads ngspice's wrdata files, samples
logic on clock edges, counts ones, and finds the pole error from a decaying difference, the
settling time and the noise folding. Each function refuses input that it cannot measure (it raises
MeasureError) rather than return a number, so a check that can't run fails.

## Datasheet plots (bench/plot_runs.py)

plot_runs.py draws the plots for the datasheet from the whole-modulator runs of a `signoff run` (or
`signoff sim`):

    python3 bench/plot_runs.py build/signoff/mash11/spec --corner ss_cold --out docs/img --run "RUN"

`make plots RUN="..."` runs the same. RUN names the run that made the folders, and the plots
carry it.

| plot | what |
|---|---|
| dc_transfer.png | stage-1 ones density (ones in 256 counted cycles / 256) against the DC input, at tt: mod_dc's sweep and the model bench's +0.25 and -0.5 runs, with the ideal (1 + xin)/2 |
| v1v2_cycle.png | v1 and v2 (differential) over two clock periods at one corner, from the model bench's +0.25 run there, with clk |

The script reads the run folders that signoff leaves (SPEC/<bench>/<where>/), each with its
command.log or post.log (the figures printed) and mod_dc.txt (bench/mod_dc.sp's wrdata). A missing
folder or figure, or a record it can't read, stops it with an error.

## Real-number model (model/mash11_model.sv)

mash11_model is a real-number model of the mash11 MASH 1-1 modulator (architecture §1, §7) for
chip simulation in Icarus (iverilog -g2012). Its ports and their order are the transistor top's
(spice/mash11.spice). The analog pins are reals in volts, and ibias is in amperes. vss, vcm and
ibias are pins only. The model is normalised to VREF = vrefp - vrefn (0.5 V), x = vin/VREF and
y = +1 or -1, and each update equation is written above the line that implements it.

| parameter | meaning |
|---|---|
| BETA1 | the signed stage-1 pole error (int1_pole's beta_signed) |
| A1_EFF | the stage-1 gain, (1 - alpha1) = A1_EFF/0.5 |
| S2_P, S2_GB, S2_G1, S2_G2 | stage 2 as bench/post_mod_dc.py fits it from mod_dc |
| VOS_IN | the input-referred offset, volts differential |
| VOS_C1, VOS_C2 | the comparator offsets at v1 and v2 |
| VN_UV | the input-referred in-band noise, uV rms differential |
| SEED | the noise's seed |

The timing is the transistors'. clk high is phi1 (sample) and clk low is phi2 (integrate). Both
comparators decide at clk rising on the states left by the last phi2. d1 = (y1 > 0), d2 = (y2 > 0)
and d follow TD_NS later, so you sample them on clk falling. The input is taken at clk falling (the
top plates open at the end of phi1), and both integrators update in phi2. Stage 2 integrates the v1
that it sampled in phi1, the value before stage 1's update. Each state is held within ±0.5 V
differential (the OTAs' swing, ±0.25 V a side).

rst high clears both integrators, as the transistors short v1p to v1n and v2p to v2n. The
comparators go on deciding on the cleared states, so d1 and d2 are known (0 with offsets ≥ 0). When
rst rises, d1 = d2 = 0 and d = -1 at once. short_in high takes x = 0 (the input replaced by vcm).
The input offset and noise stay, as they arise inside int1. d1, d2 and d are unknown (x) while vdd
is under VDD_MIN or vrefp is not above vrefn, so you must drive the supply and the references.

## Model top (model/tb_model.sv)

tb_model is the Icarus top around mash11_model. Its parameters come from the command line, for
example:

    iverilog -g2012 -s tb_model -Ptb_model.BETA1=-1.27e-5 -Ptb_model.AMP=0.501 \
             -Ptb_model.OUT='"rec.txt"' -o tb.vvp model/tb_model.sv model/mash11_model.sv
    vvp -n tb.vvp

The board is as in the transistor benches: vdd 1.2 V, vrefp/vrefn/vcm 0.80/0.30/0.55 V and ibias
10 uA. The input is vinp/vinn = vcm ± vin/2 with vin = x·(vrefp - vrefn) and
x = XIN + AMP·sin(...). clk runs at 5.12 MHz, high first. rst is high from t = 0 until 2 ns after
clk's 9th rising edge (8 cycles after the first, as in bench/mod_dc.sp). The input of cycle k is set
1 ns after its clk rising edge, and the model takes it at clk falling.

The top writes one line a sample, "d1 d2 D", sampled on clk falling. It writes NREC lines from the
NSETTLE-th clk falling edge after rst falls. With NSETTLE = 0 the first line is the decision made on
the cleared state, so the 256 lines at NREC = 256 are the cycles that bench/post_mod_dc.py counts.
With START = k > 0, the first PREROLL cycles after rst take a seeded random DC input (uniform in
±0.5 of full scale, a new value every 8 cycles, seed k) before the sine and the settling stretch
start. This gives a seeded start state of both integrators (design review R11). A sine of FCYC
cycles in NREC samples starts at phase 0 with the settling stretch, so it is coherent with the
record.

## Running the model (model/run_model.py)

run_model.py runs the mash11 model (model/mash11_model.sv, in Icarus through model/tb_model.sv)
with the parameters that block simulations measured. `make model` runs it at the tt figures of the
design runs. The flags are the model's parameters in lower case (--beta1, --a1_eff or --a1-eff and
so on). Each run compiles model/tb_model.sv with its parameters (iverilog -P) in --workdir and runs
vvp there, with at most --jobs runs at a time. A failed compile or simulation, or a record that
model/spectrum.py refuses, exits non-zero. The script prints one "name = value" a line:

| printed | meaning |
|---|---|
| sndr_db | SNDR at -6 dBFS and 5 kHz, over 68608 samples after rst and 1024 settling cycles, with the noise on (model/spectrum.py) |
| sqnr_db | the same with the noise off, over 4 seeded start states (design review R11: a seeded random DC input for 64 cycles after rst, then 1024 settling cycles). It is the ratio of the 4 runs' mean signal power to their mean in-band noise power (their spectra averaged), since one noiseless run's SQNR moves by about 1.5 dB rms with its start state (tones of the undithered loop). |
| sqnr_ideal_db | an ideal MASH 1-1 (no pole, gain, offset or noise error), run the same way |
| sqnr_gap_db | sqnr_ideal_db - sqnr_db, how far the noiseless model lies below the ideal one |
| ones1_p25, ones1_m50 | stage-1 ones (d1 high) at DC inputs +0.25 and -0.5 of full scale, counted as bench/mod_dc.sp and bench/post_mod_dc.py count them on transistors (rst for 8 cycles, then d1 at the 256 clk falling edges after rst falls), with the noise off as in ngspice's transient |
| agree_p25, agree_m50 | abs(model - transistors) of those counts, printed when --ones1-p25-tran and --ones1-m50-tran give the transistor runs' counts |

## Spectrum and SNDR (model/spectrum.py)

spectrum.py measures the spectrum of the model's output D and its SNDR (architecture §6, design
review R11):

    python3 model/spectrum.py RECORD

It prints sndr_db, signal_dbfs and noise_uv. A record is 68608 samples, one line a sample as
model/tb_model.sv writes it: "d1 d2 D" with d1 and d2 in {0, 1} and
D = y1[n-1] + y2[n] - y2[n-1] in {-3, -1, 1, 3} (y = 2·d - 1). The record is windowed with a 4-term
Blackman-Harris window in its periodic form, so that a tone on bin 67 occupies bins 64..70 and DC
bins 0..3, nothing else. The band is bins 1..268 (20 kHz is bin 268), and the signal is the sum over
bins 64..70. Full scale is x = ±1 (±0.5 V differential), and noise_uv is in microvolts
differential (VREF = 0.5 V).

A record of the wrong length, a line that is not three integers, a bit other than 0 or 1, a D
outside {-3, -1, 1, 3} or a D that does not follow from the bits is refused (SpectrumError).

## SNDR against level (model/sweep.py)

sweep.py runs the model (model/run_model.py's simulate, noise on) with a 5 kHz sine from -100 to
0 dBFS in 5 dB steps and at -6 dBFS. Each run is a 68608-sample record after rst and 1024 settling
cycles:

    python3 model/sweep.py --workdir build/model_sweep

`make model-sweep` runs the same.

| option | output |
|---|---|
| --csv | level_dbfs, signal_dbfs, sndr_db and noise_uv, one row a level |
| --png | SNDR against level (matplotlib) |
| --spectrum | the output spectrum at -6 dBFS, dBFS a bin (4-term Blackman-Harris window) |

The parameters default to the schematic's figures at tt from the design runs: int1_pole's
beta_signed -1.27e-5, mod_dc_gateoff's s2_p 0.9991, noise's 13.9 uV and comp_offset's sigma 3.2 mV
for both comparators. Each flag of run_model.py overrides one.

## Production test (rtl/mash_test.sv)

mash_test is the production test of mash11 (architecture.md §7). While the tester pin `test` is
high, the modulator's rst and short_in are held high for 8 cycles (integrators cleared, input
replaced by vcm). rst is then released with short_in kept high, and the logic waits 16 cycles to
settle. The ones of d1 and of d2 are then counted over 4096 cycles, and pass1 and pass2 rise with
done when each count lies in its window (bounds inclusive). The flags hold until `test` falls, which
ends the test. A fall of `test` at any point aborts the test, and a new test needs `test` low and
then high again.

| port | direction | meaning |
|---|---|---|
| clk | input | the modulator's clk (5.12 MHz, T = 195.3 ns) |
| rst_n | input | this block's own reset (asynchronous assertion; the chip releases it synchronously to clk) |
| test | input | the tester pin, asynchronous, synchronised by two flops |
| d1, d2 | input | the modulator's bits |
| rst_req | input | the microcontroller's own reset of the modulator, passed through to rst when no test runs |
| rst, short_in | output | to the modulator |
| pass1, pass2 | output | each count within its window, valid with done |
| done | output | the count is over, flags valid until test falls |

d1 and d2 change within 20 ns after clk rises, so they are sampled on clk falling. Everything else
runs on clk rising, and the falling-edge samples reach it half a period later. Call the rising edge
after which rst goes low edge 0. The bit that the modulator decides at rising edge j is sampled at
the falling edge that follows it, and the bits of edges j = 16 .. 4111 are counted.

The test cannot see a dead compensation (cbuf unbiased or its copy lost). That fault leaves an
uncompensated first integrator (pole error about 2e-3, SNDR about 70.6 dB), whose densities at a
shorted input move by at most about 2 counts of 256 (design review R13), so both windows still
pass. The pole-error rows and the model show the compensation's health, not this test. The reasons
for the windows are written beside the window parameters.

## Logic benches (bench/logic_tb.py, tb/)

`make logic` (or `python3 bench/logic_tb.py`) is the command bench of the production-test logic
around the model. It compiles and runs two benches in a temporary folder with Icarus
(iverilog -g2012, vvp). The simulations' own output is kept in $SIGNOFF_DIR when signoff sets it.

| bench | what | prints |
|---|---|---|
| tb/logic_tb.sv | the self-checking bench: dies with the model, directed d1/d2 streams at each window bound, the schedule and control cases | a FAIL line for each failing case, "cases N", then "failures = N" |
| tb/reset_tb.sv | the reset test | an UNKNOWN line for each of the first 10 unknown readings, "readings N", then "unknown_outputs = N" |

The script prints the two figures, "failures = N" and "unknown_outputs = N", after the FAIL and
UNKNOWN lines (which carry no '='). It exits non-zero, with no figure, if a tool is missing, a
compile or a run fails, or a summary line is missing, repeated, garbled or disagrees with the lines
it counts.

tb/logic_tb.sv covers three groups of cases. Every wait in it is bounded by a count of cycles.

1. Dies: the model (model/mash11_model.sv) with the logic around it (tb/die.sv, module
   mash11_die), all run at once from one `test` pulse. The passing dies are the nominal one, two
   seeded dies of the good-part spread (draws of tb/spread.py at tt and ff_hot), and a die at +7 mV
   and one at -7 mV of input offset, inside the stage-1 window. The failing dies have the input
   offset pushed out of the window both ways (±9 mV), each output stuck at 0 and at 1, and a
   stage-2 comparator whose offset lies beyond v2's swing (a dead stage 2).
2. Directed streams: a mash_test driven by d1/d2 streams with an exact count of ones in the counted
   cycles, at each window bound, one below and one above (design review R19).
3. Control: the schedule (rst for 8 cycles, short_in throughout, done 16 + 4096 cycles after rst
   falls), rst_req passed through only when idle, an abort by `test`, the logic's own reset in the
   middle of a count, and a new test after each.

tb/reset_tb.sv checks that, from the first assertion of rst_n on, every output of the logic (rst,
short_in, pass1, pass2, done) reads 0 or 1, never X or Z. It covers reset, idle with rst_req
toggling, a whole test and after it, rst_n asserted with test already high, and the test that
follows. Outputs are read 1 ns after every clk edge and 1 ns after every change of rst_n, test or
rst_req. Every wait is bounded by a count of cycles. A test whose done never rises stops the run
($fatal), because the test cannot then reach "after the test".

tb/die.sv (module mash11_die) is one modulator (model/mash11_model.sv) with its production-test
logic, on the board's references (vrefp 0.80, vrefn 0.30, vcm 0.55 V, architecture.md §2). A
differential input VIN is held on its pins, so that the counts come right only if short_in really
replaces the input. STUCK1 and STUCK2 set to 0 or 1 tie the wire from d1 or d2 to the logic to that
level (a stuck output), and -1 leaves it on the model.

## Good-part spread (tb/spread.py)

spread.py finds the good-part spread of the production test's counts, from the model over seeded
dies. `make logic-spread` runs it with 200 dies a corner:

    python3 tb/spread.py [--dies 200] [--seed 1] [--vos-extra-mv 0]

Each die is model/mash11_model.sv with rtl/mash_test.sv around it (tb/die.sv). Its parameters are
drawn with a fixed seed from the spreads that the schematic's benches measured:

| draw | spread |
|---|---|
| input offset | sigma = sqrt(cbuf's^2 + ((1 - g)·OTA1's)^2): cbuf_offset's sigma 4.5474e-7 mV (chopped, so its offset reaches the input as a tone at fs/2, not as a mean) and OTA1's 1.1621 mV (ota_offset) times 1 - g, g = 0.9975 (cbuf's copy gain). --vos-extra-mv adds a term that no bench measures (switch charge injection). |
| comparators | sigma 3.2069 mV at v1 and at v2 (comp_offset). They move no mean. |
| noise | VN_UV 13.9 uV at tt and 16.2 uV at ff_hot (the noise bench's vn_uv) |

All dies run in one Icarus simulation, and each prints its ones1 and ones2 at done. For each
corner, the script prints the mean, sigma, least and greatest of both counts, the window bounds
read from the RTL, how many sigma of the spread lie between the mean and each bound of stage 1's
window, and the dies outside a window.

## int1 layout (layout/int1.py)

layout/int1.py draws int1 with the kit's SG13_dev PCells, placed in rows and wired on fixed tracks
(architecture §7):

    $PYTHON_EXE layout/int1.py [CELL [OUT.gds]]

By default it draws int1 into build/int1.gds and docs/img/int1_layout.png. `make layout` runs it,
then the wide-line space check, the extraction and the finger merge below.

The floor plan is, from bottom to top, the Cs1/Ci1 unit array, a row of the other MIMs (OTA1's
level shift and CMFB, cbuf's Miller and output caps), and then NMOS and PMOS rows of int1's
switches and logic, OTA1 and cbuf, in that order. The array's twelve strips stand 1.8 um apart,
as do the dummies beside them, so that each strip's Metal5 plate (14.06 um wide) is 0.6 um from
the next (M5.f); the Metal2 buses that gather the strips' plates run under the foot and head
dummies' Metal5. cbuf's output resistors end the NMOS row before
the chopper's, which the chopper's logic otherwise makes the widest row and the cell's width. Each row sits in its own guard ring (ptap in pSD around NMOS, ntap
in the row's NWell around PMOS).

The wiring grid (um) is as follows. Rows come in pairs facing one channel of Metal3 tracks, 0.41
apart, and nets that do not overlap in x share a track. Each terminal of the lower row rises to its
net's track on its own Metal2 line, and each of the upper (mirrored) row comes down on Metal4. A net
in more than one channel, and every port, has a Metal4 spine (0.41 apart) left or right of the
rows, on the side of most of its terminals, where its tracks end. Nets in channels that do not
overlap share a spine's x. Ports are labelled on their spines (Metal4, text 50/25).

Clock and logic nets never run beside analog ones (apart()). On tracks, a neighbouring track of the
other kind holds no net over the same x. On each side the analog spines stand next to the rows,
then the side's supply spine (vss left, vdd right), then the clock and logic spines. The pairs'
spines and OTA1's CMFB nodes stand in a fixed mirror-symmetric order (SPINE_ORDER). cbuf's chopper
logic and the switches its enables drive face one channel (rows_of), so none of their nets needs a
spine. OTA1's booster gates (QUIET) have nothing beside them but a supply or their own side's
level-shift plate: no neighbouring track over the same x, and an empty spine column either side.

The drawing's area is in the README's table of results (int1.area_um2, goal 50,000 um^2).

## Wide-line spaces (layout/wide_space.py)

    python3 layout/wide_space.py GDS [TOPCELL]

The kit's rules M1.e, M1.f and Mn.e, Mn.f (Metal2-Metal5) ask a larger space beside a wide line:
for Metal5, 0.24 um beside a line over 0.39 um wide along a run over 1 um, and 0.6 um beside a
line over 10 um wide along a run over 10 um. The kit's deck (ihp-sg13g2.drc, which signoff's drc
check runs) measures each as a separation of the metal from its own wide part, with KLayout's
default shielding: the wide part's edge lies on the metal's own edge and screens the line across
the gap, so it does not report a gap between two wide lines (a copy of wide_space.py with
shielding on read every case of two wide lines in tests/cases/wide_space.json clean, 2026-12-26).
wide_space.py makes the same separation, with the rule values read from the kit's rule table
(sg13g2_tech_default.json) and shielding off, and counts each gap once. `make layout` runs it on
build/int1.gds and stops on a violation (exit 1) or when it can't check (exit 2: no file, an
unreadable file, no such cell, no metal, a rule missing from the table). tests/test_wide_space.py
runs its drawn cases (tests/cases/wide_space.json): two 14.06 um Metal5 plates 0.21, 0.30 and
0.60 um apart and three at 0.21 um, the width and run bars each side of the limit, a wide and a
narrow line in both orders, and Metal1's own bar.

## Finger merge (layout/merge_fingers.py)

merge_fingers.py writes int1's extracted netlist with each transistor's parallel fingers merged
back into one multi-finger device. This is the netlist that mash11's benches simulate
(signoff/mash11.toml and signoff/int1.toml name it as int1's `extracted`):

    python3 layout/merge_fingers.py IN.spice OUT.spice

IN is signoff's extraction (`signoff extract signoff/int1.toml int1` writes
build/extracted/int1.spice). OUT is a generated file in build/ and is never committed. The script
exits non-zero on a missing input, a device line it cannot read, or an input with no transistor.

Magic extracts every finger of a drawn transistor as a device of its own, so the extraction of
int1 holds 631 MOS devices where the schematic has 181 (OTA1's tail alone is 32). ngspice's time
goes almost all into evaluating the PSP models (90% of a whole-modulator run is matrix load), so
every bench that holds int1 would run about twice as slowly for no difference in what it computes.
Parallel fingers (one model, one gate, one bulk, one length, the same two diffusion nets in either
order) are one device with NF fingers in PSP. Every other line (wiring capacitors, resistors, the
other capacitors, the floating-net resistors) is copied unchanged.

## OpenROAD flow (flow/)

flow/run_flow.py is the command bench `flow`. It takes rtl/mash_test.sv through the kit's stock
OpenROAD flow (ihp-sg13g2), with flow/config.mk as its design configuration:

    python3 flow/run_flow.py [RUN_DIR]

`make flow` runs it through signoff. The script copies flow/ and rtl/ into a run folder outside the
repository. This is RUN_DIR or $FLOW_RUN_DIR, which must be new or empty (no stale stage is reused)
and is kept, or else a fresh folder under /tmp, which is removed after a clean run. It then runs
`make -f $FLOW_HOME/Makefile DESIGN_CONFIG=RUN/flow/config.mk WORK_HOME=RUN NUM_CORES=2 finish`
there and prints from the flow's own reports:

| printed | meaning |
|---|---|
| violations | routing DRC violations left by the last detailed route (5_route_drc.rpt), plus nets with an antenna violation after routing (drt_antennas.log) |
| setup_ns | worst setup slack over the slow and fast corners, 5% derate (6_finish.rpt) |
| hold_ns | worst hold slack, likewise |

The script stops at the routed and reported design, because the flow's `make lvs` does not run as
installed. A failed make, a missing report, a line or section it can't read, or a count that
disagrees with the flow's log exits non-zero with a message naming the file.
