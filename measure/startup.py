# ------------------------------------------------------------------------
# startup.py    follower bias start-up after a supply ramp
# ------------------------------------------------------------------------

import numpy as np

from measure import raw, waves

BAND       = 0.01
LIVE_FLOOR = 300e-6
RAMP_TOL   = 1e-4


def ramp_end(time, supply):
    """First instant at which the supply reaches its final level."""
    final = supply[-1]
    if final <= 0:
        raise waves.MeasureError("the supply never rises")
    reached = np.nonzero(supply >= final * (1 - RAMP_TOL))[0]
    return float(time[reached[0]])


def last_exit(time, current, live):
    """Last instant at which current leaves the band about live, or None if it never leaves.

    A record that ends outside the band has no last exit, so the caller must
    check the final sample before trusting this.
    """
    error = np.abs(current - live) - BAND * abs(live)
    outside = np.nonzero(error > 0)[0]
    if outside.size == 0:
        return None
    k = outside[-1]
    if k == len(time) - 1:
        return float(time[-1])
    t0, t1 = time[k], time[k + 1]
    e0, e1 = error[k], error[k + 1]
    return float(t0 + e0 * (t1 - t0) / (e0 - e1))


def start_us(time, supply, current, live):
    """max(0, last exit from the band minus the end of the ramp), in us.

    A record whose last sample lies outside the band gets the whole record
    length, which fails any limit shorter than the run.
    """
    if abs(current[-1] - live) > BAND * abs(live):
        return float(time[-1] - time[0]) * 1e6
    exit_time = last_exit(time, current, live)
    if exit_time is None:
        return 0.0
    return max(0.0, exit_time - ramp_end(time, supply)) * 1e6


def live_current(plot):
    """Follower current at the operating point with the supply at vdd."""
    live = -float(plot["i(vfol)"][0])
    if live < LIVE_FLOOR:
        raise waves.MeasureError(f"the followers draw {live * 1e6:.1f} uA at the operating point, "
                                 f"below the {LIVE_FLOOR * 1e6:.0f} uA floor, so the bias is not live")
    return live


def measure():
    live = live_current(raw.read(waves.run_file("startup_op.raw")))
    plot = raw.read(waves.run_file("startup.raw"))
    time, supply, current = plot["time"], plot["v(vddf)"], -plot["i(vfol)"]
    if time.size < 2:
        raise waves.MeasureError("the transient holds fewer than two points")
    return {"start_us":    start_us(time, supply, current, live),
            "live_ua":     live * 1e6,
            "end_ua":      current[-1] * 1e6,
            "ramp_end_us": ramp_end(time, supply) * 1e6}


if __name__ == "__main__":
    waves.main(measure)
