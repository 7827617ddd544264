"""Segmented whole runs"""
import argparse
import os
import re
import subprocess
import sys
import time

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
import gateoff  # noqa: E402
import make_clock  # noqa: E402
import measure  # noqa: E402

# Maximum steps tried in turn on a segment that stops. The first is the decks' own 4 ns.
STEPS_NS = (4.0, 3.7, 3.3, 2.9)
# Joins sit in late phi1, 85 ns after clk rises: both latches hold their decisions, p1a is over
# and cbuf has settled, so no node moves fast when the next segment starts from its operating point.
JOIN_NS = 85.0
CYCLES = 4
STOPPED = gateoff.STOPPED
TIMESTEP = re.compile(r"timestep too small", re.I)
CONTROL_BEFORE = ("save", "set", "option", "options")
CONTROL_AFTER = ("let", "set", "unset", "wrdata", "rusage")
SOURCE = re.compile(r"^([vi]\S*)\s+(\S+)\s+(\S+)\s+(.*)$", re.I)


class SegmentError(Exception):
    """The run can't go on: a deck the driver can't segment, a garbled state, a segment that
    failed every try."""


# --- the deck: its circuit, its control section and its sources

def inline(lines, base, seen=()):
    """The lines with every relative .include of the bench's own files replaced by the file's
    lines (recursively), continuation lines joined to the line they continue."""
    out = []
    for line in lines:
        match = re.match(r"^\s*\.include\s+['\"]?([^'\"\s]+)['\"]?\s*$", line, re.I)
        if match:
            path = match.group(1)
            path = path if os.path.isabs(path) else os.path.normpath(os.path.join(base, path))
            if path in seen:
                raise SegmentError(f"{path} includes itself")
            if not os.path.isfile(path):
                raise SegmentError(f"{path}: no such file")
            out += inline(open(path).read().split("\n"), os.path.dirname(path), seen + (path,))
        elif line.startswith("+") and out:
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line)
    return out


def split_control(lines):
    """(circuit, before, tran, after): the lines before .control, the control lines before and
    after its one tran, and the tran's words. Refuses a control section that a segment can't
    repeat (a second analysis, a measure, an echo, alterparam or reset)."""
    starts = [i for i, l in enumerate(lines) if l.strip().lower() == ".control"]
    ends = [i for i, l in enumerate(lines) if l.strip().lower() == ".endc"]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise SegmentError("the deck needs exactly one .control ... .endc section")
    circuit = [l for l in lines[:starts[0]] + lines[ends[0] + 1:] if l.strip().lower() != ".end"]
    control = [l.strip() for l in lines[starts[0] + 1:ends[0]] if l.strip() and not l.strip().startswith("*")]
    trans = [i for i, l in enumerate(control) if l.split()[0].lower() == "tran"]
    if len(trans) != 1:
        raise SegmentError(f"the control section holds {len(trans)} tran lines, one wanted")
    before, after = control[:trans[0]], control[trans[0] + 1:]
    for allowed, part in ((CONTROL_BEFORE, before), (CONTROL_AFTER, after)):
        for line in part:
            if line.split()[0].lower() not in allowed:
                raise SegmentError(f"'{line}' can't be repeated segment by segment")
    tran = control[trans[0]].split()
    if len(tran) < 3:
        raise SegmentError(f"'{control[trans[0]]}' names no stop time")
    return circuit, before, tran, after


def words(text):
    """The words of a source's value, braces kept whole: 'pulse(0 {a + b} 1n)' has 5."""
    found, depth, word = [], 0, ""
    for char in text.replace("(", " ( ").replace(")", " ) "):
        depth += char == "{"
        depth -= char == "}"
        if char.isspace() and depth == 0:
            if word:
                found.append(word)
            word = ""
        else:
            word += char
    return found + ([word] if word else [])


def moved_time(word, start):
    """A PWL time `start` seconds earlier: a number as a number, an expression as an expression."""
    try:
        return f"{measure.spice_number(word) - start:.15e}"
    except measure.MeasureError:
        return "{(" + word.strip("{}") + f")-{start:.15e}" + "}"


def shifted(line, start):
    """A top-level voltage or current source's line, its waveform moved `start` seconds earlier:
    a PWL's times lose start (the points before the last one at or before 0 dropped), a PULSE's
    delay loses it, a DC value stays. Refuses other waveforms."""
    match = SOURCE.match(line.strip())
    if not match or start == 0:
        return line
    name, plus, minus, value = match.groups()
    kind = value.split("(")[0].strip().lower()
    if kind in ("pwl", "pulse"):
        inner, rest = value[value.index("(") + 1:value.rindex(")")], value[value.rindex(")") + 1:]
        if rest.strip():
            raise SegmentError(f"{name}: a {kind.upper()} with options after it ({rest.strip()}) can't be moved")
        parts = words(inner)
    if kind == "pwl":
        if len(parts) % 2 or not parts:
            raise SegmentError(f"{name}: a PWL needs time and value pairs")
        pairs = [[moved_time(parts[i], start), parts[i + 1]] for i in range(0, len(parts), 2)]
        while len(pairs) > 1 and not pairs[1][0].startswith("{") and float(pairs[1][0]) <= 0:
            pairs.pop(0)
        return f"{name} {plus} {minus} pwl(" + " ".join(" ".join(pair) for pair in pairs) + ")"
    if kind == "pulse":
        if len(parts) < 7:
            raise SegmentError(f"{name}: a PULSE needs all seven values to be moved")
        parts[2] = "{(" + parts[2].strip("{}") + f")-{start:.15e}" + "}"
        return f"{name} {plus} {minus} pulse(" + " ".join(parts) + ")"
    if kind in ("sin", "exp", "sffm", "am", "trnoise", "trrandom", "pat"):
        raise SegmentError(f"{name}: a {kind.upper()} source can't be moved in time")
    return line


def driven_nodes(circuit):
    """The nodes that a top-level voltage source sets: they take no .ic."""
    nodes, depth = set(), 0
    for line in circuit:
        head = line.strip().lower()
        depth += head.startswith(".subckt")
        depth -= head.startswith(".ends")
        if depth == 0 and head.startswith("v"):
            match = SOURCE.match(line.strip())
            if match:
                nodes |= {match.group(2).lower(), match.group(3).lower()}
    return nodes - {"0", "gnd"}


# --- the state: the binary raw file a segment writes

def read_raw(path):
    """(names, last row) of an ngspice binary raw file of real vectors. Refuses a missing file, a
    header it can't read, a data block of the wrong size, or a value that is not finite."""
    if not os.path.isfile(path):
        raise SegmentError(f"{path}: no state file")
    data = open(path, "rb").read()
    mark = data.find(b"Binary:\n")
    if mark < 0:
        raise SegmentError(f"{path}: not a binary raw file")
    header = data[:mark].decode("ascii", "replace")
    count = re.search(r"^No\. Variables:\s*(\d+)", header, re.M)
    points = re.search(r"^No\. Points:\s*(\d+)", header, re.M)
    if not count or not points or "Flags: real" not in header:
        raise SegmentError(f"{path}: the raw header names no real vectors and points")
    count, points = int(count.group(1)), int(points.group(1))
    names = re.findall(r"^\t\d+\t(\S+)\t\S+", header.split("Variables:", 1)[-1], re.M)
    block = data[mark + len(b"Binary:\n"):]
    if len(names) != count or points < 1 or len(block) != 8 * count * points:
        raise SegmentError(f"{path}: {len(names)} names, {len(block)} bytes of data for {count} vectors of {points} points")
    last = np.frombuffer(block[-8 * count:], dtype="<f8")
    if names[0] != "time" or not np.all(np.isfinite(last)):
        raise SegmentError(f"{path}: the last point has no time or a value that is not finite")
    return names, last


def ic_lines(names, values, driven):
    """.ic lines for every node voltage of the state except the kit devices' internal nodes (their
    names hold '#'; the operating point solves them with the nodes held) and the nodes that a
    voltage source sets."""
    lines = []
    for name, value in zip(names, values):
        match = re.fullmatch(r"v\(([^)]+)\)", name)
        if match and "#" not in name and match.group(1) not in driven:
            lines.append(f".ic v({match.group(1)})={value:.12e}")
    if not lines:
        raise SegmentError("the state holds no node voltage")
    return lines


# --- the records: each wrdata file, joined segment after segment

def read_record(path):
    """(column names, rows) of a wrdata file with wr_vecnames and wr_singlescale."""
    if not os.path.isfile(path):
        raise SegmentError(f"{path}: the segment wrote no record")
    lines = [l.split() for l in open(path) if l.strip()]
    if len(lines) < 2 or lines[0][0] != "time":
        raise SegmentError(f"{path}: no time column or no rows (set wr_vecnames and wr_singlescale)")
    try:
        rows = np.array([[float(w) for w in line] for line in lines[1:]])
    except ValueError:
        raise SegmentError(f"{path}: a row is not numbers") from None
    if rows.ndim != 2 or rows.shape[1] != len(lines[0]):
        raise SegmentError(f"{path}: a row has not {len(lines[0])} columns")
    return lines[0], rows


def write_record(path, names, rows):
    with open(path, "w") as out:
        out.write(" ".join(names) + "\n")
        np.savetxt(out, rows, fmt="%.12e")


# --- one run, segment by segment

def joins(stop, cycles):
    """Segment ends: late phi1 every `cycles` clock periods, then the run's stop time."""
    ends, k = [], 1
    while True:
        t = make_clock.START + k * cycles * make_clock.TCLK + JOIN_NS * 1e-9
        if t >= stop - 1e-12:
            return ends + [stop]
        ends.append(t)
        k += 1


def launch(command, cwd, log_path):
    """Runs command in cwd into log_path; returns its exit code and the CPU seconds it used."""
    with open(log_path, "w") as log:
        proc = subprocess.Popen(command, cwd=cwd, stdout=log, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(proc.pid, 0)
    proc.returncode = os.waitstatus_to_exitcode(status)
    return proc.returncode, usage.ru_utime + usage.ru_stime


class Run:
    """One deck run in segments in its own folder: each segment a fresh ngspice from the last
    one's state, retried at the next maximum step when it stops, one join back when every step
    fails. Counts segments, tries and CPU time."""

    def __init__(self, folder, deck, header, netlist, params, cycles=CYCLES, steps=STEPS_NS,
                 call=launch, say=None, label=""):
        self.folder, self.header, self.netlist = os.path.abspath(folder), header, netlist
        self.params, self.cycles, self.steps, self.call = params, cycles, steps, call
        self.say = say or (lambda text: print(f"segmented: {text}", file=sys.stderr, flush=True))
        self.label = label
        lines = inline(open(deck).read().split("\n")[1:], os.path.dirname(os.path.abspath(deck)))
        self.circuit, self.before, self.tran, self.after = split_control(lines)
        self.title = open(deck).readline().strip()
        self.driven = driven_nodes(self.circuit)
        self.records = [l.split()[1] for l in self.after if l.split()[0].lower() == "wrdata"]
        self.segments = self.retries = self.tries_max = self.step_backs = 0
        self.cpu_s = 0.0
        self.stop = None

    def deck(self, index, start, length, step_ns, state):
        """The segment's deck: the deck with its sources moved by start and the state as .ic."""
        text = [f"{self.title} (segment {index}, from {start * 1e6:.4f} us)",
                f".include {os.path.abspath(self.header)}", f".include {os.path.abspath(self.netlist)}"]
        depth = 0
        for line in self.circuit:
            head = line.strip().lower()
            depth += head.startswith(".subckt")
            depth -= head.startswith(".ends")
            text.append(shifted(line, start) if depth == 0 else line)
        text += [f".param {name}={value}" for name, value in self.params.items()]
        text += state or []
        text += [".control", "save all"] + self.before
        text.append(f"echo \"stop_time = {self.tran[2]}\"" if index == 0 else "")
        text.append(f"tran {self.tran[1]} {length:.15e} 0 {step_ns}n")
        text += ["set filetype=binary", "write state.raw"]
        for line in self.after:
            parts = line.split()
            if parts[0].lower() == "wrdata":
                line = " ".join([parts[0], f"seg{index:03d}.{parts[1]}"] + parts[2:])
            text.append(line)
        text += [".endc", ".end", ""]
        return "\n".join(text)

    def attempt(self, index, start, end, step_ns, state, tries):
        """One try of a segment; returns (names, last state row) or the reason it stopped."""
        name = f"seg{index:03d}_try{tries}"
        open(os.path.join(self.folder, name + ".sp"), "w").write(self.deck(index, start, end - start, step_ns, state))
        raw = os.path.join(self.folder, "state.raw")
        if os.path.exists(raw):
            os.remove(raw)
        code, cpu = self.call(["ngspice", "-b", name + ".sp"], self.folder, os.path.join(self.folder, name + ".log"))
        self.cpu_s += cpu
        log = open(os.path.join(self.folder, name + ".log")).read()
        if index == 0 and self.stop is None:
            found = re.findall(r"^stop_time = (\S+)", log, re.M)
            if found:
                self.stop = measure.spice_number(found[-1])
        stop = TIMESTEP.search(log)
        if not stop and (code != 0 or STOPPED.search(log)):
            line = next((l.strip() for l in log.split("\n") if STOPPED.search(l)), f"exit code {code}")
            raise SegmentError(f"{self.label}segment {index}: ngspice failed with no time-step stop "
                               f"({line.replace('Error', 'error')}, see {self.folder}/{name}.log)")
        if not os.path.exists(raw):
            if stop:
                return "stopped before it wrote its state"
            raise SegmentError(f"{self.label}segment {index}: ngspice wrote no state (see {self.folder}/{name}.log)")
        names, last = read_raw(raw)
        os.remove(raw)
        if stop or last[0] < (end - start) * (1 - 1e-9):
            return f"ended early at {(start + last[0]) * 1e6:.4f} us"
        return names, last

    def segment(self, index, start, end, state, steps):
        """The segment through the steps given; returns its end state or None."""
        for tries, step in enumerate(steps, 1):
            got = self.attempt(index, start, end, step, state, tries)
            self.tries_max = max(self.tries_max, tries)
            if not isinstance(got, str):
                if tries > 1:
                    self.say(f"{self.label}segment {index} went through at a {step:g} ns maximum step")
                return got
            self.retries += 1
            self.say(f"{self.label}segment {index} ({start * 1e6:.4f}-{end * 1e6:.4f} us) at a {step:g} ns "
                     f"maximum step {got}")
        return None

    def run(self):
        """Runs every segment; returns the records joined into the run's folder."""
        os.makedirs(self.folder, exist_ok=True)
        gateoff.write_spiceinit(self.folder, os.environ["PDK_ROOT"], os.path.dirname(HERE))
        # run the first segment to the first join; it prints the deck's own stop time
        bounds = [0.0, make_clock.START + self.cycles * make_clock.TCLK + JOIN_NS * 1e-9]
        states, index = [None], 0
        while index < len(bounds) - 1:
            start, end = bounds[index], bounds[index + 1]
            got = self.segment(index, start, end, states[index], self.steps)
            if got is None and index > 0:
                # step back one join: the segment before, rerun at each step, gives a new state
                self.step_backs += 1
                self.say(f"{self.label}segment {index} failed at every step; rerunning segment {index - 1} with it")
                for step in self.steps:
                    back = self.segment(index - 1, bounds[index - 1], start, states[index - 1], (step,))
                    if back is None:
                        continue
                    states[index] = self.ic(back)
                    got = self.segment(index, start, end, states[index], self.steps)
                    if got is not None:
                        break
            if got is None:
                raise SegmentError(f"{self.label}segment {index} ({start * 1e6:.4f}-{end * 1e6:.4f} us) failed at every maximum step")
            if index == 0:
                if self.stop is None:
                    raise SegmentError("the first segment did not print the deck's stop time")
                if self.stop < end:
                    raise SegmentError(f"the run stops at {self.stop * 1e6:.4f} us, inside its first segment")
                bounds = [0.0] + joins(self.stop, self.cycles)
            states = states[:index + 1] + [self.ic(got)]
            index += 1
        self.segments = len(bounds) - 1
        return self.join(bounds)

    def ic(self, state):
        names, values = state
        return ic_lines(names[1:], values[1:], self.driven)

    def join(self, bounds):
        """Each record of the deck, its segments joined in time (a segment's first point, which
        repeats the one before's last, dropped) into the run's folder; the segment files go."""
        for record in self.records:
            names, parts = None, []
            for index, start in enumerate(bounds[:-1]):
                path = os.path.join(self.folder, f"seg{index:03d}.{record}")
                got, rows = read_record(path)
                if names is not None and got != names:
                    raise SegmentError(f"{path}: its columns differ from the segment before's")
                names = got
                rows[:, 0] += start
                parts.append(rows if index == 0 else rows[1:])
                os.remove(path)
            write_record(os.path.join(self.folder, record), names, np.vstack(parts))
        return [os.path.join(self.folder, r) for r in self.records]

    def cycles_run(self):
        return self.stop / make_clock.TCLK


def summary(runs):
    """The figures of the segmented runs together: segments, retries, tries_max, step_backs,
    cpu_s and sec_per_cycle (CPU time of every try, stopped ones too, over the cycles simulated)."""
    cpu = sum(r.cpu_s for r in runs)
    return {"segments": sum(r.segments for r in runs), "retries": sum(r.retries for r in runs),
            "tries_max": max(r.tries_max for r in runs), "step_backs": sum(r.step_backs for r in runs),
            "cpu_s": cpu, "sec_per_cycle": cpu / sum(r.cycles_run() for r in runs)}


def parse_runs(specs):
    """[(label, {name: value})] from --run LABEL:NAME=VALUE,NAME=VALUE options."""
    runs = []
    for spec in specs:
        match = re.fullmatch(r"(\w+):(\w+=[^,]+(?:,\w+=[^,]+)*)", spec)
        if not match:
            raise SegmentError(f"--run {spec}: LABEL:NAME=VALUE[,NAME=VALUE] wanted")
        runs.append((match.group(1), dict(pair.split("=", 1) for pair in match.group(2).split(","))))
    if len({label for label, _ in runs}) != len(runs):
        raise SegmentError("two runs share a label")
    return runs


def run_deck(folder, deck, header, netlist, params, runs=(), cycles=CYCLES, call=launch, say=None):
    """The deck in segments in folder: once, or once for each (label, parameters) of runs, each in
    its own subfolder. Each record the deck writes (wrdata FILE) lands joined in folder as FILE,
    or as FILE with _LABEL before its extension. Returns the Run objects."""
    done = []
    for label, own in (list(runs) or [("", {})]):
        sub = os.path.join(folder, label or "segments")
        run = Run(sub, deck, header, netlist, dict(params, **own), cycles=cycles, call=call, say=say,
                  label=f"run {label}, " if label else "")
        for path in run.run():
            stem, ext = os.path.splitext(os.path.basename(path))
            os.replace(path, os.path.join(folder, f"{stem}_{label}{ext}" if label else stem + ext))
        done.append(run)
    return done


def main(argv, env):
    parser = argparse.ArgumentParser(description="a whole-circuit deck in segments, each a fresh ngspice from the last one's state")
    parser.add_argument("deck")
    parser.add_argument("post", nargs="?", help="post script, run in the bench's folder once every run has ended")
    parser.add_argument("--run", action="append", default=[], metavar="LABEL:NAME=VALUE",
                        help="a run of its own with these parameters (repeat for more)")
    parser.add_argument("--cycles", type=int, default=CYCLES, help=f"clock cycles a segment (default {CYCLES})")
    parser.add_argument("--gateoff", action="store_true",
                        help="on the stand-in of bench/gateoff.py (the MOS gate current off), for diagnosis")
    args = parser.parse_args(argv)
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "PDK_ROOT"):
        if not env.get(name):
            raise SegmentError(f"{name} is not set")
    for path in [args.deck, env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"]] + ([args.post] if args.post else []):
        if not os.path.isfile(path):
            raise SegmentError(f"{path}: no such file")
    if args.cycles < 1:
        raise SegmentError("--cycles must be at least 1")
    folder = os.path.abspath(env["SIGNOFF_DIR"])
    header = env["SIGNOFF_HEADER"]
    if args.gateoff:
        header = gateoff.make_stand_in(os.path.join(folder, "standin"), header, env["PDK_ROOT"])

    # run every segment, then the post script on the joined records
    runs = run_deck(folder, args.deck, header, env["SIGNOFF_NETLIST"], gateoff.parameter_values(env),
                    parse_runs(args.run), args.cycles, call=launch)
    printed = []
    if args.post:
        printed = gateoff.figures(gateoff.run_post(args.post, dict(env, SIGNOFF_DIR=folder)))
    for line in printed:
        print(line)
    for name, value in summary(runs).items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:], dict(os.environ)))
    except (SegmentError, gateoff.StandInError) as error:
        print(f"segmented: {error}", file=sys.stderr)
        sys.exit(1)
