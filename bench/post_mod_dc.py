"""Post script of mod_dc"""
import os
import sys

import numpy as np

import measure

VDD = float(os.environ.get("SIGNOFF_VDD", "1.2"))
COUNT, VREF = 256, 0.5
# d1 and d2 must change within 20 ns of clk rising (the pins' timing); every decision of the
# CI runs settled within 4.4-7.8 ns, and a latch that flips inside one long simulator step
# changes its output tens of ns later (34 ns in the case of docs/failures.md)
LATE_NS = 20.0
# wrong decisions are judged beyond the comparators' offset (sigma 3.4 mV)
BAND_MV = 10.0


def main():
    if "SIGNOFF_XIN" not in os.environ:
        raise measure.MeasureError("SIGNOFF_XIN is not set: the row must say at = {xin = ...}")
    xin = float(os.environ["SIGNOFF_XIN"])
    folder = os.environ.get("SIGNOFF_DIR", ".")
    data = measure.read_wrdata(os.path.join(folder, "mod_dc.txt"))
    t, clk = data["time"], data["v(clk)"]

    # d1 and d2 at the 256 clk falling edges after rst falls
    released = [measure.release(t, data["v(rst)"], clk, VDD)]
    d1, times = measure.bits_on_edges(t, clk, data["v(d1)"], VDD, released[0], COUNT)
    d2, _ = measure.bits_on_edges(t, clk, data["v(d2)"], VDD, released[0], COUNT)
    ones1, ones2 = int(d1.sum()), int(d2.sum())
    print(f"ones1 = {ones1}")
    print(f"ones2 = {ones2}")
    print(f"ones1_err = {measure.ones_error(ones1, COUNT, xin):g}")

    # timing of d1: the longest delay from clk rising to a d1 edge, and the first rise after rst
    late = []
    for name in ("d1", "d2"):
        delays = measure.edge_delays(t, clk, data[f"v({name})"], VDD, released[0])
        if name == "d1":
            if len(delays) == 0:
                raise measure.MeasureError("d1 never changes after reset: the loop is dead")
            print(f"td_d1_ns = {np.max(delays) * 1e9:.2f}")
        late += list(delays[delays > LATE_NS * 1e-9])
    first_up = measure.edges(t, data["v(d1)"], VDD / 2, True)
    first_up = first_up[first_up > released[0]]
    if len(first_up):
        print(f"t_first_d1_ns = {(first_up[0] - released[0]) * 1e9:.2f}")

    # count the outputs that change late: the signature of a latch flipped inside one step
    print(f"late_edges = {len(late)}")
    if late:
        print(f"late_max_ns = {max(late) * 1e9:.2f}")

    # stage 2's update fitted from v1, v2, y1 and y2 (second review case 1)
    v1 = measure.sample(t, data["v1d"], times)
    v2 = measure.sample(t, data["v2d"], times)
    y1, y2 = 2 * d1 - 1, 2 * d2 - 1
    print("\n".join(measure.stage2_lines(v2, v1[:-1], y1[:-1], y2[:-1], VREF)))
    # decisions against the sign of the comparator's input, v sampled as the fit samples it (the
    # integrators hold it through phi1, when the comparators decide): a wrong decision at a v of
    # millivolts acts as a comparator error, which the loop shapes; beyond the band it does not
    for name, v, y in (("y1", v1, y1), ("y2", v2, y2)):
        wrong = measure.wrong_decisions(v, y)
        print(f"{name}_wrong = {len(wrong)}")
        print(f"{name}_wrong_out = {int(np.sum(wrong > BAND_MV * 1e-3))}")
        if len(wrong):
            print(f"{name}_wrong_max_mv = {wrong[0] * 1e3:.3f}")

    # mean power from rst's release to the record's end
    print(f"power_mw = {measure.mean_over(t, data['pw'], released[0], t[-1]) * 1e3:.5f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except measure.MeasureError as error:
        print(f"post_mod_dc: {error}", file=sys.stderr)
        sys.exit(1)
