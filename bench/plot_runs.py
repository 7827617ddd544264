"""Datasheet plots from the whole-modulator runs"""
import argparse
import glob
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402

TCLK = 195.3125e-9
FIGURE = re.compile(r"^\s*ones1\s*=\s*(\d+)\s*$", re.M)


class PlotError(Exception):
    """A run folder or a figure that the plot needs is missing."""


def ones1(folder):
    """The stage-1 count that post_mod_dc printed in a run folder's log."""
    for name in ("command.log", "post.log"):
        path = os.path.join(folder, name)
        if os.path.exists(path):
            found = FIGURE.findall(open(path).read())
            if len(found) == 1:
                return int(found[0])
    raise PlotError(f"{folder}: no single 'ones1 = N' in its log")


def dc_points(spec):
    """(xin, ones1) at tt from mod_dc's sweep and the model bench's two runs."""
    points = []
    for folder in sorted(glob.glob(os.path.join(spec, "mod_dc", "tt_xin_*"))):
        points.append((float(folder.rsplit("_xin_", 1)[1]), ones1(folder)))
    for name, xin in (("mod_p25", 0.25), ("mod_m50", -0.5)):
        folder = os.path.join(spec, "model", "tt", name)
        if not os.path.isdir(folder):
            raise PlotError(f"{folder}: no such run")
        points.append((xin, ones1(folder)))
    if len(points) < 3:
        raise PlotError(f"{spec}: {len(points)} DC points at tt")
    return sorted(points)


def main(argv):
    parser = argparse.ArgumentParser(description="Plots for the datasheet from the whole-modulator runs of a "
                                                 "`signoff run` (or `signoff sim`):")
    parser.add_argument("spec", help="signoff's spec folder (build/signoff/mash11/spec)")
    parser.add_argument("--corner", default="ss_cold", help="corner of the v1/v2 plot")
    parser.add_argument("--out", default="docs/img")
    parser.add_argument("--run", required=True, help="the run that made the folders, named on the plots")
    args = parser.parse_args(argv[1:])
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    # DC transfer at tt against the ideal (1 + xin)/2
    points = dc_points(args.spec)
    x = np.array([p[0] for p in points])
    d = np.array([p[1] for p in points]) / 256
    fig, ax = plt.subplots(figsize=(5, 3.4), dpi=100)
    line = np.linspace(-1, 1, 3)
    ax.plot(line, (1 + line) / 2, "-", color="0.6", label="ideal (1 + xin)/2")
    ax.plot(x, d, "o", label="transistors, tt (256 cycles)")
    for xi, di in zip(x, d):
        ax.annotate(f"{int(round(di * 256))}", (xi, di), textcoords="offset points", xytext=(4, -10), fontsize=7)
    ax.set_xlabel("DC input xin (of full scale ±0.5 V)")
    ax.set_ylabel("stage-1 ones density")
    ax.set_title(f"DC transfer ({args.run})", fontsize=9)
    ax.grid(True, alpha=0.3)
    ax.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(os.path.join(args.out, "dc_transfer.png"))
    plt.close(fig)

    # v1 and v2 over two periods of the model bench's +0.25 run at the corner
    path = os.path.join(args.spec, "model", args.corner, "mod_p25", "mod_dc.txt")
    if not os.path.exists(path):
        raise PlotError(f"{path}: no such record")
    data = measure.read_wrdata(path)
    t, clk = data["time"], data["v(clk)"]
    for name in ("v1d", "v2d"):
        if name not in data:
            raise PlotError(f"{path}: no column {name}")
    falls = measure.edges(t, clk, float(np.max(clk)) / 2, rising=False)
    if len(falls) < 200:
        raise PlotError(f"{path}: {len(falls)} clk falling edges")
    start = falls[150] - 0.75 * TCLK
    sel = (t >= start) & (t <= start + 2 * TCLK)
    fig, ax = plt.subplots(figsize=(6, 3.4), dpi=100)
    ax.plot((t[sel] - start) * 1e9, data["v1d"][sel], label="v1 (differential)")
    ax.plot((t[sel] - start) * 1e9, data["v2d"][sel], label="v2 (differential)")
    ax.plot((t[sel] - start) * 1e9, clk[sel] / float(np.max(clk)) * 0.1 - 0.6, color="0.5", label="clk (scaled)")
    ax.set_xlabel("time (ns), two periods in the counted run")
    ax.set_ylabel("V")
    ax.set_title(f"v1 and v2 at {args.corner}, xin = +0.25 ({args.run})", fontsize=9)
    ax.grid(True, alpha=0.3)
    ax.legend(fontsize=7, loc="upper right")
    fig.tight_layout()
    fig.savefig(os.path.join(args.out, "v1v2_cycle.png"))
    plt.close(fig)
    print(f"plot_runs: {len(points)} DC points, v1/v2 at {args.corner} -> {args.out}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (PlotError, measure.MeasureError) as error:
        print(f"plot_runs: {error}", file=sys.stderr)
        sys.exit(1)
