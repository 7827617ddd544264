#!/usr/bin/env python3
"""Command bench of the production-test logic"""
import os
import re
import shutil
import subprocess
import sys
import tempfile

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
COMMON = ["tb/die.sv", "rtl/mash_test.sv", "model/mash11_model.sv"]
UNKNOWN_SHOWN = 10   # tb/reset_tb.sv prints at most this many UNKNOWN lines


class LogicTbError(Exception):
    pass


def _count_line(text, name):
    """The N of the one line "name = N" (N a whole number >= 0). Any other line that starts with
    the name, a second such line or none at all is an error."""
    found = []
    for line in text.splitlines():
        s = line.strip()
        if not s.startswith(name):
            continue
        m = re.fullmatch(re.escape(name) + r" = (\d+)", s)
        if not m:
            raise LogicTbError(f"garbled line: {s!r}")
        found.append(int(m.group(1)))
    if not found:
        raise LogicTbError(f"no '{name} = N' line")
    if len(found) > 1:
        raise LogicTbError(f"'{name} = N' printed {len(found)} times")
    return found[0]


def _word_count(text, word):
    """The N of the one line "word N"."""
    found = []
    for line in text.splitlines():
        s = line.strip()
        if s.split(" ", 1)[0] != word:
            continue
        m = re.fullmatch(re.escape(word) + r" (\d+)", s)
        if not m:
            raise LogicTbError(f"garbled line: {s!r}")
        found.append(int(m.group(1)))
    if len(found) != 1:
        raise LogicTbError(f"'{word} N' printed {len(found)} times")
    return found[0]


def parse_logic(text):
    """(failures, FAIL lines, cases) from tb/logic_tb.sv's output."""
    fails = [ln.strip() for ln in text.splitlines() if ln.strip().startswith("FAIL ")]
    failures = _count_line(text, "failures")
    cases = _word_count(text, "cases")
    if cases < 1:
        raise LogicTbError("no case ran")
    if failures != len(fails):
        raise LogicTbError(f"failures = {failures} but {len(fails)} FAIL lines")
    if failures > cases:
        raise LogicTbError(f"{failures} failures in {cases} cases")
    return failures, fails, cases


def parse_reset(text):
    """(unknown_outputs, UNKNOWN lines, readings) from tb/reset_tb.sv's output."""
    shown = [ln.strip() for ln in text.splitlines() if ln.strip().startswith("UNKNOWN ")]
    unknown = _count_line(text, "unknown_outputs")
    readings = _word_count(text, "readings")
    if readings < 1:
        raise LogicTbError("no output was read")
    if len(shown) != min(unknown, UNKNOWN_SHOWN):
        raise LogicTbError(f"unknown_outputs = {unknown} but {len(shown)} UNKNOWN lines")
    if unknown > readings:
        raise LogicTbError(f"{unknown} unknown readings of {readings}")
    return unknown, shown, readings


def simulate(top, workdir, root=ROOT, sources=COMMON):
    """Compiles top with the sources and runs it; returns its standard output."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise LogicTbError(f"{tool} not found")
    files = [os.path.join(root, f) for f in [top] + list(sources)]
    for f in files:
        if not os.path.isfile(f):
            raise LogicTbError(f"missing source {f}")
    name = os.path.splitext(os.path.basename(top))[0]
    vvp = os.path.join(workdir, name + ".vvp")
    r = subprocess.run(["iverilog", "-g2012", "-o", vvp] + files, capture_output=True, text=True)
    if r.returncode != 0:
        raise LogicTbError(f"iverilog {name} failed:\n{r.stdout}{r.stderr}")
    r = subprocess.run(["vvp", "-n", vvp], capture_output=True, text=True, cwd=workdir)
    out = r.stdout + r.stderr
    if os.environ.get("SIGNOFF_DIR"):
        with open(os.path.join(os.environ["SIGNOFF_DIR"], name + ".log"), "w") as f:
            f.write(out)
    if r.returncode != 0:
        raise LogicTbError(f"vvp {name} exited {r.returncode}:\n{out}")
    return r.stdout


def main():
    with tempfile.TemporaryDirectory(prefix="logic_tb_") as wd:
        logic_out = simulate("tb/logic_tb.sv", wd)
        reset_out = simulate("tb/reset_tb.sv", wd)

    # FAIL and UNKNOWN lines first, then the two figures
    failures, fails, cases = parse_logic(logic_out)
    unknown, shown, readings = parse_reset(reset_out)
    for line in fails + shown:
        print(line)
    print(f"logic_tb: {cases} cases; reset_tb: {readings} readings")
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except LogicTbError as e:
        print(f"logic_tb: {e}", file=sys.stderr)
        sys.exit(1)
