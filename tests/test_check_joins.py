"""Join check of a segmented run"""
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "bench"))
import check_joins  # noqa: E402
from measure import MeasureError  # noqa: E402

T = 200e-9


def record(shift_v=0.0, after=0.0, flip_at=None):
    """A clock of period T (high first) and v1d, d1 records; v1d moves by shift_v from time
    `after`, d1 flips at the falling edge nearest flip_at."""
    t = np.linspace(0, 10 * T, 10001)
    clk = np.where((t % T) < T / 2, 1.2, 0.0)
    v1d = 0.1 * np.sin(t / T) + np.where(t >= after, shift_v, 0.0)
    d1 = np.where((t // T) % 2 == 0, 1.2, 0.0)
    if flip_at is not None:
        d1 = np.where(np.abs(t - flip_at) < T / 4, 1.2 - d1, d1)
    return {"time": t, "v(clk)": clk, "v1d": v1d, "v(d1)": d1}


def test_equal_records_agree():
    found = check_joins.compare(record(), record(), 2.1 * T, 1.2)
    assert found["v1d"][0] == pytest.approx(0, abs=1e-12) and found["v(d1)"][1] is True


def test_a_difference_after_the_join_reads_back_both_ways():
    # 20 uV from 3.2 T on: the second and third edges after the join at 2.1 T see it
    found = check_joins.compare(record(), record(20e-6, 3.2 * T), 2.1 * T, 1.2)
    assert found["v1d"][0] == pytest.approx(20e-6, rel=1e-6)
    found = check_joins.compare(record(20e-6, 3.2 * T), record(), 2.1 * T, 1.2)
    assert found["v1d"][0] == pytest.approx(20e-6, rel=1e-6)
    # a difference that ends before the join is not counted
    assert check_joins.compare(record(), record(20e-6, 9.9 * T), 2.1 * T, 1.2)["v1d"][0] == 0


def test_a_flipped_bit_is_seen():
    found = check_joins.compare(record(), record(flip_at=3.5 * T), 2.1 * T, 1.2)
    assert found["v(d1)"][1] is False


def test_too_few_edges_or_a_missing_column_fails():
    with pytest.raises(MeasureError):
        check_joins.compare(record(), record(), 8.9 * T, 1.2)
    short = record()
    del short["v1d"]
    with pytest.raises(MeasureError):
        check_joins.compare(record(), short, 2.1 * T, 1.2)
