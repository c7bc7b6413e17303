# ------------------------------------------------------------------------
# pair_waves.py    sampling edges and held values of the pair
# ------------------------------------------------------------------------

import numpy as np

from measure import waves

CHANNELS = ("a", "b")
GUARD    = 100e-12

# a channel in hold moves this share of the tracking channel's travel at most
HOLD_SHARE = 0.1


def outputs(plot):
    """Differential held output of each channel."""
    return {"a": plot["v(outpa)"] - plot["v(outna)"], "b": plot["v(outpb)"] - plot["v(outnb)"]}


def sampling_edges(time, clock, newest_b, vdd, guard=GUARD):
    """(instants, channels, reads, starts) of every falling clk edge whose sample is read in the record.

    The channel that samples at a falling edge is the one that newest_b names
    at the next rising edge (0 for A, 1 for B). Its hold ends at the second
    rising edge after the sampling edge, where its next track phase begins,
    and the value is read guard before it. starts holds the rising edge that
    began the track phase, or nan for the first edge.
    """
    rising, falling = waves.clock_edges(time, clock, vdd)
    instants, channels, reads, starts = [], [], [], []
    for edge in falling:
        following = rising[rising > edge]
        if following.size < 2:
            break
        before = rising[rising < edge]
        instants.append(edge)
        channels.append(int(waves.at(time, newest_b, following[0])[0] > vdd / 2))
        reads.append(following[1] - guard)
        starts.append(before[-1] if before.size else np.nan)
    if not instants:
        raise waves.MeasureError("no sample of either channel is read inside the record")
    return np.array(instants), np.array(channels), np.array(reads), np.array(starts)


def check_alternate(channels, instants):
    """Raise unless consecutive edges are sampled by different channels."""
    same = np.nonzero(channels[1:] == channels[:-1])[0]
    if same.size:
        raise waves.MeasureError(f"channel {CHANNELS[channels[same[0]]].upper()} samples twice running, "
                                 f"at {instants[same[0]]:.4g} s and {instants[same[0] + 1]:.4g} s")


def check_tracking(time, starts, instants, channels, differences):
    """Raise unless the channel named for each edge is the one that moved in its track phase.

    Over every track phase the channel named by newest_b must follow the
    input while the other holds, so the held channel's travel, summed over
    the record, must stay under HOLD_SHARE of the tracking channel's.
    """
    tracking, holding = 0.0, 0.0
    for start, edge, channel in zip(starts, instants, channels):
        if not np.isfinite(start):
            continue
        span = (time >= start) & (time <= edge)
        if np.count_nonzero(span) < 2:
            raise waves.MeasureError(f"the track phase ending at {edge:.4g} s holds fewer than two points")
        tracking += np.ptp(differences[CHANNELS[channel]][span])
        holding += np.ptp(differences[CHANNELS[1 - channel]][span])
    if holding > HOLD_SHARE * tracking:
        raise waves.MeasureError(f"the channel that newest_b names as holding moved {holding * 1e3:.3g} mV "
                                 f"against {tracking * 1e3:.3g} mV, so newest_b does not name the sampler")
    if tracking <= 0:
        raise waves.MeasureError("neither channel moves in any track phase")


def held(time, instants, channels, reads, differences):
    """Each edge's sample, read from its own channel at the end of its hold."""
    values = np.empty(len(instants))
    for index, (channel, read) in enumerate(zip(channels, reads)):
        values[index] = waves.at(time, differences[CHANNELS[channel]], read)[0]
    return values


def interleaved(plot, warmup):
    """(instants, channels, values) of every sample after the first warmup edges, in sampling order, checked.

    The channel flop and the mode registers start at random, so the warm-up
    edges need not alternate.
    """
    vdd = waves.supply(plot)
    time = plot["time"]
    differences = outputs(plot)
    edges = sampling_edges(time, plot["v(clk)"], plot["v(newest_b)"], vdd)
    instants, channels, reads, starts = (vector[warmup:] for vector in edges)
    if not instants.size:
        raise waves.MeasureError(f"no sample is read after the {warmup} warm-up edges")
    check_alternate(channels, instants)
    check_tracking(time, starts, instants, channels, differences)
    return instants, channels, held(time, instants, channels, reads, differences)
