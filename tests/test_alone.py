"""Block benches on phases from sources"""
import os
import sys

import numpy as np
import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, os.path.join(ROOT, "bench"))
import alone  # noqa: E402
import make_clock  # noqa: E402

VDD = 1.2
STEP = 0.05e-9


def write_phases(path, edges, shift=None):
    """A phases.txt of 30 cycles: clk as in clock.inc and each line with its table's edges (0.1 ns
    ramps), one line moved by shift = (name, seconds) if given."""
    time = np.arange(0, make_clock.START + 30 * make_clock.TCLK, STEP)
    rising = make_clock.START + make_clock.TCLK * np.arange(30)
    starts = rising + 0.5e-9
    falling = rising + make_clock.TCLK / 2
    clk_points = np.concatenate([[0.0], np.ravel(np.column_stack([rising, rising + 1e-9, falling, falling + 1e-9]))])
    clk_values = np.concatenate([[0.0], np.tile([0.0, VDD, VDD, 0.0], 30)])
    columns = {"v(clk)": np.interp(time, clk_points, clk_values)}
    for name, (rise, fall) in edges.items():
        moved = shift[1] if shift and shift[0] == name else 0.0
        points, values = [0.0], [0.0 if rise < fall else VDD]
        for start in starts:
            for at, level in sorted(((rise, VDD), (fall, 0.0))):
                middle = start + at * 1e-9 + moved
                points += [middle - 0.05e-9, middle + 0.05e-9]
                values += [VDD - level, level]
        columns[f"v({name})"] = np.interp(time, points, values)
    with open(path, "w") as out:
        out.write("time " + " ".join(columns) + "\n")
        np.savetxt(out, np.column_stack([time] + list(columns.values())), fmt="%.12e")


def test_param_lines_hold_every_edge_and_the_lead():
    text = "\n".join(alone.param_lines("ss_cold"))
    for name in alone.EDGES["ss_cold"]:
        assert f"{name}_r=" in text and f"{name}_f=" in text
    assert ".param lead=0.300n" in text


@pytest.mark.parametrize("corner, vdd, temp, name", [
    ("ss_cold", 1.08, -40, "ss_cold"), ("ss_cold", 1.32, -40, "ss_cold vdd=1.32"),
    ("ss_cold", 1.08, 85, "ss_cold temp=85"), ("ff_hot", 1.32, 85, "ff_hot"),
    ("tt", 1.08, 85, "tt vdd=1.08 temp=85")])
def test_condition_names_the_crossing(corner, vdd, temp, name):
    assert alone.condition(corner, vdd, temp) == name


def test_every_condition_has_its_lead():
    assert set(alone.LEADS) == set(alone.EDGES)


def test_table_keeps_the_gaps():
    for corner, edges in alone.EDGES.items():
        assert edges["p1a"][0] - edges["p2d"][1] >= 1, corner
        assert edges["p1b"][0] - edges["p1a"][1] >= 1, corner
        assert edges["p2"][0] - edges["p1d"][1] >= 1, corner


@pytest.mark.parametrize("shift, expected", [(None, 0.0), (("p2_b", 0.3e-9), 0.3)])
def test_phase_error(tmp_path, shift, expected):
    path = tmp_path / "phases.txt"
    write_phases(path, alone.EDGES["tt"], shift)
    assert alone.phase_error(str(path), "tt", VDD) == pytest.approx(expected, abs=0.01)


def test_phase_error_judges_the_lines_the_record_holds(tmp_path):
    # int2_fit records the lines int2 takes and pc, not p1b
    edges = {name: value for name, value in alone.EDGES["ff_hot"].items() if not name.startswith("p1b")}
    path = tmp_path / "phases.txt"
    write_phases(path, edges, ("pc", -0.2e-9))
    assert alone.phase_error(str(path), "ff_hot", VDD) == pytest.approx(0.2, abs=0.01)


def test_phase_error_refuses_a_line_not_in_the_table_and_a_record_without_lines(tmp_path):
    path = tmp_path / "phases.txt"
    write_phases(path, {"p1a": alone.EDGES["tt"]["p1a"], "p3": (10.0, 50.0)})
    with pytest.raises(alone.measure.MeasureError, match="p3"):
        alone.phase_error(str(path), "tt", VDD)
    write_phases(path, {})
    with pytest.raises(alone.measure.MeasureError, match="none"):
        alone.phase_error(str(path), "tt", VDD)
