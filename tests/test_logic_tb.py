"""bench/logic_tb.py's reading of its simulations' output, and tb/spread.py's statistics: known
answers, least and greatest in both orders, and a missing or garbled input, which must fail."""
import math
import os
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.normpath(os.path.join(HERE, ".."))
sys.path.insert(0, os.path.join(ROOT, "bench"))
sys.path.insert(0, os.path.join(ROOT, "tb"))
import logic_tb  # noqa: E402
import spread  # noqa: E402
from logic_tb import LogicTbError  # noqa: E402
from spread import SpreadError  # noqa: E402

CASES = os.path.join(HERE, "cases")


def case(name):
    with open(os.path.join(CASES, name)) as f:
        return f.read()


def test_logic_reads_failures_and_their_lines():
    failures, fails, cases = logic_tb.parse_logic(case("logic_tb_two_fails.txt"))
    assert failures == 2
    assert cases == 31
    assert fails[0].startswith("FAIL w1_hi:") and fails[1].startswith("FAIL die_d2_stuck1:")
    assert all("=" not in line for line in fails)


def test_logic_missing_summary_fails():
    with pytest.raises(LogicTbError):
        logic_tb.parse_logic(case("logic_tb_no_summary.txt"))
    with pytest.raises(LogicTbError):
        logic_tb.parse_logic("")


def test_logic_garbled_count_fails():
    with pytest.raises(LogicTbError):
        logic_tb.parse_logic(case("logic_tb_garbled.txt"))
    with pytest.raises(LogicTbError):
        logic_tb.parse_logic("cases 31\nfailures = 0\nfailures = 0\n")   # printed twice
    with pytest.raises(LogicTbError):
        logic_tb.parse_logic("failures = 0\n")                           # no cases line
    with pytest.raises(LogicTbError):
        logic_tb.parse_logic("cases 0\nfailures = 0\n")                  # nothing ran


def test_logic_count_must_match_its_lines():
    with pytest.raises(LogicTbError):
        logic_tb.parse_logic(case("logic_tb_count_mismatch.txt"))


def test_reset_reads_unknowns_beyond_the_lines_shown():
    unknown, shown, readings = logic_tb.parse_reset(case("reset_tb_twelve.txt"))
    assert unknown == 12
    assert len(shown) == 10
    assert readings == 16599
    assert logic_tb.parse_reset("readings 5\nunknown_outputs = 0\n")[0] == 0


def test_reset_missing_or_garbled_fails():
    with pytest.raises(LogicTbError):
        logic_tb.parse_reset(case("reset_tb_no_summary.txt"))
    with pytest.raises(LogicTbError):
        logic_tb.parse_reset(case("reset_tb_garbled.txt"))
    with pytest.raises(LogicTbError):   # 2 unknowns said, none shown
        logic_tb.parse_reset("readings 5\nunknown_outputs = 2\n")
    with pytest.raises(LogicTbError):   # more unknowns than readings
        logic_tb.parse_reset("UNKNOWN a\nUNKNOWN b\nreadings 1\nunknown_outputs = 2\n")


def test_simulate_fails_on_a_broken_or_missing_source(tmp_path):
    with pytest.raises(LogicTbError):
        logic_tb.simulate("tests/cases/logic_tb_broken.sv", str(tmp_path), ROOT, sources=[])
    with pytest.raises(LogicTbError):
        logic_tb.simulate("tb/no_such_tb.sv", str(tmp_path), ROOT)


def test_simulate_fails_without_its_tools(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(LogicTbError):
        logic_tb.simulate("tb/logic_tb.sv", str(tmp_path), ROOT)


def test_spread_summary_known_answer_both_orders():
    for counts in ([2040, 2050, 2060], [2060, 2050, 2040]):
        s = spread.summarize(counts, 2016, 2080)
        assert s["mean"] == pytest.approx(2050.0)
        assert s["sigma"] == pytest.approx(math.sqrt(200.0 / 3.0))   # population sigma, 8.165
        assert s["least"] == 2040 and s["greatest"] == 2060
        assert s["sigmas_to_lo"] == pytest.approx(34.0 / math.sqrt(200.0 / 3.0))
        assert s["sigmas_to_hi"] == pytest.approx(30.0 / math.sqrt(200.0 / 3.0))
        assert s["outside"] == 0


def test_spread_counts_dies_outside_inclusive_bounds():
    s = spread.summarize([2015, 2016, 2080, 2081], 2016, 2080)
    assert s["outside"] == 2
    s = spread.summarize([2048, 2048], 2016, 2080)
    assert s["sigma"] == 0 and math.isinf(s["sigmas_to_lo"]) and s["sigmas_to_lo"] > 0
    with pytest.raises(SpreadError):
        spread.summarize([], 2016, 2080)


def test_spread_parse_counts_and_its_failures():
    text = "window 2016 2080 768 3328\ndie 1 ones1 2050 ones2 1024\ndie 0 ones1 2047 ones2 3072\n"
    window, ones1, ones2 = spread.parse_counts(text, 2)
    assert window == (2016, 2080, 768, 3328)
    assert list(ones1) == [2047, 2050] and list(ones2) == [3072, 1024]
    with pytest.raises(SpreadError):   # die 1 missing
        spread.parse_counts("window 2016 2080 768 3328\ndie 0 ones1 2047 ones2 3072\n", 2)
    with pytest.raises(SpreadError):   # garbled count
        spread.parse_counts("window 2016 2080 768 3328\ndie 0 ones1 20x7 ones2 3072\n", 1)
    with pytest.raises(SpreadError):   # no window line
        spread.parse_counts("die 0 ones1 2047 ones2 3072\n", 1)


def test_spread_input_offset_sigma():
    # (1 - 0.9975) * 1.1621 mV = 2.905 uV; cbuf's 4.5e-7 mV adds nothing visible
    assert spread.input_offset_sigma_v() == pytest.approx(2.905e-6, rel=1e-3)
    assert spread.input_offset_sigma_v(1.56) == pytest.approx(1.56e-3, rel=1e-5)
    d = spread.draw_dies(2000, 5, 13.9, extra_mv=1.0)
    assert np.std([x["VOS_IN"] for x in d]) == pytest.approx(1.0e-3, rel=0.05)
    assert spread.draw_dies(3, 5, 13.9) == spread.draw_dies(3, 5, 13.9)   # fixed seed
