"""Block benches on phases from sources"""
import argparse
import os
import subprocess
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
import measure  # noqa: E402
import segmented  # noqa: E402

# Each line's (rising, falling) edge at the pin in ns from clk rising, both at vdd/2: clkgen
# loaded as in the modulator (int1 and int2 together), read off the meas lines of
# `signoff sim signoff/mash11.toml clkgen_phases --corner C --samples 0` at commit fecfc21
EDGES = {
    "tt": {"p1a": (4.313, 34.505), "p1a_b": (34.528, 4.324), "p1b": (36.082, 98.354),
           "p1b_b": (98.378, 36.105), "p1d": (4.413, 99.819), "p1d_b": (99.799, 4.431),
           "p2": (102.002, 0.671), "p2_b": (0.687, 102.002), "p2d": (103.718, 2.202),
           "p2d_b": (2.181, 103.715), "pc": (4.467, 99.790)},
    "ss_cold": {"p1a": (6.036, 39.072), "p1a_b": (39.099, 6.061), "p1b": (41.141, 98.814),
                "p1b_b": (98.849, 41.168), "p1d": (6.207, 100.807), "p1d_b": (100.768, 6.234),
                "p2": (103.764, 1.064), "p2_b": (1.086, 103.765), "p2d": (106.156, 3.156),
                "p2d_b": (3.119, 106.150), "pc": (6.300, 100.783)},
    "ff_hot": {"p1a": (3.583, 32.100), "p1a_b": (32.110, 3.605), "p1b": (33.640, 98.141),
               "p1b_b": (98.165, 33.666), "p1d": (3.649, 99.394), "p1d_b": (99.387, 3.667),
               "p2": (101.211, 0.469), "p2_b": (0.490, 101.221), "p2d": (102.787, 1.824),
               "p2d_b": (1.819, 102.797), "pc": (3.687, 99.373)},
    # the slow crossings, from the same bench's t_ and s_ lines with --at vdd=1.32 and --at temp=85
    # (0.01 ns resolution) at commit f2868c0
    "ss_cold vdd=1.32": {"p1a": (5.180, 43.660), "p1a_b": (43.690, 5.220), "p1b": (45.620, 98.370),
                         "p1b_b": (98.390, 45.640), "p1d": (5.320, 100.450), "p1d_b": (100.400, 5.340),
                         "p2": (103.090, 0.660), "p2_b": (0.680, 103.080), "p2d": (105.300, 2.700),
                         "p2d_b": (2.670, 105.280), "pc": (5.370, 100.380)},
    "ss_cold temp=85": {"p1a": (5.300, 36.630), "p1a_b": (36.660, 5.330), "p1b": (38.360, 98.760),
                        "p1b_b": (98.790, 38.390), "p1d": (5.470, 100.360), "p1d_b": (100.340, 5.500),
                        "p2": (103.000, 1.030), "p2_b": (1.060, 103.010), "p2d": (105.000, 2.750),
                        "p2d_b": (2.730, 105.000), "pc": (5.570, 100.350)},
}
# Each corner's own supply and temperature: a run away from them (signoff's at) is a crossing,
# named as the table names it
CORNERS = {"tt": (1.2, 27.0), "ss_cold": (1.08, -40.0), "ff_hot": (1.32, 85.0)}

# The drivers' lead in ns, from the start of a source edge to the pin's vdd/2 crossing: at the
# corners the mean over every line and both edges on this bench's own pins (rising and falling
# agreed within 2 ps). The crossings' leads were set by hand; in the CI run of commit 9d10075 the
# pins of int1_pole_dc's runs there sat +0.003 ns (1.32 V) and -0.028 ns (85 C) from them on the
# mean, 0.059 and 0.078 ns at most.
LEADS = {"tt": 0.243, "ss_cold": 0.300, "ff_hot": 0.210, "ss_cold vdd=1.32": 0.240, "ss_cold temp=85": 0.330}

# Largest distance of a pin's edge from the table before the run is refused. The lines carry
# different loads here (p2_b the most, pc the least), so each sits up to 0.09 ns off the mean lead.
TOLERANCE_NS = 0.1
# Cycles of the check, after the first two (the supply and the drivers settle)
FIRST, LAST = 2, 28


def condition(corner, vdd, temp):
    """The table's name for a corner run at this supply and temperature: the corner's own name at
    its own, else the corner with what differs ('ss_cold vdd=1.32')."""
    if corner not in CORNERS:
        return corner
    own_vdd, own_temp = CORNERS[corner]
    moved = [f"vdd={vdd:g}"] if abs(vdd - own_vdd) > 1e-9 else []
    moved += [f"temp={temp:g}"] if abs(temp - own_temp) > 1e-9 else []
    return " ".join([corner] + moved)


def param_lines(corner):
    lines = [f".param {name}_r={rise:.3f}n {name}_f={fall:.3f}n" for name, (rise, fall) in EDGES[corner].items()]
    return lines + [f".param lead={LEADS[corner]:.3f}n"]


def phase_error(path, corner, vdd):
    """The largest distance in ns of a pin's edge from the table, over cycles FIRST..LAST, for
    every line that the record holds. Refuses a record that holds none, or a line not in the table."""
    data = measure.read_wrdata(path)
    lines = [name[2:-1] for name in data if name.startswith("v(") and name != "v(clk)"]
    unknown = [name for name in lines if name not in EDGES[corner]]
    if unknown or not lines:
        raise measure.MeasureError(f"{path}: phase lines {unknown or 'none'} not in the table")
    starts = measure.edges(data["time"], data["v(clk)"], vdd / 2, rising=True)[FIRST:LAST]
    worst = 0.0
    for name in lines:
        rise, fall = EDGES[corner][name]
        for rising, offset in ((True, rise), (False, fall)):
            found = measure.edges(data["time"], data[f"v({name})"], vdd / 2, rising=rising)
            for start in starts:
                want = start + offset * 1e-9
                near = found[np.argmin(abs(found - want))]
                worst = max(worst, abs(near - want) * 1e9)
    return worst


def main(argv):
    parser = argparse.ArgumentParser(description="a block's deck on phases from sources at clkgen's measured edges, "
                                                 "in segments (bench/segmented.py), then its post script; checks "
                                                 "the phases.txt of every run against the table")
    parser.add_argument("deck")
    parser.add_argument("post")
    parser.add_argument("--run", action="append", default=[], metavar="LABEL:NAME=VALUE",
                        help="a run of its own with these parameters (repeat for more)")
    args = parser.parse_args(argv)
    folder = os.path.abspath(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    corner = condition(os.environ["SIGNOFF_CORNER"], vdd, float(os.environ["SIGNOFF_TEMP"]))
    name = os.path.splitext(os.path.basename(args.deck))[0]
    if corner not in EDGES:
        print(f"{name}: no phase edges for {corner}", file=sys.stderr)
        return 1

    # write the corner's header: signoff's own and the phase edges
    os.makedirs(folder, exist_ok=True)
    header = os.path.join(folder, "header_phases.spice")
    with open(header, "w") as out:
        out.write(f".include {os.path.abspath(os.environ['SIGNOFF_HEADER'])}\n")
        out.write("\n".join(param_lines(corner)) + "\n")
    print(f"{name}: {corner} phase edges in {header}", file=sys.stderr, flush=True)

    # run the deck in segments, then its post script
    env = dict(os.environ, SIGNOFF_HEADER=header)
    command = [sys.executable, os.path.join(HERE, "segmented.py"), args.deck, args.post]
    for run in args.run:
        command += ["--run", run]
    code = subprocess.call(command, env=env)
    if code != 0:
        return code

    # check the pins against the table in every run
    records = [f"phases_{label}.txt" for label, _ in segmented.parse_runs(args.run)] or ["phases.txt"]
    worst = max(phase_error(os.path.join(folder, record), corner, vdd) for record in records)
    print(f"phase_err_ns = {worst:.4f}")
    if worst > TOLERANCE_NS:
        print(f"{name}: a phase edge is {worst:.3f} ns off clkgen's at {corner}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (measure.MeasureError, segmented.SegmentError) as error:
        print(f"alone: {error}", file=sys.stderr)
        sys.exit(1)
