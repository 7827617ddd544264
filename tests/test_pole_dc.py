"""int1_pole_dc: the committed y1 pattern is the generator's and is stage 1's own loop at both test
levels; the post script reads a known pole error back from two records, with either sign and in
either order of size, and refuses a missing or garbled record."""
import os
import re
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
BENCH = os.path.join(ROOT, "bench")
sys.path.insert(0, BENCH)
import make_clock  # noqa: E402
import make_pattern  # noqa: E402

VDD = 1.2
STEP = 0.5e-9


def test_committed_pattern_is_the_generators():
    made = subprocess.run([sys.executable, os.path.join(BENCH, "make_pattern.py")], cwd=BENCH,
                          capture_output=True, text=True, check=True).stdout
    assert made == open(os.path.join(BENCH, "y1_pattern.inc")).read()


def pattern(xin, cycles):
    """The decisions the generated source gives, cycle by cycle, with its own expression."""
    dens = (1 + xin) / 2
    text = open(os.path.join(BENCH, "y1_pattern.inc")).read()
    found = re.findall(r"floor\((-?\d+)\*dens\)-floor\((-?\d+)\*dens\)", text)[::2][:cycles]
    return [1 if np.floor(int(k) * dens) - np.floor(int(km1) * dens) == 1 else -1 for k, km1 in found]


@pytest.mark.parametrize("xin, ones, period", [(0.25, 5, 8), (-0.5, 1, 4)])
def test_pattern_is_the_loops_own_from_zero(xin, ones, period):
    # s1[n+1] = s1[n] + xin - y[n] with y = sign(s1) from s1 = 0 at cycle 8, where rst lets go
    y = pattern(xin, 48)
    s1 = 0.0
    for k in range(8, 48):
        assert y[k] == (1 if s1 >= 0 else -1), k
        s1 += xin - y[k]
    assert sum(1 for v in y[8:8 + period] if v > 0) == ones
    assert y[:period] == y[period:2 * period]


def write_record(path, v1, y, drop=None):
    """A pole record of the deck's layout (clk, v1d, xcm, y1): v1[n] held through cycle
    post_pole.SKIP + n's phi1, y1 changing 15 ns after each clk rising edge."""
    cycles = 12 + len(v1) + 1
    t = np.arange(0, make_clock.START + cycles * make_clock.TCLK, STEP)
    rises = make_clock.START + make_clock.TCLK * np.arange(cycles)
    falls = rises + make_clock.TCLK / 2
    points = np.ravel(np.column_stack([rises, rises + 1e-9, falls, falls + 1e-9]))
    clk = np.interp(t, np.concatenate([[0.0], points]), np.concatenate([[0.0], np.tile([0, VDD, VDD, 0], cycles)]))
    columns = {"v(clk)": clk, "v1d": np.zeros_like(t), "xcm": np.full_like(t, 0.301), "v(y1)": np.zeros_like(t),
               "v1cm": np.full_like(t, 0.547)}
    for n, value in enumerate(v1):
        columns["v1d"][t >= rises[12 + n] - 40e-9] = value
    for k in range(cycles):
        columns["v(y1)"][t >= rises[k] + 15e-9] = VDD if y[k % len(y)] > 0 else 0.0
    if drop:
        del columns[drop]
    with open(path, "w") as out:
        out.write("time " + " ".join(columns) + "\n")
        np.savetxt(out, np.column_stack([t] + list(columns.values())), fmt="%.12e")


def post(folder):
    done = subprocess.run([sys.executable, os.path.join(BENCH, "post_pole_dc.py")], capture_output=True, text=True,
                          env=dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(VDD)))
    figures = dict(re.findall(r"^(\w+) = (\S+)$", done.stdout, re.M))
    return done.returncode, {name: float(value) for name, value in figures.items()}


@pytest.mark.parametrize("beta", [1.6e-3, -2.7e-3])
@pytest.mark.parametrize("d0", [0.375, -0.375])
def test_post_reads_a_known_pole_error(tmp_path, beta, d0):
    # run B one step away from run A; their difference decays as (1 - beta)^n with a ripple that
    # repeats with the -0.5 FS pattern (period 4)
    y = [1, -1, -1, -1]
    n = np.arange(33)
    va = 0.1 * np.sin(2 * np.pi * n / 4)
    vb = va - d0 * (1 - beta) ** n * (1 + 0.005 * np.cos(2 * np.pi * n / 4))
    write_record(tmp_path / "pole_a.txt", va, y)
    write_record(tmp_path / "pole_b.txt", vb, y)
    code, figures = post(tmp_path)
    assert code == 0
    assert figures["beta_signed"] == pytest.approx(beta, rel=2e-3)
    assert figures["beta"] == pytest.approx(abs(beta), rel=2e-3)
    assert figures["period"] == 4
    assert figures["v1_cm_v"] == pytest.approx(0.547)
    assert figures["v1_cm_err_mv"] == pytest.approx(3.0)


def test_post_refuses_missing_garbled_and_unequal_patterns(tmp_path):
    y = [1, -1, -1, -1]
    n = np.arange(33)
    write_record(tmp_path / "pole_a.txt", 0.3 * 0.999 ** n, y)
    code, _ = post(tmp_path)
    assert code != 0
    write_record(tmp_path / "pole_b.txt", 0.0 * n, y, drop="xcm")
    code, _ = post(tmp_path)
    assert code != 0
    write_record(tmp_path / "pole_b.txt", 0.0 * n, [1, 1, -1, -1])
    code, _ = post(tmp_path)
    assert code != 0
    write_record(tmp_path / "pole_b.txt", 0.0 * n, y, drop="v1cm")
    code, _ = post(tmp_path)
    assert code != 0
