"""Post script of int2_fit"""
import os
import sys

import measure
# the stimulus's updates and reference, as bench/int2_stimulus.inc was generated with them
from make_int2_stimulus import UPDATES, VREF

VDD = float(os.environ.get("SIGNOFF_VDD", "1.2"))


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    data = measure.read_wrdata(os.path.join(folder, "int2_fit.txt"))
    t, clk = data["time"], data["v(clk)"]

    # sample v1, v2 and the decisions at the clk falling edges from rst's release, as post_mod_dc does
    released = measure.release(t, data["v(rst)"], clk, VDD)
    y1, times = measure.bits_on_edges(t, clk, data["v(y1)"], VDD, released, UPDATES + 1)
    y2, _ = measure.bits_on_edges(t, clk, data["v(y2)"], VDD, released, UPDATES + 1)
    v1 = measure.sample(t, data["v1d"], times)
    v2 = measure.sample(t, data["v2d"], times)
    y1, y2 = 2 * y1 - 1, 2 * y2 - 1

    # fit v2[n+1] from v2[n], v1[n], y1[n] and y2[n]
    print("\n".join(measure.stage2_lines(v2, v1[:-1], y1[:-1], y2[:-1], VREF)))
    print(f"v2_max_mv = {max(abs(v2)) * 1e3:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except measure.MeasureError as error:
        print(f"post_int2_fit: {error}", file=sys.stderr)
        sys.exit(1)
