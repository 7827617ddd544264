"""Post script of int1_settle"""
import os
import sys

import measure

VDD = float(os.environ.get("SIGNOFF_VDD", "1.2"))


def main():
    data = measure.read_wrdata(os.path.join(os.environ.get("SIGNOFF_DIR", "."), "settle.txt"))
    t, v = data["time"], data["v1d"]
    starts = measure.edges(t, data["v(p2d)"], VDD / 2, rising=True)
    if len(starts) == 0:
        raise measure.MeasureError("p2d never rises")
    # from the last p2d rising edge (integration starts) to the end of the held phi2
    t0 = starts[-1]
    final = v[-1]
    step = final - measure.sample(t, v, [t0])[0]
    if abs(step) < 0.2:
        raise measure.MeasureError(f"the step is {step:.3f} V, not the full-scale 0.5 V: the bench is wrong")
    print(f"step_v = {step:.4f}")
    print(f"t_settle_ns = {measure.settling_time(t, v, t0, final, step, 1e-3) * 1e9:.2f}")
    print(f"t_settle_1pct_ns = {measure.settling_time(t, v, t0, final, step, 1e-2) * 1e9:.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except measure.MeasureError as error:
        print(f"post_settle: {error}", file=sys.stderr)
        sys.exit(1)
