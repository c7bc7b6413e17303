# ------------------------------------------------------------------------
# pair_forced_hold.py    forced-hold error of both channels of the pair
# ------------------------------------------------------------------------

import numpy as np

from measure import forced_hold, pair_waves, raw, waves

STATES = {False: "newest_b low", True: "newest_b high"}
KINDS  = {False: "normal mode", True: "continuous track"}


def normal_samples(time, clock, newest_b, vdd, differences, ack_hold, ack_track, before):
    """{channel: value} of each channel's last normal sample read before the first request.

    Only edges after forced_hold.WARMUP count, and no mode may be
    acknowledged between a sample's edge and its read.
    """
    instants, channels, reads, _ = pair_waves.sampling_edges(time, clock, newest_b, vdd)
    found = {}
    for edge, channel, read in zip(instants, channels, reads):
        if edge < forced_hold.WARMUP or read >= before:
            continue
        span = (time >= edge) & (time <= read)
        if np.any(forced_hold.high(ack_hold[span], vdd)) or np.any(forced_hold.high(ack_track[span], vdd)):
            continue
        name = pair_waves.CHANNELS[channel]
        found[name] = float(waves.at(time, differences[name], read)[0])
    for name in pair_waves.CHANNELS:
        if name not in found:
            raise waves.MeasureError(f"channel {name.upper()} holds no normal sample between "
                                     f"{forced_hold.WARMUP:.3g} s and the first request at {before:.4g} s")
    return found


def flop_state(time, newest_b, ack_hold, vdd, entry):
    """newest_b through the forced hold entered at entry, which must not change until it is left."""
    falls = waves.crossings(time, ack_hold, vdd / 2, False)
    falls = falls[falls > entry]
    leave = falls[0] if falls.size else time[-1]
    levels = forced_hold.high(newest_b[(time >= entry + forced_hold.EDGE) & (time <= leave)], vdd)
    if levels.size == 0 or np.any(levels != levels[0]):
        raise waves.MeasureError(f"newest_b changes in the forced hold entered at {entry:.4g} s")
    return bool(levels[0])


def errors(plot):
    """[(from continuous track, newest_b high, channel, error in V)] of every forced hold and channel."""
    time, clock, vdd = plot["time"], plot["v(clk)"], waves.supply(plot)
    ack_hold, ack_track, newest_b = plot["v(ack_hold)"], plot["v(ack_track)"], plot["v(newest_b)"]
    differences = pair_waves.outputs(plot)
    requests = waves.crossings(time, plot["v(holdsrc)"], vdd / 2, True)
    if not requests.size:
        raise waves.MeasureError("the bench never requests forced hold")
    normal = normal_samples(time, clock, newest_b, vdd, differences, ack_hold, ack_track, requests[0])
    found = []
    for request in requests:
        from_track = bool(forced_hold.high(waves.at(time, ack_track, request)[0], vdd))
        state = None
        for name in pair_waves.CHANNELS:
            value, entry = forced_hold.forced_value(time, clock, vdd, differences[name], ack_hold,
                                                    plot[f"v(xdut.phi_{name})"], request)
            if state is None:
                state = flop_state(time, newest_b, ack_hold, vdd, entry)
            found.append((from_track, state, name, value - normal[name]))
    return found, normal


def worst(found):
    """Figures from the errors: the larger magnitude overall and the worst of each kind of entry, in mV."""
    for from_track, kind in KINDS.items():
        for state, level in STATES.items():
            if not any(entry[0] == from_track and entry[1] == state for entry in found):
                raise waves.MeasureError(f"forced hold is never entered from {kind} with {level}")
    figures = {"error_mv": max(abs(entry[3]) for entry in found) * 1e3}
    for from_track, key in ((False, "from_normal_mv"), (True, "from_track_mv")):
        figures[key] = max((entry[3] for entry in found if entry[0] == from_track), key=abs) * 1e3
    for name in pair_waves.CHANNELS:
        figures[f"error_{name}_mv"] = max((entry[3] for entry in found if entry[2] == name), key=abs) * 1e3
    return figures


def measure():
    plot = raw.read(waves.run_file("pair_forced_hold.raw"))
    found, normal = errors(plot)
    figures = worst(found)
    for name in pair_waves.CHANNELS:
        figures[f"normal_{name}_v"] = normal[name]
    return figures


if __name__ == "__main__":
    waves.main(measure)
