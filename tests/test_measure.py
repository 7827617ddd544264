"""Known answers for bench/measure.py: tight enough to catch a factor of 2, a swapped edge or a
swapped sign; worst-picking in both orders; missing and garbled input must fail."""
import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "bench"))
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def test_read_wrdata_known_file():
    data = measure.read_wrdata(os.path.join(CASES, "wrdata_small.txt"))
    assert list(data) == ["time", "clk", "d1"]
    assert data["d1"][2] == pytest.approx(1.2)


def test_read_wrdata_missing_and_garbled():
    with pytest.raises(MeasureError):
        measure.read_wrdata(os.path.join(CASES, "no_such_file.txt"))
    with pytest.raises(MeasureError):
        measure.read_wrdata(os.path.join(CASES, "wrdata_garbled.txt"))
    with pytest.raises(MeasureError):
        measure.read_wrdata(os.path.join(CASES, "wrdata_short_row.txt"))


def square(period=10.0, n=2000, cycles=10, high_first=True):
    t = np.linspace(0, period * cycles, n * cycles + 1)
    phase = (t % period) / period
    v = np.where(phase < 0.5, 1.2, 0.0) if high_first else np.where(phase < 0.5, 0.0, 1.2)
    return t, v


def test_edges_rising_and_falling_are_not_swapped():
    t, v = square()
    rising = measure.edges(t, v, 0.6, rising=True)
    falling = measure.edges(t, v, 0.6, rising=False)
    # high for the first half of each 10-unit period: falls at 5, 15, ...; rises at 10, 20, ...
    assert falling[0] == pytest.approx(5.0, abs=0.01)
    assert rising[0] == pytest.approx(10.0, abs=0.01)
    assert len(falling) == 10


def test_edges_interpolate():
    t = np.array([0.0, 1.0, 2.0])
    v = np.array([0.0, 0.0, 1.0])
    assert measure.edges(t, v, 0.25)[0] == pytest.approx(1.25)


def test_bits_on_edges_counts_known_pattern():
    # d is 1 in every third period: sampled on falling clk edges it must give 1,0,0,1,0,0,...
    t, clk = square()
    d = np.where(((t // 10) % 3) == 0, 1.2, 0.0)
    bits, times = measure.bits_on_edges(t, clk, d, 1.2, after=0.0, count=9)
    assert list(bits) == [1, 0, 0] * 3
    assert times[0] == pytest.approx(5.0, abs=0.01)


def test_bits_on_edges_refuses_midlevel_and_short_record():
    t, clk = square()
    with pytest.raises(MeasureError):
        measure.bits_on_edges(t, clk, np.full_like(t, 0.6), 1.2, after=0.0, count=5)
    with pytest.raises(MeasureError):
        measure.bits_on_edges(t, clk, np.zeros_like(t), 1.2, after=0.0, count=50)


def test_ones_error_both_signs():
    assert measure.ones_error(160, 256, 0.25) == 0
    assert measure.ones_error(64, 256, -0.5) == 0
    assert measure.ones_error(158, 256, 0.25) == 2
    assert measure.ones_error(66, 256, -0.5) == 2
    # a swapped sign of the input is a large error, not zero
    assert measure.ones_error(96, 256, 0.25) == 64
    with pytest.raises(MeasureError):
        measure.ones_error(10, 256, 1.5)


@pytest.mark.parametrize("beta", [5e-4, -2e-3, 4e-5, 0.0])
def test_pole_error_known_decay_both_signs(beta):
    n = np.arange(64)
    for d0 in (0.4, -0.4):
        diff = d0 * (1 - beta) ** n
        assert measure.pole_error(diff) == pytest.approx(beta, abs=1e-9)


@pytest.mark.parametrize("period", [4, 8])
@pytest.mark.parametrize("beta", [1.6e-3, -2.7e-3, 5e-5])
def test_pole_error_with_a_period_removes_the_pattern_ripple(period, beta):
    # a decay with a ripple that repeats with the pattern: the per-phase offsets take the ripple
    # out, while the plain line through log|d| is pulled off by more than a tenth
    n = np.arange(33)
    ripple = 1 + 0.01 * np.sin(2 * np.pi * np.arange(period) / period + 0.3)[n % period]
    for d0 in (0.375, -0.125):
        diff = d0 * (1 - beta) ** n * ripple
        assert measure.pole_error(diff, period) == pytest.approx(beta, abs=1e-9)
    assert abs(measure.pole_error(0.375 * (1 - 5e-5) ** n * ripple) - 5e-5) > 5e-6


def test_pole_error_with_a_period_refuses_short_and_garbled_input():
    n = np.arange(20)
    with pytest.raises(MeasureError):
        measure.pole_error(0.3 * 0.999 ** n, 8)
    with pytest.raises(MeasureError):
        measure.pole_error(0.3 * 0.999 ** np.arange(40), 2.5)
    with pytest.raises(MeasureError):
        measure.pole_error(np.where(np.arange(40) % 4 == 1, -0.1, 0.1), 4)


def test_pattern_period():
    assert measure.pattern_period([1, -1, -1, -1] * 8) == 4
    assert measure.pattern_period([1, -1, 1, 1, -1, 1, -1, 1] * 4) == 8
    assert measure.pattern_period([1, -1] * 10) == 2
    with pytest.raises(MeasureError):
        measure.pattern_period([1, -1, 1, 1, -1, 1, -1, 1] * 2)


def test_pole_error_refuses_sign_change_and_short_record():
    with pytest.raises(MeasureError):
        measure.pole_error([0.1, -0.1] * 10)
    with pytest.raises(MeasureError):
        measure.pole_error([0.1] * 5)


def test_step_gain_known_answer():
    # v[n+1] = v[n] - a*vref*y[n] with a = 0.5, vref = 0.5
    y = np.array([1, -1, 1, 1, -1, -1, 1, -1])
    v = np.concatenate([[0.1], 0.1 - np.cumsum(0.5 * 0.5 * y)])
    assert measure.step_gain(v, y, 0.5) == pytest.approx(0.5)
    # a factor of 2 in vref is seen
    assert measure.step_gain(v, y, 1.0) == pytest.approx(0.25)
    with pytest.raises(MeasureError):
        measure.step_gain(v, y * 0.5, 0.5)
    with pytest.raises(MeasureError):
        measure.step_gain(v[:-1], y, 0.5)


def test_settling_time_exponential():
    # first-order step of tau = 10 ns from t0 = 5 ns: 0.1% is reached after tau*ln(1000) = 69.08 ns
    t = np.linspace(0, 400e-9, 40001)
    tau, t0, step = 10e-9, 5e-9, -0.5
    v = np.where(t < t0, 0.0, step * (1 - np.exp(-(t - t0) / tau)))
    got = measure.settling_time(t, v, t0, final=step, step=step, tol=1e-3)
    assert got == pytest.approx(tau * math.log(1000), rel=1e-3)
    # 1% takes half as long as 0.01%: the tolerance is not swapped for its square
    got_1pct = measure.settling_time(t, v, t0, final=step, step=step, tol=1e-2)
    assert got_1pct == pytest.approx(tau * math.log(100), rel=1e-3)


def test_settling_time_ringing_takes_last_excursion():
    t = np.linspace(0, 200e-9, 20001)
    v = 1 - np.exp(-t / 20e-9) * np.cos(2 * np.pi * t / 20e-9)
    got = measure.settling_time(t, v, 0.0, final=1.0, step=1.0, tol=1e-3)
    # the envelope exp(-t/20ns) reaches 1e-3 at 138 ns; the last excursion ends before it
    assert 110e-9 < got < 139e-9


def test_settling_time_refuses_unsettled():
    t = np.linspace(0, 50e-9, 501)
    v = 1 - np.exp(-t / 20e-9)
    with pytest.raises(MeasureError):
        measure.settling_time(t, v, 0.0, final=1.0, step=1.0, tol=1e-3)


def test_integrate_psd_and_fold_known_answer():
    # white 1e-16 V^2/Hz up to 1 MHz: variance 1e-10 V^2; in band at OSR 128: 1e-10/128
    f = np.linspace(0, 1e6, 1001)
    var = measure.integrate_psd(f, np.full_like(f, 1e-16))
    assert var == pytest.approx(1e-10, rel=1e-9)
    assert measure.inband_rms(var, 128) == pytest.approx(math.sqrt(1e-10 / 128), rel=1e-9)
    # kT/C of 4 pF at 300 K: 32.2 uV rms
    ktc = 1.380649e-23 * 300 / 4e-12
    assert math.sqrt(ktc) == pytest.approx(32.18e-6, rel=1e-3)


def test_integrate_psd_refuses_garbled():
    with pytest.raises(MeasureError):
        measure.integrate_psd([0, 2, 1], [1, 1, 1])
    with pytest.raises(MeasureError):
        measure.integrate_psd([0, 1], [1, -1])
    with pytest.raises(MeasureError):
        measure.integrate_psd([0, 1, 2], [1, 1])


def test_worst_both_orders_and_sign_kept():
    assert measure.worst([1e-4, -3e-4]) == -3e-4
    assert measure.worst([-3e-4, 1e-4]) == -3e-4
    assert measure.worst([2e-4, -1e-4]) == 2e-4
    assert measure.worst([-1e-4, 2e-4]) == 2e-4
    with pytest.raises(MeasureError):
        measure.worst([])


def stage2_record(p=1.0, gb=1.0, g1=0.5, g2=0.5, n=200, seed=3):
    """A behavioural MASH 1-1 record in volts (VREF = 0.5, a1 = a2 = 0.5) with the given stage 2."""
    rng = np.random.default_rng(seed)
    s1, v2 = 0.3, 0.0
    v1s, v2s, y1s, y2s = [], [v2], [], []
    for _ in range(n):
        x = 0.25 + 0.01 * rng.standard_normal()
        v1 = 0.25 * s1
        y1 = 1.0 if s1 >= 0 else -1.0
        y2 = 1.0 if v2 >= 0 else -1.0
        v2 = p * v2 + gb * v1 - g1 * 0.5 * y1 - g2 * 0.5 * y2
        s1 = s1 + x - y1
        v1s.append(v1), y1s.append(y1), y2s.append(y2), v2s.append(v2)
    return np.array(v2s), np.array(v1s), np.array(y1s), np.array(y2s)


def test_fit_stage2_ideal_and_faulty():
    p, gb, g1, g2, res = measure.fit_stage2(*stage2_record(), 0.5)
    assert (p, gb, g1, g2) == pytest.approx((1.0, 1.0, 0.5, 0.5), abs=1e-9)
    assert res < 1e-12
    # a 2% pole error and a reversed y1 DAC are read back with their signs
    p, gb, g1, g2, _ = measure.fit_stage2(*stage2_record(p=0.98, g1=-0.5), 0.5)
    assert p == pytest.approx(0.98, abs=1e-9)
    assert g1 == pytest.approx(-0.5, abs=1e-9)
    # half the sampling gain is seen as half, not as the DAC's
    _, gb, g1, g2, _ = measure.fit_stage2(*stage2_record(gb=0.5), 0.5)
    assert (gb, g1, g2) == pytest.approx((0.5, 0.5, 0.5), abs=1e-9)


def test_fit_stage2_refuses_stuck_and_short():
    v2, v1, y1, y2 = stage2_record()
    with pytest.raises(MeasureError):
        measure.fit_stage2(v2, v1, y1, np.ones_like(y2), 0.5)
    with pytest.raises(MeasureError):
        measure.fit_stage2(v2[:10], v1[:9], y1[:9], y2[:9], 0.5)
    with pytest.raises(MeasureError):
        measure.fit_stage2(v2, v1, y1 * 0.5, y2, 0.5)


def test_stage2_figures_errors_and_worst_gain_in_both_orders():
    found = measure.stage2_figures(*stage2_record(p=0.99, gb=0.75), 0.5)
    assert found["s2_p"] == pytest.approx(0.99, abs=1e-9) and found["s2_pole_err"] == pytest.approx(0.01, abs=1e-9)
    assert found["s2_gb"] == pytest.approx(0.75, abs=1e-9) and found["s2_gain_err"] == pytest.approx(0.25, abs=1e-9)
    assert found["s2_fit_rms_mv"] < 1e-9
    # a DAC gain 0.1 off weighs 0.2 against its 0.5, more than gb's 0.05, in either DAC
    found = measure.stage2_figures(*stage2_record(gb=0.95, g1=0.4), 0.5)
    assert found["s2_gain_err"] == pytest.approx(0.2, abs=1e-9)
    found = measure.stage2_figures(*stage2_record(gb=0.95, g2=0.6), 0.5)
    assert found["s2_gain_err"] == pytest.approx(0.2, abs=1e-9)
    # and gb's error when it is the larger
    found = measure.stage2_figures(*stage2_record(gb=0.7, g2=0.55), 0.5)
    assert found["s2_gain_err"] == pytest.approx(0.3, abs=1e-9)


def test_spice_number():
    assert measure.spice_number("12.86u") == pytest.approx(12.86e-6)
    assert measure.spice_number("1meg") == pytest.approx(1e6)
    assert measure.spice_number("20f") == pytest.approx(20e-15)
    assert measure.spice_number("1m") == pytest.approx(1e-3)
    with pytest.raises(MeasureError):
        measure.spice_number("w12")


def test_mim_capacitance_known_netlist():
    text = open(os.path.join(CASES, "caps_small.spice")).read()
    unit = 1.5e-15 * 12.86 ** 2 + 0.04e-15 * 4 * 12.86
    assert unit == pytest.approx(250e-15, rel=2e-3)
    # four units between a and b (one group each way round), whichever order the nodes are named
    assert measure.mim_capacitance(text, "top", "a", "b") == pytest.approx(4 * unit, rel=1e-9)
    assert measure.mim_capacitance(text, "top", "b", "a") == pytest.approx(4 * unit, rel=1e-9)
    assert measure.mim_capacitance(text, "top", "c", "b") == pytest.approx(150e-15 + 1.6e-15, rel=1e-9)
    with pytest.raises(MeasureError):
        measure.mim_capacitance(text, "top", "a", "c")
    with pytest.raises(MeasureError):
        measure.mim_capacitance(text, "nocell", "a", "b")


def test_fold_inband_white_and_lowpass():
    fs, osr = 5.12e6, 128
    fb = fs / (2 * osr)
    f = np.concatenate([np.linspace(1, fb, 200), np.linspace(fb * 1.01, fs / 2, 200), np.linspace(fs / 2 * 1.001, 1e10, 20001)])
    white = np.full_like(f, 1e-17)
    # white to 10 GHz: S*fb in band + S*(F - fs/2)/OSR folded; the second is all but all of it
    expect = 1e-17 * fb + 1e-17 * (1e10 - fs / 2) / osr
    assert measure.fold_inband(f, white, fs, osr) == pytest.approx(expect, rel=1e-6)
    # noise only below the band edge is kept whole, not divided by the OSR
    low = np.where(f <= fb, 1e-12, 0.0)
    assert measure.fold_inband(f, low, fs, osr) == pytest.approx(1e-12 * (fb - 1), rel=2e-2)
    assert measure.fold_inband(f, low, fs, osr, above_nyquist_only=True) == 0
    only_high = 1e-17 * (1e10 - fs / 2) / osr
    assert measure.fold_inband(f, white, fs, osr, above_nyquist_only=True) == pytest.approx(only_high, rel=1e-6)
    with pytest.raises(MeasureError):
        measure.fold_inband(f[f < fs / 4], white[f < fs / 4], fs, osr)


def test_chopped_inband_moves_flicker_out_and_white_in():
    fs, osr = 5.12e6, 128
    fb = fs / (2 * osr)
    f = np.logspace(0, 10, 40001)
    flicker = 1e-12 / f
    white = np.full_like(f, 1e-17)
    # flicker chopped to fs/2: what remains is its small level near fs/2 and its tail above
    assert measure.chopped_inband(f, flicker, fs, osr) < 0.01 * measure.fold_inband(f, flicker, fs, osr)
    # white noise: 2*fb*S from around fs/2 plus the folded part above fs/2
    expect = 2 * fb * 1e-17 + 1e-17 * (1e10 - fs / 2) / osr
    assert measure.chopped_inband(f, white, fs, osr) == pytest.approx(expect, rel=1e-3)
    with pytest.raises(MeasureError):
        measure.chopped_inband(f[f < fs / 2], flicker[f < fs / 2], fs, osr)


def test_read_raw_ascii_and_noise_sources():
    raw = measure.read_raw_ascii(os.path.join(CASES, "noise_small.raw"))
    assert list(raw)[:2] == ["frequency", "onoise_spectrum"]
    assert raw["frequency"][1] == 1e3
    sources = measure.noise_sources(raw)
    # the flicker part of m1 is m1's, not a device of its own
    assert sorted(sources) == ["r2", "xa.m1"]
    assert sources["r2"][2] == pytest.approx(8e-10)


def test_read_raw_ascii_refuses_garbled(tmp_path):
    with pytest.raises(MeasureError):
        measure.read_raw_ascii(os.path.join(CASES, "no_such.raw"))
    text = open(os.path.join(CASES, "noise_small.raw")).read()
    short = tmp_path / "short.raw"
    short.write_text(text.rsplit("\n", 3)[0])
    with pytest.raises(MeasureError):
        measure.read_raw_ascii(str(short))
    bad = tmp_path / "bad.raw"
    bad.write_text(text.replace("4.0e-09", "x"))
    with pytest.raises(MeasureError):
        measure.read_raw_ascii(str(bad))


def test_noise_sources_refuses_sum_mismatch():
    raw = measure.read_raw_ascii(os.path.join(CASES, "noise_small.raw"))
    raw["onoise_spectrum"] = raw["onoise_spectrum"] * 2
    with pytest.raises(MeasureError):
        measure.noise_sources(raw)


def test_release_ignores_a_dip_while_the_supply_ramps():
    t = np.linspace(0, 1e-6, 10001)
    vdd = 1.32
    clk = np.where((t > 250e-9) & (((t - 250e-9) // 50e-9) % 2 == 0), vdd, 0.0)
    rst = np.minimum(t / 200e-9, 1) * vdd
    rst[(t > 112e-9) & (t < 113e-9)] = 0.61          # the power-up dip below vdd/2
    rst[t > 600e-9] = 0.0                             # released at 600 ns
    assert measure.release(t, rst, clk, vdd) == pytest.approx(600e-9, abs=2e-10)
    # the plain falling edges see both: the dip is no release
    assert len(measure.edges(t, rst, vdd / 2, rising=False)) == 2


def test_release_refuses_none_two_or_no_clock():
    t = np.linspace(0, 1e-6, 10001)
    vdd = 1.2
    clk = np.where((t > 250e-9) & (((t - 250e-9) // 50e-9) % 2 == 0), vdd, 0.0)
    high = np.full_like(t, vdd)
    with pytest.raises(measure.MeasureError):
        measure.release(t, high, clk, vdd)
    twice = high.copy()
    twice[(t > 400e-9) & (t < 420e-9)] = 0.0
    twice[t > 600e-9] = 0.0
    with pytest.raises(measure.MeasureError):
        measure.release(t, twice, clk, vdd)
    with pytest.raises(measure.MeasureError):
        measure.release(t, np.where(t > 600e-9, 0.0, vdd), np.zeros_like(t), vdd)


def test_wrong_decisions_known_answer_and_sign():
    v = [0.010, -0.020, 0.003, -0.001, 0.0005]
    y = [1, -1, -1, 1, 1]
    wrong = measure.wrong_decisions(v, y)
    # the 3 mV and 1 mV cycles decided against their input, largest first
    assert list(wrong) == pytest.approx([0.003, 0.001])
    # a swapped sign convention would name the 10 mV and 20 mV cycles instead
    flipped = measure.wrong_decisions(v, [-1, 1, 1, -1, -1])
    assert list(flipped) == pytest.approx([0.020, 0.010, 0.0005])
    assert len(measure.wrong_decisions([0.01, -0.01], [1, -1])) == 0


def test_wrong_decisions_refuses_garbled():
    with pytest.raises(MeasureError):
        measure.wrong_decisions([0.01, 0.02], [1])
    with pytest.raises(MeasureError):
        measure.wrong_decisions([0.01, float("nan")], [1, 1])
    with pytest.raises(MeasureError):
        measure.wrong_decisions([0.01, 0.02], [1, 0])
    with pytest.raises(MeasureError):
        measure.wrong_decisions([], [])


# --- mean_over: the power's time average ----------------------------------------------------------

def test_mean_over_a_ramp_and_a_step_on_uneven_points():
    t = np.array([0.0, 0.1, 0.15, 0.6, 1.0])
    assert measure.mean_over(t, t, 0.25, 0.75) == pytest.approx(0.5, abs=1e-12)
    # a level of 2 for the first quarter of the window, 1 after it: mean 1.25, not 1.5 or 1
    t = np.array([0.0, 0.25, 0.2500001, 1.0])
    v = np.array([2.0, 2.0, 1.0, 1.0])
    assert measure.mean_over(t, v, 0.0, 1.0) == pytest.approx(1.25, rel=1e-5)
    assert measure.mean_over(t, v, 0.5, 1.0) == pytest.approx(1.0, rel=1e-9)


def test_mean_over_refuses_a_window_outside_or_a_garbled_record():
    t = np.linspace(0, 1, 11)
    with pytest.raises(measure.MeasureError):
        measure.mean_over(t, t, 0.5, 1.5)
    with pytest.raises(measure.MeasureError):
        measure.mean_over(t, t, 0.6, 0.6)
    with pytest.raises(measure.MeasureError):
        measure.mean_over(t, t[:-1], 0.1, 0.5)
    with pytest.raises(measure.MeasureError):
        measure.mean_over(t[::-1], t, 0.1, 0.5)


# --- edge_delays: the latch-flip signature -------------------------------------------------------

def _square(t, edges_at, vdd):
    """A logic wave that toggles at each time in edges_at, 0.1 ns edges."""
    v = np.zeros_like(t)
    level = 0.0
    for k in range(len(t)):
        level = vdd * (np.sum(np.array(edges_at) <= t[k]) % 2)
        v[k] = level
    return v


def test_edge_delays_known_answer_both_edges():
    vdd = 1.2
    t = np.arange(0, 1000e-9, 0.05e-9)
    clk = _square(t, [100e-9, 300e-9, 500e-9, 700e-9], vdd)          # rises at 100 and 500 ns
    d = _square(t, [105e-9, 534e-9], vdd)                            # up 5 ns, down 34 ns after
    delays = measure.edge_delays(t, clk, d, vdd, 0.0)
    assert list(delays * 1e9) == pytest.approx([5.0, 34.0], abs=0.06)
    # measured from clk rising, not falling: from the fall at 300 ns the second would read 234 ns
    # and from the fall at 700 ns nothing would come before it
    assert delays[1] < 40e-9
    # edges before `after` are left out
    assert list(measure.edge_delays(t, clk, d, vdd, 200e-9) * 1e9) == pytest.approx([34.0], abs=0.06)


def test_edge_delays_refuses_an_edge_before_the_clock_and_a_garbled_record():
    vdd = 1.2
    t = np.arange(0, 400e-9, 0.05e-9)
    clk = _square(t, [100e-9, 300e-9], vdd)
    with pytest.raises(MeasureError):
        measure.edge_delays(t, clk, _square(t, [50e-9], vdd), vdd, 0.0)
    with pytest.raises(MeasureError):
        measure.edge_delays(t[:-1], clk, clk, vdd, 0.0)
