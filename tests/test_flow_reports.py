"""flow/run_flow.py's reading of the stock flow's reports: known counts and slacks from
hand-written excerpts (tests/cases/flow_*), the worst slack over the slow and fast corners in
either order, and refusal of a missing, garbled or inconsistent report."""
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "flow"))
import run_flow  # noqa: E402
from run_flow import ReportError  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def case(name):
    """A case file's text without its leading label (the lines starting with '#')."""
    with open(os.path.join(CASES, name)) as f:
        lines = f.read().split("\n")
    while lines and lines[0].startswith("#"):
        lines.pop(0)
    return "\n".join(lines)


def put(tmp_path, name, text):
    p = tmp_path / name
    p.parent.mkdir(parents=True, exist_ok=True)
    p.write_text(text)
    return str(p)


def run_folder(tmp_path, drc="flow_route_drc.rpt", ant="flow_antennas.log",
               log=None, finish=None):
    """A run folder laid out as the stock flow leaves it, from the cases (or given texts)."""
    rep = "reports/ihp-sg13g2/mash_test/base/"
    put(tmp_path, rep + "5_route_drc.rpt", case(drc))
    put(tmp_path, rep + "drt_antennas.log", case(ant))
    put(tmp_path, rep + "6_finish.rpt", finish if finish is not None else case("flow_finish.rpt"))
    put(tmp_path, "logs/ihp-sg13g2/mash_test/base/5_2_route.log",
        log if log is not None else case("flow_route.log"))
    return str(tmp_path)


# --- routing DRC report
def test_drc_counts_each_violation_once(tmp_path):
    assert run_flow.count_drc(put(tmp_path, "d.rpt", case("flow_route_drc.rpt"))) == 3


def test_empty_drc_report_is_a_clean_route(tmp_path):
    assert run_flow.count_drc(put(tmp_path, "d.rpt", "")) == 0


def test_garbled_or_missing_drc_report_fails(tmp_path):
    with pytest.raises(ReportError, match="unparsed"):
        run_flow.count_drc(put(tmp_path, "d.rpt", case("flow_route_drc_garbled.rpt")))
    with pytest.raises(ReportError, match="not found"):
        run_flow.count_drc(str(tmp_path / "none.rpt"))


# --- antenna report
def test_antenna_counts_nets_not_lines(tmp_path):
    # clk breaks the rule on two layers, _301_ on one: two nets, three VIOLATED lines
    assert run_flow.count_antenna(put(tmp_path, "a.log", case("flow_antennas.log"))) == 2


def test_antenna_net_without_violation_is_not_counted(tmp_path):
    text = case("flow_antennas.log").replace("(Gate area) (VIOLATED)", "(Gate area)")
    assert run_flow.count_antenna(put(tmp_path, "a.log", text)) == 1


def test_garbled_or_missing_antenna_report_fails(tmp_path):
    with pytest.raises(ReportError, match="unparsed"):
        run_flow.count_antenna(put(tmp_path, "a.log", case("flow_antennas_garbled.log")))
    text = case("flow_antennas.log").split("Net: _301_")[1]  # a block with its Net line lost
    with pytest.raises(ReportError, match="outside a net"):
        run_flow.count_antenna(put(tmp_path, "b.log", text))
    with pytest.raises(ReportError, match="not found"):
        run_flow.count_antenna(str(tmp_path / "none.log"))


# --- final report: worst slacks over both corners
@pytest.mark.parametrize("name", ["flow_finish.rpt", "flow_finish_swapped.rpt"])
def test_worst_slack_over_both_corners_in_either_order(tmp_path, name):
    setup, hold = run_flow.finish_slacks(put(tmp_path, "6.rpt", case(name)))
    assert setup == pytest.approx(57.68)  # slow's, not fast's 77.69
    assert hold == pytest.approx(0.19)    # fast's, not slow's 0.41


def test_path_slacks_name_their_corners(tmp_path):
    secs = run_flow._sections(case("flow_finish.rpt"), "x")
    got = run_flow.path_slacks(secs["report_checks -path_delay min"], "x", "min")
    assert got == [("slow", 0.41), ("fast", 0.19)]


def test_violated_hold_keeps_its_sign(tmp_path):
    text = case("flow_finish.rpt").replace("0.19   slack (MET)", "-0.19   slack (VIOLATED)", 1)
    _, hold = run_flow.finish_slacks(put(tmp_path, "6.rpt", text))
    assert hold == pytest.approx(-0.19)


def test_violated_setup_keeps_its_sign(tmp_path):
    text = (case("flow_finish.rpt").replace("57.68   slack (MET)", "-2.50   slack (VIOLATED)")
            .replace("worst slack max 57.68", "worst slack max -2.50"))
    setup, _ = run_flow.finish_slacks(put(tmp_path, "6.rpt", text))
    assert setup == pytest.approx(-2.50)


@pytest.mark.parametrize("old,new,match", [
    ("0.19   slack (MET)", "0.l9   slack (MET)", "unparsed slack"),
    ("Corner: fast", "Corner: typ", "corner typ"),
    ("worst slack max 57.68", "worst slack max 77.69", "disagrees"),
    ("worst slack max 57.68", "worst slack 57.68", "unparsed"),
    ("finish report_checks -path_delay min\n", "finish report_checks -path_delay mn\n",
     "no section 'finish report_checks -path_delay min'"),
    ("Corner: fast\nGroup", "Group", "corner fast missing"),
])
def test_garbled_final_report_fails(tmp_path, old, new, match):
    text = case("flow_finish.rpt")
    assert old in text
    with pytest.raises(ReportError, match=match):
        run_flow.finish_slacks(put(tmp_path, "6.rpt", text.replace(old, new, 1)))


def test_path_without_slack_fails(tmp_path):
    text = case("flow_finish.rpt").replace("0.41   slack (MET)", "", 1)
    with pytest.raises(ReportError, match="without a slack"):
        run_flow.finish_slacks(put(tmp_path, "6.rpt", text))


def test_missing_or_empty_final_report_fails(tmp_path):
    with pytest.raises(ReportError, match="not found"):
        run_flow.finish_slacks(str(tmp_path / "none.rpt"))
    with pytest.raises(ReportError, match="no report sections"):
        run_flow.finish_slacks(put(tmp_path, "6.rpt", ""))


# --- the three figures from a run folder
def test_figures_of_a_run(tmp_path):
    assert run_flow.figures(run_folder(tmp_path)) == (3, 2, pytest.approx(57.68),
                                                       pytest.approx(0.19))


def test_report_disagreeing_with_the_log_fails(tmp_path):
    log = case("flow_route.log").replace("violations = 3.", "violations = 4.")
    with pytest.raises(ReportError, match="disagree|gives"):
        run_flow.figures(run_folder(tmp_path, log=log))


def test_empty_report_with_a_log_of_violations_fails(tmp_path):
    work = run_folder(tmp_path)
    open(os.path.join(work, "reports/ihp-sg13g2/mash_test/base/5_route_drc.rpt"), "w").close()
    with pytest.raises(ReportError):
        run_flow.figures(work)


def test_log_without_counts_or_missing_fails(tmp_path):
    with pytest.raises(ReportError, match="Number of violations"):
        run_flow.figures(run_folder(tmp_path / "a",
                                    log="[INFO ANT-0002] Found 2 net violations.\n"))
    work = run_folder(tmp_path / "b")
    os.remove(os.path.join(work, "logs/ihp-sg13g2/mash_test/base/5_2_route.log"))
    with pytest.raises(ReportError, match="not found"):
        run_flow.figures(work)


# --- the run folder
def test_run_folder_must_be_outside_the_repository_and_empty(tmp_path):
    with pytest.raises(SystemExit, match="inside the repository"):
        run_flow.prepare(os.path.join(run_flow.ROOT, "build", "flow_run"))
    (tmp_path / "old").write_text("x")
    with pytest.raises(SystemExit, match="not empty"):
        run_flow.prepare(str(tmp_path))


def test_no_stock_flow_fails(monkeypatch):
    monkeypatch.setenv("FLOW_HOME", "/nonexistent/nokit")
    assert run_flow.main(["run_flow.py"]) != 0
