# ------------------------------------------------------------------------
# forced_hold.py    held value in forced hold against a normal sample
# ------------------------------------------------------------------------

import numpy as np

from measure import raw, waves

WARMUP = 40e-9
SETTLE = 30e-9
GUARD  = 100e-12
EDGE   = 1e-9


def high(wave, vdd):
    return wave > vdd / 2


def normal_sample(time, clock, vdd, difference, ack_hold, ack_track, before):
    """The last normal-mode sample whose hold phase ends before the first request.

    The value is read GUARD before the rising edge that ends the hold, and the
    sample counts only after WARMUP, once th_clock has flushed its start state.
    """
    rising, falling = waves.clock_edges(time, clock, vdd)
    found = None
    for edge in falling[falling >= WARMUP]:
        following = rising[rising > edge]
        if not following.size or following[0] - GUARD >= before:
            break
        read = following[0] - GUARD
        span = (time >= edge) & (time <= read)
        if np.any(high(ack_hold[span], vdd)) or np.any(high(ack_track[span], vdd)):
            continue
        found = read
    if found is None:
        raise waves.MeasureError(f"no normal sample is held between {WARMUP:.3g} s and the first request at {before:.4g} s")
    return float(waves.at(time, difference, found)[0])


def forced_value(time, clock, vdd, difference, ack_hold, phi, request):
    """Held value once settled in the forced hold that follows request.

    The value is read GUARD before a rising clk edge, at the same clock phase
    as the normal sample, so coupling from the clock is alike in both.
    """
    rises = waves.crossings(time, ack_hold, vdd / 2, True)
    rises = rises[rises > request]
    if not rises.size:
        raise waves.MeasureError(f"forced hold was not entered after the request at {request:.4g} s")
    entry = rises[0]
    falls = waves.crossings(time, ack_hold, vdd / 2, False)
    falls = falls[falls > entry]
    leave = falls[0] if falls.size else time[-1]
    rising, _ = waves.clock_edges(time, clock, vdd)
    reads = rising - GUARD
    reads = reads[(reads >= entry + SETTLE) & (reads < leave)]
    if not reads.size:
        raise waves.MeasureError(f"forced hold from {entry:.4g} s to {leave:.4g} s is too short to settle")
    read = reads[-1]
    span = (time >= entry + EDGE) & (time <= read)
    if np.any(high(phi[span], vdd)):
        raise waves.MeasureError(f"phi rose in forced hold between {entry:.4g} s and {read:.4g} s")
    return float(waves.at(time, difference, read)[0]), entry


def errors(time, clock, vdd, request_source, ack_hold, ack_track, phi, difference):
    """(error from normal mode, error from continuous track), in V, each the worst of its entries."""
    requests = waves.crossings(time, request_source, vdd / 2, True)
    if not requests.size:
        raise waves.MeasureError("the bench never requests forced hold")
    normal = normal_sample(time, clock, vdd, difference, ack_hold, ack_track, requests[0])
    worst = {False: None, True: None}
    for request in requests:
        from_track = bool(high(waves.at(time, ack_track, request)[0], vdd))
        value, _ = forced_value(time, clock, vdd, difference, ack_hold, phi, request)
        error = value - normal
        if worst[from_track] is None or abs(error) > abs(worst[from_track]):
            worst[from_track] = error
    for from_track, name in ((False, "normal mode"), (True, "continuous track")):
        if worst[from_track] is None:
            raise waves.MeasureError(f"forced hold is never requested from {name}")
    return worst[False], worst[True], normal


def measure():
    plot = raw.read(waves.run_file("forced_hold.raw"))
    vdd = waves.supply(plot)
    from_normal, from_track, normal = errors(
        plot["time"], plot["v(clk)"], vdd, plot["v(holdsrc)"], plot["v(ack_hold)"], plot["v(ack_track)"],
        plot["v(xdut.phi)"], plot["v(outp)"] - plot["v(outn)"])
    return {"error_mv": max(abs(from_normal), abs(from_track)) * 1e3,
            "from_normal_mv": from_normal * 1e3,
            "from_track_mv": from_track * 1e3,
            "normal_held_v": normal}


if __name__ == "__main__":
    waves.main(measure)
