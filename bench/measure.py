"""Measurements of the mash11 benches"""
import math
import os

import numpy as np


# Every function raises MeasureError on input it cannot measure rather than return a number, so
# that a check that can't run fails.
class MeasureError(Exception):
    """The input cannot be measured: missing, garbled, or without the feature looked for."""


def read_wrdata(path):
    """{name: array} from a file that ngspice's wrdata wrote with wr_vecnames and wr_singlescale.

    The first line names the columns; every other line holds that many numbers."""
    if not os.path.exists(path):
        raise MeasureError(f"{path}: no such file (did the simulation run?)")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if len(lines) < 2:
        raise MeasureError(f"{path}: no data rows")
    names = lines[0]
    try:
        rows = [[float(word) for word in line] for line in lines[1:]]
    except ValueError as error:
        raise MeasureError(f"{path}: a row is not numbers ({error})") from None
    if any(len(row) != len(names) for row in rows):
        raise MeasureError(f"{path}: a row has not {len(names)} columns")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not finite")
    return {name: data[:, i] for i, name in enumerate(names)}


def edges(t, v, level, rising=True):
    """Times at which v crosses level upwards (rising) or downwards, by linear interpolation."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    if len(t) != len(v) or len(t) < 2:
        raise MeasureError("edges: time and value differ in length, or hold under two points")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("edges: time does not increase")
    above = v > level
    idx = np.nonzero(above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1])[0]
    return t[idx] + (level - v[idx]) * (t[idx + 1] - t[idx]) / (v[idx + 1] - v[idx])


def release(t, rst, clk, vdd):
    """The time rst falls to release the modulator: its one falling crossing of vdd/2 after the
    clock's first rising edge. Before the clock starts the supply is still ramping up from 0, and
    rst's driver, which follows it, may dip across vdd/2 (seen at ff_hot: 0.74 to 0.61 V at 112 ns
    of a 1.32 V ramp); that is no release. Refuses a record with no clock edge, or with no fall or
    more than one after it."""
    starts = edges(t, clk, vdd / 2, rising=True)
    if len(starts) == 0:
        raise MeasureError("release: the clock never rises")
    falls = edges(t, rst, vdd / 2, rising=False)
    falls = falls[falls > starts[0]]
    if len(falls) != 1:
        raise MeasureError(f"rst falls {len(falls)} times after the clock starts, once wanted")
    return float(falls[0])


def mean_over(t, v, start, end):
    """The time average of v from start to end (trapezoids on the record's own points, the ends
    interpolated). Refuses a window outside the record or of no length."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    if len(t) != len(v) or len(t) < 2 or np.any(np.diff(t) <= 0):
        raise MeasureError("mean_over: time and value differ in length, hold under two points, or time does not increase")
    if not t[0] <= start < end <= t[-1]:
        raise MeasureError(f"mean_over: the window {start:g}..{end:g} s is empty or outside the record")
    inside = (t > start) & (t < end)
    tw = np.concatenate([[start], t[inside], [end]])
    vw = np.concatenate([[np.interp(start, t, v)], v[inside], [np.interp(end, t, v)]])
    return float(np.sum((vw[1:] + vw[:-1]) * np.diff(tw)) / 2 / (end - start))


def sample(t, v, times):
    """v at the given times, by linear interpolation; every time must lie inside the record."""
    t, times = np.asarray(t, float), np.asarray(times, float)
    if len(times) == 0:
        raise MeasureError("sample: no sampling times")
    if times.min() < t[0] or times.max() > t[-1]:
        raise MeasureError("sample: a sampling time lies outside the record")
    return np.interp(times, t, v)


def bits_on_edges(t, clk, d, vdd, after, count, rising=False):
    """The logic levels of d (1 above vdd/2) at the first `count` clk edges (falling by default)
    after time `after`. Refuses a level between 30% and 70% of vdd: a bit that is neither."""
    times = edges(t, clk, vdd / 2, rising)
    times = times[times > after][:count]
    if len(times) < count:
        raise MeasureError(f"bits_on_edges: {len(times)} clock edges after {after:g} s, {count} wanted")
    levels = sample(t, d, times) / vdd
    if np.any((levels > 0.3) & (levels < 0.7)):
        raise MeasureError("bits_on_edges: a sampled level is between 30% and 70% of the supply")
    return (levels > 0.5).astype(int), times


def ones_error(ones, count, xin):
    """|ones - count/2*(1 + xin)|: the distance of a ones count from its ideal at a DC input."""
    if not -1 <= xin <= 1:
        raise MeasureError(f"ones_error: input {xin} outside full scale")
    return abs(ones - count / 2 * (1 + xin))


def pole_error(diff, period=1):
    """Signed pole error beta from a sequence d[n] = d0*(1 - beta)^n (the difference of two runs
    that differ only in their start state), by a least-squares line through log|d[n]|. With a
    period P > 1, each phase n mod P of a repeating input pattern gets its own offset of log|d|,
    and beta is the decay per cycle averaged over the pattern."""
    d = np.asarray(diff, float)
    if period < 1 or int(period) != period:
        raise MeasureError(f"pole_error: period {period} is not a whole number of cycles")
    if len(d) < max(8, 3 * period):
        raise MeasureError(f"pole_error: {len(d)} cycles, fewer than 8 or three periods")
    if not (np.all(d > 0) or np.all(d < 0)):
        raise MeasureError("pole_error: the difference changes sign; it is not a decay")
    n = np.arange(len(d))
    columns = [n] + [(n % period == k).astype(float) for k in range(period)]
    slope = np.linalg.lstsq(np.column_stack(columns), np.log(np.abs(d)), rcond=None)[0][0]
    return 1 - math.exp(slope)


def pattern_period(y):
    """The shortest period P of a decision sequence (y[n + P] = y[n] over the record); refuses a
    record that holds fewer than three periods."""
    y = np.asarray(y)
    for period in range(1, len(y) // 3 + 1):
        if np.array_equal(y[period:], y[:-period]):
            return period
    raise MeasureError(f"pattern_period: no period of at most {len(y) // 3} in {len(y)} decisions")


def step_gain(v, y, vref):
    """The integrator gain a from per-cycle steps v[n+1] - v[n] = -a*vref*y[n] (input shorted):
    the mean of -(v[n+1] - v[n])*y[n]/vref over the record."""
    v, y = np.asarray(v, float), np.asarray(y, float)
    if len(v) != len(y) + 1 or len(y) < 2:
        raise MeasureError("step_gain: need one more state than decisions, and two decisions")
    if not np.all(np.abs(y) == 1):
        raise MeasureError("step_gain: decisions must be +1 or -1")
    return float(np.mean(-np.diff(v) * y / vref))


def settling_time(t, v, t0, final, step, tol):
    """Time from t0 until v stays within tol*|step| of final: the last excursion's end, less t0.
    The record must reach past t0 and end inside the band."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    if step == 0 or tol <= 0:
        raise MeasureError("settling_time: the step and the tolerance must not be zero")
    keep = t >= t0
    if keep.sum() < 2:
        raise MeasureError("settling_time: the record ends before the step")
    t, v = t[keep], v[keep]
    band = tol * abs(step)
    outside = np.abs(v - final) > band
    if outside[-1]:
        raise MeasureError("settling_time: the record ends outside the band; it never settled")
    if not outside.any():
        return 0.0
    last = np.nonzero(outside)[0][-1]
    # interpolate where the error comes back inside the band
    e0, e1 = abs(v[last] - final), abs(v[last + 1] - final)
    frac = (e0 - band) / (e0 - e1) if e0 != e1 else 0.0
    return float(t[last] + frac * (t[last + 1] - t[last]) - t0)


def integrate_psd(f, psd):
    """Variance (V^2) of a noise whose one-sided density is psd (V^2/Hz) at frequencies f."""
    f, psd = np.asarray(f, float), np.asarray(psd, float)
    if len(f) != len(psd) or len(f) < 2:
        raise MeasureError("integrate_psd: frequency and density differ in length, or hold under two points")
    if np.any(np.diff(f) <= 0) or np.any(psd < 0):
        raise MeasureError("integrate_psd: frequency must increase and density be positive")
    return float(np.trapezoid(psd, f))


def inband_rms(variance, osr):
    """rms in band of a white sampled noise of that total variance: the band holds 1/OSR of it."""
    if variance < 0 or osr < 1:
        raise MeasureError("inband_rms: negative variance or OSR under 1")
    return math.sqrt(variance / osr)


def worst(values, key=abs):
    """The value with the largest key (default: magnitude), the sign kept."""
    values = list(values)
    if not values:
        raise MeasureError("worst: nothing to choose from")
    return max(values, key=key)


def fit_stage2(v2, v1, y1, y2, vref):
    """Least-squares fit of the stage-2 integrator's per-cycle update
        v2[n+1] = p*v2[n] + gb*v1[n] - g1*vref*y1[n] - g2*vref*y2[n] + c
    from sampled states (len(v2) = len(v1) + 1 = len(y1) + 1 = len(y2) + 1). Ideal MASH 1-1
    stage 2 of this design: p = 1, gb = Cb/Ci2 = 1, g1 = g2 = Cc/Ci2 = 0.5.
    Returns (p, gb, g1, g2, rms residual). Refuses a stage whose decisions never change (a stuck
    comparator leaves g2 undetermined) and a fit whose columns are not independent."""
    v2, v1 = np.asarray(v2, float), np.asarray(v1, float)
    y1, y2 = np.asarray(y1, float), np.asarray(y2, float)
    n = len(v1)
    if n < 16 or len(v2) != n + 1 or len(y1) != n or len(y2) != n:
        raise MeasureError("fit_stage2: need 16 cycles, and one more v2 than v1, y1, y2")
    for name, y in (("y1", y1), ("y2", y2)):
        if not np.all(np.abs(y) == 1):
            raise MeasureError(f"fit_stage2: {name} holds values other than +1 and -1")
        if np.all(y == y[0]):
            raise MeasureError(f"fit_stage2: {name} never changes; that stage is stuck")
    a = np.column_stack([v2[:-1], v1, -vref * y1, -vref * y2, np.ones(n)])
    if np.linalg.matrix_rank(a) < a.shape[1]:
        raise MeasureError("fit_stage2: the regressors are not independent")
    coef, *_ = np.linalg.lstsq(a, v2[1:], rcond=None)
    residual = float(np.sqrt(np.mean((a @ coef - v2[1:]) ** 2)))
    return float(coef[0]), float(coef[1]), float(coef[2]), float(coef[3]), residual


def stage2_figures(v2, v1, y1, y2, vref):
    """fit_stage2's coefficients as the benches print them: s2_p, s2_gb, s2_g1, s2_g2,
    s2_fit_rms_mv, s2_pole_err = |1 - p| and s2_gain_err, the largest relative error of gb (ideal
    1), g1 and g2 (ideal 0.5)."""
    p, gb, g1, g2, res = fit_stage2(v2, v1, y1, y2, vref)
    return {"s2_p": p, "s2_gb": gb, "s2_g1": g1, "s2_g2": g2, "s2_fit_rms_mv": res * 1e3,
            "s2_pole_err": abs(1 - p), "s2_gain_err": max(abs(gb - 1), abs(g1 - 0.5) / 0.5, abs(g2 - 0.5) / 0.5)}


def stage2_lines(v2, v1, y1, y2, vref):
    """stage2_figures as the benches print them, one "name = value" a line."""
    return [f"{name} = {value:.4f}" if name == "s2_fit_rms_mv" else f"{name} = {value:.5f}"
            for name, value in stage2_figures(v2, v1, y1, y2, vref).items()]


def wrong_decisions(v, y):
    """Decisions that disagree with the sign of the comparator's input: v (volts, differential)
    sampled in the cycle whose decision is y (+1: v above zero). Returns the magnitudes |v| of
    the cycles where y != sign(v), largest first (empty when every decision follows its input).
    Refuses unequal lengths, values of y other than +1 and -1, and samples that are not finite."""
    v, y = np.asarray(v, float), np.asarray(y, float)
    if len(v) == 0 or len(v) != len(y):
        raise MeasureError("wrong_decisions: need one decision for each input sample")
    if not np.all(np.isfinite(v)):
        raise MeasureError("wrong_decisions: an input sample is not a number")
    if not np.all(np.abs(y) == 1):
        raise MeasureError("wrong_decisions: y holds values other than +1 and -1")
    wrong = np.abs(v[np.sign(v) != y])
    return np.sort(wrong)[::-1]



def edge_delays(t, clk, d, vdd, after):
    """Delay of each edge of d (either way, after time `after`) from the last clk rising edge
    before it, in time order. Refuses an edge that comes before the first clk rising edge."""
    rises = edges(t, clk, vdd / 2, rising=True)
    both = np.sort(np.concatenate([edges(t, d, vdd / 2, True), edges(t, d, vdd / 2, False)]))
    both = both[both > after]
    before = np.searchsorted(rises, both) - 1
    if np.any(before < 0):
        raise MeasureError("edge_delays: an edge comes before the first clk rising edge")
    return both - rises[before]

# --- capacitance of the kit's MIM in a netlist ------------------------------------------------

MIM_AREA_F_PER_UM2 = 1.5e-15   # cap_cmim: CJ = cap_carea, typical
MIM_EDGE_F_PER_UM = 0.04e-15   # CJSW
_SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(word):
    """A SPICE number with its scale suffix (12.86u, 1meg, 20f); refuses anything else."""
    import re
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", word.strip().lower())
    if not match:
        raise MeasureError(f"spice_number: {word!r} is not a number")
    return float(match[1]) * _SUFFIX.get(match[2] or "", 1.0)


def _subcircuits(text):
    """{name: (ports, [(instance words)])} of a SPICE text, continuation lines joined."""
    lines, joined = text.split("\n"), []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    found, current = {}, None
    for line in joined:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        key = words[0].lower()
        if key == ".subckt":
            ports = [w for w in words[2:] if "=" not in w]
            current = found[words[1].lower()] = (ports, [])
        elif key == ".ends":
            current = None
        elif current is not None and key[0] == "x":
            current[1].append(words)
    return found


def mim_capacitance(text, cell, node_a, node_b):
    """Capacitance (F, typical) of the cap_cmim devices between node_a and node_b of subcircuit
    cell, through its subcircuits, from a netlist's text. Refuses a cell that is not there and a
    pair of nodes with no MIM between them."""
    subs = _subcircuits(text)

    def walk(name, a, b, depth=0):
        if name not in subs or depth > 10:
            raise MeasureError(f"mim_capacitance: no .subckt {name}")
        total = 0.0
        for words in subs[name][1]:
            nodes = [w for w in words[1:] if "=" not in w]
            model, nodes = nodes[-1].lower(), [n.lower() for n in nodes[:-1]]
            params = {k.lower(): v for k, v in (w.split("=", 1) for w in words[1:] if "=" in w)}
            if model == "cap_cmim":
                if {nodes[0], nodes[1]} == {a, b}:
                    w, l = spice_number(params.get("w", "7u")) * 1e6, spice_number(params.get("l", "7u")) * 1e6
                    total += MIM_AREA_F_PER_UM2 * w * l + MIM_EDGE_F_PER_UM * 2 * (w + l)
            elif model in subs and a in nodes and b in nodes:
                ports = [p.lower() for p in subs[model][0]]
                if len(ports) != len(nodes):
                    raise MeasureError(f"mim_capacitance: {words[0]} has {len(nodes)} nodes, {model} {len(ports)} ports")
                for i, port_a in enumerate(ports):
                    for j, port_b in enumerate(ports):
                        if i < j and {nodes[i], nodes[j]} == {a, b}:
                            total += walk(model, port_a, port_b, depth + 1)
        return total

    found = walk(cell.lower(), node_a.lower(), node_b.lower())
    if found == 0:
        raise MeasureError(f"mim_capacitance: no cap_cmim between {node_a} and {node_b} in {cell}")
    return found


def fold_inband(f, psd, fs, osr, above_nyquist_only=False):
    """In-band variance (V^2) of a noise of one-sided density psd (V^2/Hz) sampled at fs: what lies
    below the band edge fb = fs/(2*OSR) stays in band; what lies above fs/2 folds, and on average
    the fraction 2*fb/fs = 1/OSR of it lands in band; between fb and fs/2 it lands out of band.
    above_nyquist_only leaves out what lies below the band edge (for a network that lives for one
    phase only, whose slow part the circuit cancels). The grid must reach from at most fb up past
    fs/2."""
    f, psd = np.asarray(f, float), np.asarray(psd, float)
    fb = fs / (2 * osr)
    if len(f) < 2 or f[0] > fb or f[-1] <= fs / 2:
        raise MeasureError("fold_inband: the frequency grid must span the band edge and fs/2")
    low = f <= fb
    high = f >= fs / 2
    grid_low = f[low] if f[low][-1] == fb else np.append(f[low], fb)
    inband = 0.0 if above_nyquist_only else integrate_psd(grid_low, np.interp(grid_low, f, psd))
    grid_high = f[high] if f[high][0] == fs / 2 else np.insert(f[high], 0, fs / 2)
    return inband + integrate_psd(grid_high, np.interp(grid_high, f, psd)) / osr


def chopped_inband(f, psd, fs, osr):
    """In-band variance of a noise source that is chopped at fs/2 (its sign flips every sample)
    and then sampled at fs: its low-frequency part (1/f, offset) moves to fs/2, out of band; what
    lay within fb of fs/2 moves into the band (both sidebands: 2*fb*psd(fs/2)); what lies above
    fs/2 folds as in fold_inband."""
    f, psd = np.asarray(f, float), np.asarray(psd, float)
    fb = fs / (2 * osr)
    if len(f) < 2 or f[0] > fs / 2 - fb or f[-1] <= fs / 2 + fb:
        raise MeasureError("chopped_inband: the frequency grid must span fs/2 ± fb")
    return 2 * fb * float(np.interp(fs / 2, f, psd)) + fold_inband(f, psd, fs, osr, above_nyquist_only=True)


def read_raw_ascii(path):
    """{name: array} of an ngspice ascii raw file (set filetype=ascii; write FILE all) with one
    plot; complex values (ac, noise) are refused. Refuses a missing file, a missing section or a
    count of values that does not match the header."""
    if not os.path.exists(path):
        raise MeasureError(f"{path}: no such file")
    lines = open(path).read().split("\n")
    try:
        nvars = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        npoints = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:")
        stop = next(i for i, line in enumerate(lines) if line.startswith("Values:"))
    except (StopIteration, ValueError):
        raise MeasureError(f"{path}: not an ngspice ascii raw file") from None
    if any("complex" in line for line in lines[:start]):
        raise MeasureError(f"{path}: complex data; write real vectors only")
    names = [line.split()[1] for line in lines[start + 1:stop] if line.strip()]
    if len(names) != nvars:
        raise MeasureError(f"{path}: {len(names)} variables listed, {nvars} announced")
    words = " ".join(lines[stop + 1:]).split()
    if len(words) != npoints * (nvars + 1):
        raise MeasureError(f"{path}: {len(words)} numbers, {npoints * (nvars + 1)} expected")
    try:
        table = np.array(words, float).reshape(npoints, nvars + 1)
    except ValueError:
        raise MeasureError(f"{path}: a value is not a number") from None
    if not np.array_equal(table[:, 0], np.arange(npoints)):
        raise MeasureError(f"{path}: the point indices are out of order")
    return {name: table[:, i + 1] for i, name in enumerate(names)}


def noise_sources(raw):
    """{device: amplitude density} from an ngspice noise plot: the onoise_n.* vectors that are a
    device's total (a vector NAME_part whose NAME is also a vector is one of NAME's parts and left
    out). Refuses a plot whose devices do not add up (in power) to onoise_spectrum within 2%."""
    names = [name for name in raw if name.startswith("onoise_n.")]
    totals = [name for name in names if not any(name != other and name.startswith(other + "_") for other in names)]
    if "onoise_spectrum" not in raw or not totals:
        raise MeasureError("noise_sources: no onoise_spectrum or no device vectors")
    power = sum(raw[name] ** 2 for name in totals)
    if np.any(np.abs(np.sqrt(power) / raw["onoise_spectrum"] - 1) > 0.02):
        raise MeasureError("noise_sources: the devices do not add up to onoise_spectrum")
    return {name[len("onoise_n."):]: raw[name] for name in totals}
