#!/usr/bin/env python3
"""Good-part spread of the production test's counts"""
import argparse
import math
import os
import re
import subprocess
import sys
import tempfile

import numpy as np

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
SOURCES = ["tb/die.sv", "rtl/mash_test.sv", "model/mash11_model.sv"]

# cbuf is chopped, so its offset reaches the input as a tone at fs/2, not as a mean
SIGMA_CBUF_MV = 4.5474e-7   # cbuf_offset row, sigma of 30 samples at tt
SIGMA_OTA1_MV = 1.1621      # ota_offset row, OTA1, sigma of 30 samples at tt
G_CBUF = 0.9975             # cbuf's copy gain g
SIGMA_COMP_MV = 3.2069      # comp_offset row, sigma of 30 samples at tt
CORNERS = {"tt": 13.9, "ff_hot": 16.2}   # VN_UV, uV rms in band

DIE_LINE = re.compile(r"^die (\d+) ones1 (\d+) ones2 (\d+)$")
WINDOW_LINE = re.compile(r"^window (\d+) (\d+) (\d+) (\d+)$")


class SpreadError(Exception):
    pass


def input_offset_sigma_v(extra_mv=0.0):
    """Input-referred offset sigma in volts differential."""
    mv = math.sqrt(SIGMA_CBUF_MV ** 2 + ((1.0 - G_CBUF) * SIGMA_OTA1_MV) ** 2 + extra_mv ** 2)
    return mv * 1e-3


def draw_dies(n, seed, vn_uv, extra_mv=0.0):
    """n dies' parameters, drawn from one fixed seed."""
    rng = np.random.default_rng(seed)
    s_in = input_offset_sigma_v(extra_mv)
    dies = []
    for i in range(n):
        dies.append({
            "VOS_IN": float(rng.normal(0.0, s_in)),
            "VOS_C1": float(rng.normal(0.0, SIGMA_COMP_MV * 1e-3)),
            "VOS_C2": float(rng.normal(0.0, SIGMA_COMP_MV * 1e-3)),
            "VN_UV": vn_uv,
            "SEED": 1000 * seed + i + 1,
        })
    return dies


def write_top(dies):
    """The generated top: every die started by one test pulse, each printing its counts."""
    lines = ["`timescale 1ns/1ps", "module spread_tb;",
             "  logic clk = 1'b0;", "  always #(195.3125 / 2.0) clk = ~clk;",
             "  logic rst_n = 1'b0, test = 1'b0;", "  int n;"]
    for i, d in enumerate(dies):
        params = ", ".join(f".{k}({v!r})" for k, v in d.items())
        lines.append(f"  mash11_die #({params}) d{i} (.clk(clk), .rst_n(rst_n), .test(test), "
                     ".rst_req(1'b0), .rst(), .short_in(), .pass1(), .pass2(), .done());")
    done = " & ".join(f"d{i}.done" for i in range(len(dies)))
    lines += ["  initial begin",
              "    repeat (3) @(negedge clk);", "    rst_n = 1'b1;",
              "    @(posedge clk);", "    #37 test = 1'b1;",
              "    n = 0;",
              f"    while (({done}) !== 1'b1 && n < 4400) begin @(negedge clk); n++; end",
              '    $display("window %0d %0d %0d %0d", d0.u_test.W1_LO, d0.u_test.W1_HI, '
              'd0.u_test.W2_LO, d0.u_test.W2_HI);']
    for i in range(len(dies)):
        lines.append(f'    if (d{i}.done === 1\'b1) $display("die {i} ones1 %0d ones2 %0d", '
                     f"d{i}.u_test.ones1, d{i}.u_test.ones2);")
    lines += ["    $finish;", "  end", "endmodule", ""]
    return "\n".join(lines)


def parse_counts(text, n):
    """(window bounds, ones1 array, ones2 array) from the simulation's output; every die must
    print exactly once, and the window once."""
    windows, got = [], {}
    for line in text.splitlines():
        line = line.strip()
        m = WINDOW_LINE.match(line)
        if m:
            windows.append(tuple(int(v) for v in m.groups()))
            continue
        if line.startswith("die"):
            m = DIE_LINE.match(line)
            if not m:
                raise SpreadError(f"unparsed line: {line!r}")
            i = int(m.group(1))
            if i in got or i >= n:
                raise SpreadError(f"die {i} printed twice or out of range")
            got[i] = (int(m.group(2)), int(m.group(3)))
    if len(windows) != 1:
        raise SpreadError(f"window line printed {len(windows)} times")
    missing = [i for i in range(n) if i not in got]
    if missing:
        raise SpreadError(f"{len(missing)} dies printed no counts (first: die {missing[0]})")
    ones1 = np.array([got[i][0] for i in range(n)], dtype=float)
    ones2 = np.array([got[i][1] for i in range(n)], dtype=float)
    return windows[0], ones1, ones2


def summarize(counts, lo, hi):
    """Mean, sigma (population), least, greatest; sigma of the spread from the mean to each bound;
    dies outside [lo, hi]. A spread of zero gives inf sigma to a bound that the mean is inside."""
    c = np.asarray(counts, dtype=float)
    if c.size == 0:
        raise SpreadError("no counts")
    mean, sigma = float(c.mean()), float(c.std())
    def to_bound(dist):
        if sigma > 0:
            return dist / sigma
        return math.inf if dist >= 0 else -math.inf
    return {"mean": mean, "sigma": sigma, "least": float(c.min()), "greatest": float(c.max()),
            "sigmas_to_lo": to_bound(mean - lo), "sigmas_to_hi": to_bound(hi - mean),
            "outside": int(np.sum((c < lo) | (c > hi)))}


def run(dies, workdir):
    top = os.path.join(workdir, "spread_tb.sv")
    with open(top, "w") as f:
        f.write(write_top(dies))
    vvp = os.path.join(workdir, "spread_tb.vvp")
    cmd = ["iverilog", "-g2012", "-o", vvp, top] + [os.path.join(ROOT, s) for s in SOURCES]
    r = subprocess.run(cmd, capture_output=True, text=True)
    if r.returncode != 0:
        raise SpreadError(f"iverilog failed: {r.stderr.strip()}")
    r = subprocess.run(["vvp", "-n", vvp], capture_output=True, text=True, cwd=workdir)
    if r.returncode != 0:
        raise SpreadError(f"vvp failed: {r.stderr.strip()}")
    return r.stdout


def main(argv=None):
    ap = argparse.ArgumentParser(description="The good-part spread of the production test's counts, from the model "
                                             "over seeded dies.")
    ap.add_argument("--dies", type=int, default=200)
    ap.add_argument("--seed", type=int, default=1)
    # an input offset that no bench measures (switch charge injection)
    ap.add_argument("--vos-extra-mv", type=float, default=0.0)
    a = ap.parse_args(argv)
    print(f"input offset sigma {input_offset_sigma_v(a.vos_extra_mv) * 1e6:.3f} uV, "
          f"comparators {SIGMA_COMP_MV} mV, {a.dies} dies a corner, seed {a.seed}")

    # all dies of a corner in one Icarus simulation, then the counts against the windows
    for k, (corner, vn) in enumerate(CORNERS.items()):
        dies = draw_dies(a.dies, a.seed + k, vn, a.vos_extra_mv)
        with tempfile.TemporaryDirectory(prefix="spread_") as wd:
            text = run(dies, wd)
        (w1lo, w1hi, w2lo, w2hi), ones1, ones2 = parse_counts(text, a.dies)
        s1 = summarize(ones1, w1lo, w1hi)
        s2 = summarize(ones2, w2lo, w2hi)
        print(f"{corner} (VN_UV {vn}): stage 1 window {w1lo}..{w1hi}: mean {s1['mean']:.2f} "
              f"sigma {s1['sigma']:.3f} least {s1['least']:.0f} greatest {s1['greatest']:.0f}; "
              f"{s1['sigmas_to_lo']:.1f} sigma to the low bound, {s1['sigmas_to_hi']:.1f} to the "
              f"high; {s1['outside']} dies outside")
        print(f"{corner} (VN_UV {vn}): stage 2 window {w2lo}..{w2hi}: mean {s2['mean']:.1f} "
              f"sigma {s2['sigma']:.1f} least {s2['least']:.0f} greatest {s2['greatest']:.0f}; "
              f"{s2['outside']} dies outside")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except SpreadError as e:
        print(f"spread: {e}", file=sys.stderr)
        sys.exit(1)
