# ------------------------------------------------------------------------
# settle.py    settling of the hold nodes after a full-scale step
# ------------------------------------------------------------------------

import numpy as np

from measure import raw, waves

BAND      = 1e-3
STEP_MIN  = 0.2
WARMUP    = 4


def settle_time(time, node, target, start, stop):
    """Last exit of node from BAND about target within [start, stop], from start.

    A node still outside the band at stop gives stop - start, the whole track
    phase, because settling was never seen.
    """
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    error = np.abs(np.interp(t, time, node) - np.interp(t, time, target))
    outside = np.nonzero(error > BAND)[0]
    if not outside.size:
        return 0.0
    last = outside[-1]
    if last == len(t) - 1:
        return stop - start
    e0, e1 = error[last], error[last + 1]
    return t[last] + (e0 - BAND) / (e0 - e1) * (t[last + 1] - t[last]) - start


def steps(time, clock, vdd, node, target):
    """(start, stop, sign) of each track phase after the warm-up that opens on a full-scale step.

    The first track phases start from the operating point, where the boost
    capacitors are still empty and th_clock's flip-flops hold whatever state
    the solver left, so they are left out.
    """
    rising, falling = waves.clock_edges(time, clock, vdd)
    found = []
    for start in rising[WARMUP:]:
        later = falling[falling > start]
        if not later.size:
            continue
        jump = waves.at(time, target, start) - waves.at(time, node, start)
        if abs(jump[0]) > STEP_MIN:
            found.append((start, later[0], np.sign(jump[0])))
    return found


def worst(time, clock, vdd, sides):
    """Worst settling time of each step sign over the sides, each side (node, target)."""
    by_sign = {}
    for node, target in sides:
        for start, stop, sign in steps(time, clock, vdd, node, target):
            value = settle_time(time, node, target, start, stop)
            by_sign[sign] = max(by_sign.get(sign, 0.0), value)
    if set(by_sign) != {-1.0, 1.0}:
        raise waves.MeasureError(f"steps of both signs are needed, found {sorted(by_sign)}")
    return by_sign[1.0], by_sign[-1.0]


def measure():
    plot = raw.read(waves.run_file("settle.raw"))
    vdd = waves.supply(plot)
    sides = [(plot["v(xdut.hold_p)"], plot["v(sourcep)"]), (plot["v(xdut.hold_n)"], plot["v(sourcen)"])]
    up, down = worst(plot["time"], plot["v(clk)"], vdd, sides)
    return {"settle_ns": max(up, down) * 1e9, "settle_rise_ns": up * 1e9, "settle_fall_ns": down * 1e9}


if __name__ == "__main__":
    waves.main(measure)
