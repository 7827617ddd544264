"""int2_fit: the generated stimulus is the generator's, its stage stays in range, and the post
script reads stage 2's gains back from a record with known ones; a missing or garbled record fails."""
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
BENCH = os.path.join(ROOT, "bench")
sys.path.insert(0, BENCH)
import make_clock  # noqa: E402
import make_int2_stimulus as stim  # noqa: E402

VDD = 1.2
STEP = 0.5e-9


def test_committed_stimulus_is_the_generators():
    made = subprocess.run([sys.executable, os.path.join(BENCH, "make_int2_stimulus.py")], cwd=BENCH,
                          capture_output=True, text=True, check=True).stdout
    assert made == open(os.path.join(BENCH, "int2_stimulus.inc")).read()


def test_stage2_known_answer():
    # v2[1] = 0 + 0.1 - (0.5 + 0.5) * 0.5; y2 follows v2's sign
    v2, y2 = stim.stage2([0.1, -0.2], [1, -1], 1.0, 0.5, 0.5)
    assert v2 == pytest.approx([0.0, -0.4, -0.1])
    assert list(y2) == [1, -1]
    # half the input gain halves only v1's part
    v2, _ = stim.stage2([0.1, -0.2], [1, -1], 0.5, 0.5, 0.5)
    assert v2 == pytest.approx([0.0, -0.45, -0.05])


def test_drawn_sequence_keeps_every_stage_in_range():
    v1, y1, _ = stim.draw(182)
    assert len(v1) == stim.UPDATES and np.max(np.abs(v1)) <= stim.V1_MAX
    for gains in stim.GAINS:
        v2, _ = stim.stage2(v1, y1, *gains)
        assert np.max(np.abs(v2)) <= stim.V2_MAX


def write_record(path, p, gb, g1, g2, drop=None):
    """An int2_fit.txt of the deck's layout (clk, rst, y1, y2, v1d, v2d), its stage 2 with these
    coefficients, v1, y1 and y2 from the stimulus's table."""
    v1, y1, y2 = stim.draw(182)
    v2 = [0.0]
    for n in range(stim.UPDATES):
        v2.append(p * v2[-1] + gb * v1[n] - (g1 * y1[n] + g2 * y2[n]) * stim.VREF)
    cycles = stim.RELEASE + stim.UPDATES + 2
    t = np.arange(0, make_clock.START + cycles * make_clock.TCLK, STEP)
    rises = make_clock.START + make_clock.TCLK * np.arange(cycles)
    falls = rises + make_clock.TCLK / 2
    points = np.ravel(np.column_stack([rises, rises + 1e-9, falls, falls + 1e-9]))
    clk = np.interp(t, np.concatenate([[0.0], points]), np.concatenate([[0.0], np.tile([0, VDD, VDD, 0], cycles)]))
    release = rises[stim.RELEASE] + 2e-9
    rst = np.where(t < release, VDD, 0.0)
    # cycle RELEASE + n holds v1[n], y1[n], y2[n] through phi1 and v2[n] until 30 ns into its phi2
    columns = {"v(y1)": np.full_like(t, VDD), "v(y2)": np.full_like(t, VDD), "v1d": np.zeros_like(t), "v2d": np.zeros_like(t)}
    for n in range(stim.UPDATES + 1):
        start = rises[stim.RELEASE + n]
        held = t >= start - make_clock.TCLK / 2 + 30e-9
        columns["v1d"][held] = v1[min(n, stim.UPDATES - 1)]
        columns["v2d"][t >= falls[stim.RELEASE + n - 1] + 30e-9] = v2[n]
        if n < stim.UPDATES:
            columns["v(y1)"][t >= start + 10e-9] = VDD if y1[n] > 0 else 0.0
            columns["v(y2)"][t >= start + 10e-9] = VDD if y2[n] > 0 else 0.0
    columns = {"v(clk)": clk, "v(rst)": rst, **columns}
    if drop:
        del columns[drop]
    with open(path, "w") as out:
        out.write("time " + " ".join(columns) + "\n")
        np.savetxt(out, np.column_stack([t] + list(columns.values())), fmt="%.12e")


def post(folder):
    return subprocess.run([sys.executable, os.path.join(BENCH, "post_int2_fit.py")], capture_output=True, text=True,
                          env=dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(VDD)))


def figures(text):
    return {k.strip(): float(v) for k, v in (line.split("=") for line in text.strip().split("\n"))}


@pytest.mark.parametrize("p, gb, g1, g2", [(0.99, 0.75, 0.45, 0.55), (1.0, 1.0, 0.55, 0.45)])
def test_post_reads_stage_2_back(tmp_path, p, gb, g1, g2):
    # unequal DAC gains, in both orders, so that y1 and y2 swapped would show
    write_record(tmp_path / "int2_fit.txt", p, gb, g1, g2)
    done = post(tmp_path)
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert found["s2_p"] == pytest.approx(p, abs=1e-4)
    assert found["s2_gb"] == pytest.approx(gb, abs=1e-4)
    assert found["s2_g1"] == pytest.approx(g1, abs=1e-4)
    assert found["s2_g2"] == pytest.approx(g2, abs=1e-4)


def test_post_refuses_missing_and_garbled(tmp_path):
    assert post(tmp_path).returncode != 0
    write_record(tmp_path / "int2_fit.txt", 1.0, 1.0, 0.5, 0.5, drop="v(y2)")
    done = post(tmp_path)
    assert done.returncode != 0 and "post_int2_fit" in done.stderr
