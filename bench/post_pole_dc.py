"""Post script of int1_pole_dc"""
import os
import sys

import numpy as np

import measure
import post_pole

# 33 samples: four periods of the +0.25 FS pattern, eight of the -0.5 FS one
CYCLES = 32
VCM = 0.55


def sampled(path):
    """post_pole's samples over the fitted cycles, with v1's common mode at the same edges."""
    data, times = post_pole.fitted_edges(path, CYCLES)
    if "v1cm" not in data:
        raise measure.MeasureError(f"{path}: no v1cm column")
    return (*post_pole.samples(data, times), measure.sample(data["time"], data["v1cm"], times))


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    va, xa, ya, cma = sampled(os.path.join(folder, "pole_a.txt"))
    vb, xb, yb, cmb = sampled(os.path.join(folder, "pole_b.txt"))
    if not np.array_equal(ya, yb):
        raise measure.MeasureError("the two runs saw different y1 patterns")

    # beta from the runs' difference, with one offset for each phase of the pattern
    period = measure.pattern_period(ya[:-1])
    beta = measure.pole_error(va - vb, period)
    if not post_pole.x_common_mode(np.concatenate([xa, xb])):
        return 1
    print(f"beta = {abs(beta):.4e}")
    print(f"beta_signed = {beta:.4e}")
    print(f"period = {period}")
    cm = np.concatenate([cma, cmb])
    print(f"v1_cm_v = {np.mean(cm):.5f}")
    print(f"v1_cm_err_mv = {abs(np.mean(cm) - VCM) * 1e3:.3f}")
    print(f"v1_a_min_v = {va.min():.4f}")
    print(f"v1_a_max_v = {va.max():.4f}")
    print(f"v1_b_min_v = {vb.min():.4f}")
    print(f"v1_b_max_v = {vb.max():.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except measure.MeasureError as error:
        print(f"post_pole_dc: {error}", file=sys.stderr)
        sys.exit(1)
