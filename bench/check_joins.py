"""Join check of a segmented run"""
import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
import gateoff  # noqa: E402
import make_clock  # noqa: E402
import measure  # noqa: E402
import segmented  # noqa: E402

CYCLES_AFTER = 3
BITS = ("v(d1)", "v(d2)", "v(y1)")
SKIP = ("time", "v(clk)", "v(rst)", "pw")


def compare(a, b, join, vdd, cycles=CYCLES_AFTER):
    """{column: (largest difference, bits equal)} of two records at the first `cycles` clk
    falling edges after join: the difference in volts for analog columns, for bit columns
    (d1, d2, y1) whether every level agrees. Refuses records with too few edges after join."""
    falls = measure.edges(a["time"], a["v(clk)"], vdd / 2, rising=False)
    falls = falls[falls > join][:cycles]
    if len(falls) < cycles:
        raise measure.MeasureError(f"{len(falls)} clk falling edges after the join, {cycles} wanted")
    out = {}
    for name in a:
        if name in SKIP:
            continue
        if name not in b:
            raise measure.MeasureError(f"the second record has no {name}")
        va = measure.sample(a["time"], a[name], falls)
        vb = measure.sample(b["time"], b[name], falls)
        if name in BITS:
            out[name] = (None, bool(np.all((va > vdd / 2) == (vb > vdd / 2))))
        else:
            out[name] = (float(np.max(np.abs(va - vb))), None)
    return out


def stop_time(folder):
    """The run's stop time, as its first segment printed it."""
    found = re.findall(r"^stop_time = (\S+)", open(os.path.join(folder, "seg000_try1.log")).read(), re.M)
    if not found:
        raise measure.MeasureError(f"{folder}/seg000_try1.log names no stop time")
    return measure.spice_number(found[-1])


def double(folder, join, bounds, option=""):
    """From the state that started the segment before the join: one run over that segment and
    the next, in folder/check_joins/jJOIN; returns its record in the run's time."""
    index = join - 1
    for k in (index, join):
        if os.path.exists(os.path.join(folder, f"seg{k:03d}_try2.sp")):
            raise measure.MeasureError(f"segment {k} was retried: its first try's deck is not what ran")
    deck = open(os.path.join(folder, f"seg{index:03d}_try1.sp")).read()
    length = bounds[join + 1] - bounds[index]
    deck, count = re.subn(r"^tran (\S+) \S+ 0 (\S+)$", lambda m: f"tran {m.group(1)} {length:.15e} 0 {m.group(2)}", deck, flags=re.M)
    records = re.findall(rf"^wrdata seg{index:03d}\.(\S+)", deck, re.M)
    if len(records) != 1:
        raise measure.MeasureError(f"seg{index:03d}_try1.sp writes {len(records)} records, one wanted")
    record = records[0]
    deck = deck.replace(f"seg{index:03d}.{record}", f"double.{record}")
    if count != 1:
        raise measure.MeasureError(f"seg{index:03d}_try1.sp: no tran line to lengthen")
    if option:
        deck = deck.replace("\n.control\n", f"\n.option {option}\n.control\n", 1)
    work = os.path.join(folder, "check_joins", f"j{join}" + ("_" + re.sub(r"\W", "_", option) if option else ""))
    os.makedirs(work, exist_ok=True)
    gateoff.write_spiceinit(work, os.environ["PDK_ROOT"], os.path.dirname(HERE))
    open(os.path.join(work, "double.sp"), "w").write(deck)
    with open(os.path.join(work, "double.log"), "w") as log:
        subprocess.run(["ngspice", "-b", "double.sp"], cwd=work, stdout=log, stderr=subprocess.STDOUT)
    if os.path.exists(os.path.join(work, "state.raw")):
        os.remove(os.path.join(work, "state.raw"))
    if segmented.TIMESTEP.search(open(os.path.join(work, "double.log")).read()):
        raise measure.MeasureError(f"the run over segments {index} and {join} stopped (see {work}/double.log)")
    data = measure.read_wrdata(os.path.join(work, f"double.{record}"))
    data["time"] = data["time"] + bounds[index]
    return data


def main(argv):
    parser = argparse.ArgumentParser(description="joins of a segmented run against one run over both segments")
    parser.add_argument("folder", help="the segmented run's folder (its segment decks and logs)")
    parser.add_argument("record", help="the joined record of the run, e.g. .../mod_dc.txt")
    parser.add_argument("--joins", required=True, help="join numbers, with commas (join k starts segment k)")
    parser.add_argument("--cycles", type=int, default=segmented.CYCLES)
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--jobs", type=int, default=1)
    parser.add_argument("--spread", default="", metavar="OPTION",
                        help="also run each double again with this .option (e.g. trtol=6.5): the simulator's own spread")
    args = parser.parse_args(argv)
    folder = os.path.abspath(args.folder)
    bounds = [0.0] + segmented.joins(stop_time(folder), args.cycles)
    whole = measure.read_wrdata(args.record)
    joins = [int(j) for j in args.joins.split(",")]
    if any(j < 1 or j + 1 >= len(bounds) for j in joins):
        raise measure.MeasureError(f"joins run from 1 to {len(bounds) - 2}")

    # one run over both segments at each join, then the comparison at the next edges
    def judged(job):
        try:
            return double(folder, job[0], bounds, job[1])
        except measure.MeasureError as error:
            return str(error)

    jobs = [(j, "") for j in joins] + ([(j, args.spread) for j in joins] if args.spread else [])
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        done = list(pool.map(judged, jobs))
    runs, spreads = done[:len(joins)], done[len(joins):] or [None] * len(joins)
    worst, count = 0.0, 0
    for join, run, spread in zip(joins, runs, spreads):
        if isinstance(run, str):
            print(f"join {join} at {bounds[join] * 1e6:.4f} us: not judged, {run}")
            continue
        found = compare(whole, run, bounds[join], args.vdd)
        bits = all(equal for _, equal in found.values() if equal is not None)
        analog = {name: diff for name, (diff, _) in found.items() if diff is not None}
        worst, count = max([worst] + list(analog.values())), count + 1
        text = ", ".join(f"{name} {diff * 1e3:.4f} mV" for name, diff in analog.items())
        print(f"join {join} at {bounds[join] * 1e6:.4f} us: bits {'equal' if bits else 'differ'}; largest differences "
              f"over {CYCLES_AFTER} cycles: {text}")
        if isinstance(spread, str):
            print(f"  with {args.spread}: not run, {spread}")
        elif spread is not None:
            found = compare(run, spread, bounds[join], args.vdd)
            text = ", ".join(f"{n} {d * 1e3:.4f} mV" for n, (d, _) in found.items() if d is not None)
            print(f"  the same run over both segments against itself with {args.spread}: {text}")
    if count == 0:
        raise measure.MeasureError("no join could be judged")
    print(f"worst_mv = {worst * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (measure.MeasureError, segmented.SegmentError, OSError) as error:
        print(f"check_joins: {error}", file=sys.stderr)
        sys.exit(1)
