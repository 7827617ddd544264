"""Segmented whole runs"""
import os
import re
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, os.path.join(ROOT, "bench"))
import gateoff  # noqa: E402
import measure  # noqa: E402
import segmented  # noqa: E402
from segmented import SegmentError  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases", "segmented")
RAMP = os.path.join(CASES, "ramp.sp")
# what signoff refuses in a command bench's output (design review R36)
REFUSED = re.compile(r"Timestep too small|simulation\(s\) aborted|^Error", re.M)


def write_raw(path, names, rows):
    """A binary raw file as ngspice's write makes it, real vectors."""
    rows = np.asarray(rows, dtype="<f8")
    head = ["Title: test", "Plotname: Transient Analysis", "Flags: real",
            f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    head += [f"\t{i}\t{n}\t{'time' if i == 0 else 'voltage'}" for i, n in enumerate(names)]
    with open(path, "wb") as out:
        out.write(("\n".join(head) + "\nBinary:\n").encode())
        out.write(rows.tobytes())


class FakeSpice:
    """Stands in for ngspice on the ramp deck: each call writes a log, the state and the record
    as ngspice would. plan[index] tries of that segment stop half-way (the log says "Timestep too
    small"); error = {index} fail with a netlist error; garbled = {index} write a cut state."""

    NAMES = ["time", "v(a)", "v(b)", "v(vdd)", "v(n.x1.xm1.nsg13_lv_nmos#si)"]

    def __init__(self, plan=None, error=(), garbled=()):
        self.plan, self.error, self.garbled = dict(plan or {}), set(error), set(garbled)
        self.calls, self.steps = [], []

    def __call__(self, command, cwd, log_path):
        deck = open(os.path.join(cwd, command[-1])).read()
        index = int(re.search(r"\(segment (\d+),", deck).group(1))
        length, step = re.search(r"^tran \S+ (\S+) 0 (\S+)n$", deck, re.M).groups()
        length = float(length)
        self.calls.append(index)
        self.steps.append((index, float(step)))
        log = ["Circuit: ramp"] + (["stop_time = 1.5u"] if index == 0 else [])
        if index in self.error:
            open(log_path, "w").write("\n".join(log + ["Error on line 3: unknown parameter (td)",
                                                       "no simulations run!"]) + "\n")
            return 1, 0.5
        stopped = self.plan.get(index, 0) > 0
        if stopped:
            self.plan[index] -= 1
            log += ["doAnalyses: TRAN:  Timestep too small; time = 1e-07, timestep = 5e-21",
                    "tran simulation(s) aborted"]
        last = length / 2 if stopped else length
        times = np.array([0.0, last / 2, last])
        rows = np.column_stack([times, 0.1 * index + times * 1e5, 0.2 + 0 * times, 1.2 + 0 * times, 0.5 + 0 * times])
        write_raw(os.path.join(cwd, "state.raw"), self.NAMES, rows)
        if index in self.garbled:
            with open(os.path.join(cwd, "state.raw"), "r+b") as raw:
                raw.truncate(os.path.getsize(os.path.join(cwd, "state.raw")) - 12)
        record = re.search(r"^wrdata (\S+)", deck, re.M).group(1)
        with open(os.path.join(cwd, record), "w") as out:
            out.write("time v(a) d\n")
            for t in times:
                out.write(f"{t:.10e} {0.1 * index + t * 1e5:.10e} {0.01:.10e}\n")
        open(log_path, "w").write("\n".join(log) + "\n")
        return 0, 2.0


def ramp_run(tmp_path, fake, cycles=1):
    return segmented.Run(str(tmp_path / "run"), RAMP, str(tmp_path / "h.spice"), str(tmp_path / "n.spice"),
                         {"vdd": "1.2"}, cycles=cycles, call=fake, say=lambda text: None)


@pytest.fixture(autouse=True)
def pdk_root(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", os.environ.get("PDK_ROOT", "/nokit"))


# --- sources moved in time ----------------------------------------------------------------------

def test_pwl_points_move_and_the_past_is_dropped():
    line = segmented.shifted("Vc c 0 pwl(0 0 1u 1 2u 1 3u 0)", 1.5e-6)
    times = [float(w) for w in re.search(r"pwl\((.*)\)", line).group(1).split()[0::2]]
    assert times == pytest.approx([-0.5e-6, 0.5e-6, 1.5e-6], abs=1e-18)
    # an expression keeps its words, less the start
    line = segmented.shifted("Ibias vdd ibias pwl(0 0 {tpwr} 10u)", 1e-6)
    assert "{(tpwr)-1.000000000000000e-06} 10u" in line and line.startswith("Ibias vdd ibias pwl(")


def test_pulse_loses_the_start_from_its_delay_only():
    line = segmented.shifted("Vy y 0 pulse(0 {vdd} {tck0+15n} 1n 1n {tclk-1n} {2*tclk})", 2e-6)
    assert line == "Vy y 0 pulse(0 {vdd} {(tck0+15n)-2.000000000000000e-06} 1n 1n {tclk-1n} {2*tclk})"


def test_dc_sources_and_the_first_segment_stay():
    assert segmented.shifted("Vtest tst_s 0 0", 1e-6) == "Vtest tst_s 0 0"
    assert segmented.shifted("Vc c 0 pwl(0 0 1u 1)", 0) == "Vc c 0 pwl(0 0 1u 1)"
    assert segmented.shifted("R1 a b pwl", 1e-6) == "R1 a b pwl"


def test_sources_that_cannot_move_are_refused():
    with pytest.raises(SegmentError, match="SIN"):
        segmented.shifted("Vs a 0 sin(0 1 1meg)", 1e-6)
    with pytest.raises(SegmentError):
        segmented.shifted("Vc c 0 pwl(0 0 1u 1) r=0", 1e-6)
    with pytest.raises(SegmentError, match="seven"):
        segmented.shifted("Vp p 0 pulse(0 1 2n)", 1e-6)


# --- the deck -----------------------------------------------------------------------------------

def test_control_sections_that_cannot_repeat_are_refused():
    base = ["V1 a 0 1", ".control", "save v(a)", "tran 1n 1u", "wrdata x.txt v(a)", ".endc"]
    assert segmented.split_control(base)[2] == ["tran", "1n", "1u"]
    for bad in ("meas tran p avg v(a)", "echo \"x = 1\"", "alterparam a=2", "tran 1n 2u"):
        with pytest.raises(SegmentError):
            segmented.split_control(base[:-1] + [bad, ".endc"])
    with pytest.raises(SegmentError):
        segmented.split_control(["V1 a 0 1"])


def test_includes_are_inlined_and_continuations_joined(tmp_path):
    (tmp_path / "inc.inc").write_text("Va a 0 pwl(0 0\n+ 1u 1)\n")
    lines = segmented.inline([".include inc.inc", "R1 a 0 1k"], str(tmp_path))
    assert [l for l in lines if l] == ["Va a 0 pwl(0 0 1u 1)", "R1 a 0 1k"]
    with pytest.raises(SegmentError):
        segmented.inline([".include missing.inc"], str(tmp_path))


def test_driven_nodes_are_the_top_level_voltage_sources():
    circuit = ["Vdd vdd 0 1.2", "Vin a b 1", ".subckt x p q", "Vq q p 0", ".ends x", "Ib vdd c 1u"]
    assert segmented.driven_nodes(circuit) == {"vdd", "a", "b"}


# --- the state ----------------------------------------------------------------------------------

def test_raw_last_point_read_back(tmp_path):
    path = str(tmp_path / "s.raw")
    write_raw(path, ["time", "v(a)", "v(b)"], [[0, 1, 2], [1e-9, 0.25, -0.5]])
    names, last = segmented.read_raw(path)
    assert names == ["time", "v(a)", "v(b)"] and list(last) == [1e-9, 0.25, -0.5]


def test_missing_garbled_or_non_finite_state_fails(tmp_path):
    path = str(tmp_path / "s.raw")
    with pytest.raises(SegmentError, match="no state"):
        segmented.read_raw(path)
    write_raw(path, ["time", "v(a)"], [[0, 1], [1e-9, 2]])
    with open(path, "r+b") as raw:
        raw.truncate(os.path.getsize(path) - 4)
    with pytest.raises(SegmentError, match="bytes"):
        segmented.read_raw(path)
    write_raw(path, ["time", "v(a)"], [[0, 1], [1e-9, float("nan")]])
    with pytest.raises(SegmentError, match="finite"):
        segmented.read_raw(path)
    open(path, "w").write("Title: text only\n")
    with pytest.raises(SegmentError, match="binary"):
        segmented.read_raw(path)


def test_ic_holds_external_nodes_only():
    names = ["v(a)", "v(xdut.x)", "v(n.x1.xm1.nsg13_lv_nmos#si)", "i(vdd)", "v(vdd)"]
    lines = segmented.ic_lines(names, [0.1, 0.2, 0.3, 1e-3, 1.2], {"vdd"})
    assert lines == [".ic v(a)=1.000000000000e-01", ".ic v(xdut.x)=2.000000000000e-01"]
    with pytest.raises(SegmentError):
        segmented.ic_lines(["v(vdd)"], [1.2], {"vdd"})


def test_joins_sit_in_late_phi1_every_cycles_periods():
    ends = segmented.joins(2e-6, 4)
    first = 250e-9 + 4 * 195.3125e-9 + 85e-9
    assert ends[0] == pytest.approx(first, abs=1e-15)
    assert ends[1] - ends[0] == pytest.approx(4 * 195.3125e-9, abs=1e-15)
    assert ends[-1] == 2e-6 and len(ends) == 3


# --- tries, retries and the step back, on a stand-in simulator ----------------------------------

def test_a_run_without_stops_joins_its_records(tmp_path):
    fake = FakeSpice()
    run = ramp_run(tmp_path, fake)
    paths = run.run()
    # joins at 530.3, 725.6, 920.9, 1116.3, 1311.6 ns, then 1.5 us: six segments of three rows,
    # each after the first less its repeated first row
    data = measure.read_wrdata(paths[0])
    assert run.segments == 6 and run.retries == 0 and run.tries_max == 1
    assert len(data["time"]) == 3 + 5 * 2
    assert data["time"][-1] == pytest.approx(1.5e-6, abs=1e-15)
    assert np.all(np.diff(data["time"]) > 0)
    assert run.cpu_s == pytest.approx(12.0)
    # the second segment starts from the first's state, its sources moved, a driven node left out
    deck = open(tmp_path / "run" / "seg001_try1.sp").read()
    assert ".ic v(b)=2.000000000000e-01" in deck
    assert "v(a)=" not in deck and "v(vdd)=" not in deck and "#" not in deck.split(".ic", 1)[1]
    assert "Vin a 0 pwl(-5.303125" in deck


def test_a_stopped_try_is_retried_at_the_next_step(tmp_path):
    fake = FakeSpice(plan={2: 1})
    run = ramp_run(tmp_path, fake)
    run.run()
    assert (run.retries, run.tries_max, run.step_backs, run.segments) == (1, 2, 0, 6)
    assert [s for i, s in fake.steps if i == 2] == [4.0, 3.7]


def test_a_segment_that_fails_every_step_steps_back_one_join(tmp_path):
    fake = FakeSpice(plan={3: 4})
    run = ramp_run(tmp_path, fake)
    run.run()
    assert (run.retries, run.tries_max, run.step_backs) == (4, 4, 1)
    # segment 3 four times, segment 2 again at 4 ns, then segment 3 through
    assert fake.calls == [0, 1, 2, 3, 3, 3, 3, 2, 3, 4, 5]


def test_a_segment_that_fails_everything_fails_the_run(tmp_path):
    with pytest.raises(SegmentError, match="segment 3 .* failed at every maximum step"):
        ramp_run(tmp_path, FakeSpice(plan={3: 100})).run()
    with pytest.raises(SegmentError, match="segment 0"):
        ramp_run(tmp_path, FakeSpice(plan={0: 4})).run()


def test_an_error_that_is_no_stop_fails_at_once(tmp_path):
    fake = FakeSpice(error={1})
    with pytest.raises(SegmentError, match="no time-step stop"):
        ramp_run(tmp_path, fake).run()
    assert fake.calls == [0, 1]


def test_a_garbled_state_fails_the_run(tmp_path):
    with pytest.raises(SegmentError, match="bytes"):
        ramp_run(tmp_path, FakeSpice(garbled={2})).run()


def test_printed_output_passes_the_refusal_patterns(tmp_path, monkeypatch, capsys):
    # a run with one retried stop and one step back: figures on stdout, the reasons on stderr,
    # and no line that signoff would refuse in either
    monkeypatch.setattr(segmented, "launch", FakeSpice(plan={1: 1, 4: 4}))
    (tmp_path / "h.spice").write_text(".param vdd=1.2\n")
    (tmp_path / "n.spice").write_text("\n")
    env = {"SIGNOFF_DIR": str(tmp_path / "bench"), "SIGNOFF_HEADER": str(tmp_path / "h.spice"),
           "SIGNOFF_NETLIST": str(tmp_path / "n.spice"), "SIGNOFF_VDD": "1.2", "PDK_ROOT": "/nokit",
           "PATH": os.environ["PATH"]}
    os.makedirs(env["SIGNOFF_DIR"])
    assert segmented.main(["--cycles", "1", RAMP, os.path.join(CASES, "post_rows.py")], env) == 0
    out, err = capsys.readouterr()
    assert "rows = 13" in out and "retries = 5" in out and "step_backs = 1" in out and "tries_max = 4" in out
    # twelve calls of 2 s each over 1.5 us, 7.68 clock periods
    assert "segments = 6" in out and "cpu_s = 24\n" in out and "sec_per_cycle = 3.125\n" in out
    assert "ended early at" in err
    assert not REFUSED.search(out) and not REFUSED.search(err)


def test_two_labelled_runs_land_side_by_side(tmp_path):
    runs = segmented.run_deck(str(tmp_path), RAMP, str(tmp_path / "h.spice"), str(tmp_path / "n.spice"),
                              {"vdd": "1.2"}, segmented.parse_runs(["a:k=1", "b:k=2"]), cycles=2,
                              call=FakeSpice(), say=lambda text: None)
    assert len(runs) == 2 and os.path.isfile(tmp_path / "rec_a.txt") and os.path.isfile(tmp_path / "rec_b.txt")
    assert ".param k=2" in open(tmp_path / "b" / "seg000_try1.sp").read()
    with pytest.raises(SegmentError):
        segmented.parse_runs(["a:k"])
    with pytest.raises(SegmentError):
        segmented.parse_runs(["a:k=1", "a:k=2"])


# --- ngspice: a latch and an RC of the kit's devices, segmented against continuous --------------

def test_segmented_run_equals_the_continuous_run_at_the_joins(tmp_path):
    pdk = os.environ["PDK_ROOT"]
    models = os.path.join(pdk, "ihp-sg13g2", "libs.tech", "ngspice", "models")
    header = tmp_path / "header.spice"
    header.write_text(f".lib {models}/cornerMOSlv.lib mos_tt\n.lib {models}/cornerCAP.lib cap_typ\n"
                      ".option seed=1 method=trap reltol=1e-4 trtol=7 abstol=1e-9 vntol=1e-5 chgtol=1e-13\n"
                      ".temp 27\n.param vdd=1.2\n")
    netlist = tmp_path / "empty.spice"
    netlist.write_text("\n")
    deck = os.path.join(CASES, "latch_rc.sp")

    # one continuous run
    whole = tmp_path / "whole"
    whole.mkdir()
    gateoff.write_spiceinit(str(whole), pdk)
    gateoff.write_deck(str(whole), deck, str(header), str(netlist), [".param vdd=1.2"], "latch_rc whole")
    subprocess.run(["ngspice", "-b", "run.sp"], cwd=whole, capture_output=True, check=True)
    a = measure.read_wrdata(str(whole / "latch.txt"))

    # the same in segments of one cycle
    runs = segmented.run_deck(str(tmp_path / "seg"), deck, str(header), str(netlist), {"vdd": "1.2"},
                              cycles=1, say=lambda text: None)
    b = measure.read_wrdata(str(tmp_path / "seg" / "latch.txt"))
    assert runs[0].segments == 6 and runs[0].retries == 0

    # the decisions on every clk falling edge, both ways, and rc at the joins
    falls = measure.edges(a["time"], a["v(clk)"], 0.6, rising=False)
    qa = measure.sample(a["time"], a["v(q)"], falls - 1e-9) > 0.6
    qb = measure.sample(b["time"], b["v(q)"], falls - 1e-9) > 0.6
    assert list(qa) == list(qb) and 0 < qa.sum() < len(qa)
    joins = segmented.joins(1.5e-6, 1)[:-1]
    rc = measure.sample(a["time"], a["v(rc)"], joins) - measure.sample(b["time"], b["v(rc)"], joins)
    assert np.max(np.abs(rc)) < 1e-5
