"""Post script of int1_pole"""
import os
import sys

import numpy as np

import measure

VDD = float(os.environ.get("SIGNOFF_VDD", "1.2"))
VREFN, VREF, SKIP, CYCLES = 0.30, 0.5, 12, 16


def fitted_edges(path, cycles=CYCLES):
    """The run's columns and its fitted cycles' clk falling edges (the end of phi1, v1 held)."""
    data = measure.read_wrdata(path)
    times = measure.edges(data["time"], data["v(clk)"], VDD / 2, rising=False)
    times = times[SKIP:SKIP + cycles + 1]
    if len(times) < cycles + 1:
        raise measure.MeasureError(f"{path}: {len(times)} cycles, {cycles + 1} wanted")
    return data, times


def sampled(path, cycles=CYCLES):
    return samples(*fitted_edges(path, cycles))


def samples(data, times):
    """v1, x's common mode and y1 (+-1) at each of the edges."""
    v1 = measure.sample(data["time"], data["v1d"], times)
    xcm = measure.sample(data["time"], data["xcm"], times)
    y = np.where(measure.sample(data["time"], data["v(y1)"], times) > VDD / 2, 1, -1)
    return v1, xcm, y


def x_common_mode(x):
    """Prints x's common mode and its distance from vrefn; False where it is more than 20 mV off,
    since a beta measured on a starved OTA means nothing (design review R1)."""
    xcm = float(np.mean(x))
    print(f"x_cm_v = {xcm:.5f}")
    print(f"xcm_err_mv = {abs(xcm - VREFN) * 1e3:.3f}")
    if abs(xcm - VREFN) > 0.020:
        print(f"post_pole: x common mode {xcm:.4f} V is not vrefn ± 20 mV; no beta", file=sys.stderr)
        return False
    return True


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    va, xa, ya = sampled(os.path.join(folder, "pole_a.txt"))
    vb, xb, yb = sampled(os.path.join(folder, "pole_b.txt"))
    if not np.array_equal(ya, yb):
        raise measure.MeasureError("the two runs saw different y1 patterns")

    # beta from the runs' difference (one DAC step) as d0*(1 - beta)^n; a1_eff from the DAC steps
    beta = measure.pole_error(va - vb)
    a1 = (measure.step_gain(va, ya[:-1], VREF) + measure.step_gain(vb, yb[:-1], VREF)) / 2
    if not x_common_mode(np.concatenate([xa, xb])):
        return 1
    print(f"beta = {abs(beta):.4e}")
    print(f"beta_signed = {beta:.4e}")
    print(f"a1_eff = {a1:.5f}")
    print(f"d0_v = {va[0] - vb[0]:.5f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except measure.MeasureError as error:
        print(f"post_pole: {error}", file=sys.stderr)
        sys.exit(1)
