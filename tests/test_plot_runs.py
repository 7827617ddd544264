"""bench/plot_runs.py: the count it plots is the one the run printed, and a missing one fails."""
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "bench"))
import plot_runs  # noqa: E402


def test_count_read_from_post_log(tmp_path):
    (tmp_path / "post.log").write_text("ones1 = 160\nones2 = 129\nones1_err = 0\n")
    assert plot_runs.ones1(str(tmp_path)) == 160


def test_missing_or_doubled_count_fails(tmp_path):
    with pytest.raises(plot_runs.PlotError):
        plot_runs.ones1(str(tmp_path))
    (tmp_path / "command.log").write_text("ones1 = 160\nones1 = 161\n")
    with pytest.raises(plot_runs.PlotError):
        plot_runs.ones1(str(tmp_path))


def test_dc_points_need_the_model_runs(tmp_path):
    run = tmp_path / "mod_dc" / "tt_xin_0.5"
    run.mkdir(parents=True)
    (run / "command.log").write_text("ones1 = 192\n")
    with pytest.raises(plot_runs.PlotError):
        plot_runs.dc_points(str(tmp_path))
