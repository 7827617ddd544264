#!/usr/bin/env python3
"""Command bench of the stock OpenROAD flow"""
import os
import re
import shutil
import subprocess
import sys
import tempfile
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DESIGN = "mash_test"
PLATFORM = "ihp-sg13g2"
CORES = 2
CORNERS = ("slow", "fast")
FLOW_FILES = ("config.mk", "constraint.sdc", "make_tracks.tcl", "fastroute.tcl")


class ReportError(Exception):
    """A report or log that is missing, or holds a line or section this script can't read."""


def _read(path):
    if not os.path.isfile(path):
        raise ReportError(f"{path}: not found")
    with open(path, errors="replace") as f:
        return f.read()


# --- routing DRC report (detailed_route -output_drc): three lines a violation,
#   violation type: Short
#   	srcs: net:_099_ net:net2
#   	bbox = (87.7750, 81.2050) - (87.9050, 81.3800) on Layer Metal2
# A clean route leaves the file empty.
_DRC_LINE = re.compile(r"violation type: \S.*|srcs:.*|"
                       r"bbox = \(\s*[-\d.]+,\s*[-\d.]+\) - \(\s*[-\d.]+,\s*[-\d.]+\) on Layer \S+")


def count_drc(path):
    """Number of violations in a detailed_route DRC report."""
    n = 0
    for i, line in enumerate(_read(path).splitlines(), 1):
        s = line.strip()
        if not s:
            continue
        if not _DRC_LINE.fullmatch(s):
            raise ReportError(f"{path}:{i}: unparsed line: {s[:80]}")
        n += s.startswith("violation type:")
    return n


# --- antenna report (check_antennas -report_file): a block for each net that breaks a rule,
#   Net: clk
#     Pin:   clkbuf_0_clk/A (sg13g2_buf_4)
#       Layer: Metal2
#         Partial area ratio:   20.56
#         Required ratio:    0.00 (Gate area)
#         Cumulative area ratio:   20.56
#         Required ratio:    2.00 (Cumulative area) (VIOLATED)
# A report with no violation is empty. The count is of nets with a VIOLATED line, as the flow's
# "Found N net violations" counts them.
_ANT_LINE = re.compile(r"Net: \S+|Pin: +\S+ \(\S+\)|Layer: \S+|"
                       r"(Partial|Cumulative) (side )?area ratio: +[-\d.]+|"
                       r"Required ratio: +[-\d.]+ \([\w ]+\)( \(VIOLATED\))?")


def count_antenna(path):
    """Number of nets with an antenna violation in a check_antennas report."""
    nets, net = set(), None
    for i, line in enumerate(_read(path).splitlines(), 1):
        s = line.strip()
        if not s:
            continue
        if not _ANT_LINE.fullmatch(s):
            raise ReportError(f"{path}:{i}: unparsed line: {s[:80]}")
        if s.startswith("Net:"):
            net = s[4:].strip()
        elif s.startswith("Pin:") or s.startswith("Layer:"):
            if net is None:
                raise ReportError(f"{path}:{i}: {s.split(':')[0]} outside a net's block")
        elif s.endswith("(VIOLATED)"):
            if net is None:
                raise ReportError(f"{path}:{i}: violation outside a net's block")
            nets.add(net)
    return len(nets)


def last_count(path, pattern, what):
    """The number in the last line of a flow log that matches pattern (one group)."""
    found = re.findall(pattern, _read(path))
    if not found:
        raise ReportError(f"{path}: no line with {what}")
    return int(found[-1])


# --- final report (6_finish.rpt): sections headed by a '====' line, 'finish <command>' and a
# '----' line. Setup and hold come from the worst paths that report_checks prints (one for each
# path group, each naming the corner it was found at), and setup is checked against
# report_worst_slack's own line.
def _sections(text, path):
    lines = text.splitlines()
    out = {}
    for i in range(len(lines) - 2):
        if lines[i].startswith("=====") and lines[i + 2].startswith("-----"):
            head = lines[i + 1].strip()
            if not head.startswith("finish "):
                raise ReportError(f"{path}:{i + 2}: section heading without 'finish': {head[:60]}")
            j = i + 3
            while j < len(lines) and not lines[j].startswith("====="):
                j += 1
            out[head[len("finish "):]] = lines[i + 3:j]
    if not out:
        raise ReportError(f"{path}: no report sections")
    return out


def _section(secs, name, path):
    if name not in secs:
        raise ReportError(f"{path}: no section 'finish {name}'")
    return secs[name]


_SLACK = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((MET|VIOLATED)\)\s*$")
_CORNER = re.compile(r"^Corner: (\S+)\s*$")


def path_slacks(lines, path, name):
    """[(corner, slack)] of the paths in one report_checks section, in their order."""
    paths, corner, start = [], None, False
    for s in lines:
        if s.startswith("Startpoint:"):
            if start:
                raise ReportError(f"{path}: '{name}': a path without a slack line")
            start, corner = True, None
        elif _CORNER.match(s):
            corner = _CORNER.match(s).group(1)
        elif "slack (" in s:
            m = _SLACK.match(s)
            if not m or not start:
                raise ReportError(f"{path}: '{name}': unparsed slack line: {s.strip()[:60]}")
            if corner not in CORNERS:
                raise ReportError(f"{path}: '{name}': path at corner {corner}, not one of "
                                  f"{' '.join(CORNERS)}")
            paths.append((corner, float(m.group(1))))
            start = False
    if start:
        raise ReportError(f"{path}: '{name}': a path without a slack line")
    if not paths:
        raise ReportError(f"{path}: '{name}': no timed path")
    return paths


def finish_slacks(path):
    """(setup_ns, hold_ns): worst slacks over both corners in the flow's final report."""
    secs = _sections(_read(path), path)
    setup = min(s for _, s in path_slacks(_section(secs, "report_checks -path_delay max", path),
                                          path, "report_checks -path_delay max"))
    hold = min(s for _, s in path_slacks(_section(secs, "report_checks -path_delay min", path),
                                         path, "report_checks -path_delay min"))
    worst = [s.strip() for s in _section(secs, "report_worst_slack", path) if s.strip()]
    m = re.fullmatch(r"worst slack max (-?\d+(?:\.\d+)?)", worst[0]) if len(worst) == 1 else None
    if not m:
        raise ReportError(f"{path}: 'report_worst_slack': unparsed: {' | '.join(worst)[:80]}")
    if abs(float(m.group(1)) - setup) > 0.011:
        raise ReportError(f"{path}: worst slack max {m.group(1)} disagrees with the worst "
                          f"setup path's {setup}")
    power = _section(secs, "report_power", path)
    for c in CORNERS:
        if f"Corner: {c}" not in (s.strip() for s in power):
            raise ReportError(f"{path}: corner {c} missing from 'report_power'")
    return setup, hold


def figures(work):
    """violations, setup_ns, hold_ns from the reports and logs of a finished run in work."""
    rep = os.path.join(work, "reports", PLATFORM, DESIGN, "base")
    log = os.path.join(work, "logs", PLATFORM, DESIGN, "base", "5_2_route.log")
    drc = count_drc(os.path.join(rep, "5_route_drc.rpt"))
    ant = count_antenna(os.path.join(rep, "drt_antennas.log"))
    # An empty report also reads as clean: hold both counts to the flow's log of the same stage.
    drc_log = last_count(log, r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.",
                         "'Number of violations'")
    ant_log = last_count(log, r"\[INFO ANT-0002\] Found (\d+) net violations\.",
                         "'Found N net violations'")
    if (drc, ant) != (drc_log, ant_log):
        raise ReportError(f"{rep}: reports give {drc} DRC and {ant} antenna violations, "
                          f"{log} gives {drc_log} and {ant_log}")
    setup, hold = finish_slacks(os.path.join(rep, "6_finish.rpt"))
    return drc, ant, setup, hold


def prepare(work):
    """Copy flow/ and rtl/ into the run folder work (new or empty, outside the repository)."""
    work = os.path.abspath(work)
    if os.path.commonpath([work, ROOT]) == ROOT:
        raise SystemExit(f"flow: run folder {work} is inside the repository")
    if os.path.exists(work) and os.listdir(work):
        raise SystemExit(f"flow: run folder {work} is not empty")
    os.makedirs(os.path.join(work, "flow"), exist_ok=True)
    for name in FLOW_FILES:
        shutil.copy(os.path.join(ROOT, "flow", name), os.path.join(work, "flow", name))
    rtl = os.path.join(ROOT, "rtl")
    if not os.path.isfile(os.path.join(rtl, DESIGN + ".sv")):
        raise SystemExit(f"flow: {os.path.join(rtl, DESIGN + '.sv')} not found")
    shutil.copytree(rtl, os.path.join(work, "rtl"))
    return work


def main(argv):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not os.path.isfile(os.path.join(flow_home, "Makefile")):
        print(f"flow: no stock flow at FLOW_HOME={flow_home!r}", file=sys.stderr)
        return 2
    work = argv[1] if len(argv) > 1 else os.environ.get("FLOW_RUN_DIR")
    own = not work  # a folder of its own is removed after a clean run, kept after a failure
    work = prepare(work or tempfile.mkdtemp(prefix="mash_flow_", dir="/tmp"))
    print(f"run folder: {work}")
    env = dict(os.environ, TMPDIR="/tmp", NUM_CORES=str(CORES))
    cmd = ["make", "-f", os.path.join(flow_home, "Makefile"),
           f"DESIGN_CONFIG={work}/flow/config.mk", f"WORK_HOME={work}",
           f"NUM_CORES={CORES}", "finish"]

    # the stock flow to the routed and reported design; its `make lvs` does not run as installed
    t0 = time.time()
    with open(os.path.join(work, "flow.log"), "w") as logf:
        rc = subprocess.call(cmd, cwd=work, env=env, stdout=logf, stderr=subprocess.STDOUT)
    print(f"flow: make finish ran {time.time() - t0:.0f} s, exit {rc}")
    if rc != 0:
        with open(os.path.join(work, "flow.log"), errors="replace") as f:
            sys.stderr.write("".join(f.readlines()[-25:]))
        print(f"flow: make failed (exit {rc}); log {work}/flow.log", file=sys.stderr)
        return 1

    # the figures from the flow's own reports
    try:
        drc, ant, setup, hold = figures(work)
    except ReportError as e:
        print(f"flow: {e}", file=sys.stderr)
        print(f"flow: run folder kept: {work}", file=sys.stderr)
        return 1
    if own:
        shutil.rmtree(work)
    print(f"flow: {drc} routing DRC and {ant} antenna violations after routing")
    print(f"violations = {drc + ant}")
    print(f"setup_ns = {setup:.2f}")
    print(f"hold_ns = {hold:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
