# ------------------------------------------------------------------------
# pair_crosstalk.py    held output moved by the other channel's step
# ------------------------------------------------------------------------

import numpy as np

from measure import pair_waves, raw, waves

WARMUP     = 4
FULL_SCALE = 1.0
STEP_LEAST = 0.7
STILL_MOST = 0.05
CONSTANT   = 1e-6
EDGE_MATCH = 10e-12


def source(plot):
    return plot["v(sourcep)"] - plot["v(sourcen)"]


def victims(time, drive, falling, channels, reads, starts):
    """(victim, other) edge indices of the step run.

    The other channel's older sample (edge k) lies a full scale from the
    victim's (edge k + 1), and its next sample (edge k + 2) equals the
    victim's, so its output steps while the victim holds. The input must stay
    put from the start of the victim's track phase to its read. falling holds
    every falling clk edge, and the other arrays the edges whose samples are
    read in the record. The warm-up edges are left out, as the channel flop
    starts at random.
    """
    sampled = waves.at(time, drive, falling)
    found = []
    for k in range(WARMUP, min(len(channels) - 1, len(falling) - 2)):
        if abs(sampled[k] - sampled[k + 1]) < 0.9 * FULL_SCALE or abs(sampled[k + 2] - sampled[k + 1]) > CONSTANT:
            continue
        victim = k + 1
        if channels[k] == channels[victim]:
            raise waves.MeasureError(f"the edges at {falling[k]:.4g} s and {falling[victim]:.4g} s "
                                     "belong to one channel")
        span = (time >= starts[victim]) & (time <= reads[victim])
        if np.ptp(drive[span]) > CONSTANT:
            raise waves.MeasureError(f"the input moves between the victim's track phase at {starts[victim]:.4g} s "
                                     f"and its read at {reads[victim]:.4g} s")
        found.append((victim, k))
    return found


def output_step(time, difference, start, stop):
    return float(np.diff(waves.at(time, difference, [start, stop]))[0])


def same_clock(step, still):
    """Raise unless both runs have the same sampling edges and channels."""
    edges = [pair_waves.sampling_edges(run["time"], run["v(clk)"], run["v(newest_b)"], waves.supply(run))
             for run in (step, still)]
    (instants, channels, _, _), (still_instants, still_channels, _, _) = edges
    if (len(still_instants) != len(instants) or np.any(still_channels != channels)
            or np.max(np.abs(still_instants - instants)) > EDGE_MATCH):
        raise waves.MeasureError("the still run's clk edges or channels differ from the step run's")
    return edges[0]


def moves(step, still):
    """Victim's held output in the step run minus the still run, in V, as [(channel, move)]."""
    time, still_time = step["time"], still["time"]
    instants, channels, reads, starts = same_clock(step, still)
    pair_waves.check_alternate(channels[WARMUP:], instants[WARMUP:])
    rising, falling = waves.clock_edges(time, step["v(clk)"], waves.supply(step))
    drive, still_drive = source(step), source(still)
    step_out, still_out = pair_waves.outputs(step), pair_waves.outputs(still)

    found = victims(time, drive, falling, channels, reads, starts)
    if not found:
        raise waves.MeasureError("no other channel holds a sample a full scale from the victim's")
    result = []
    for victim, other in found:
        own, theirs = pair_waves.CHANNELS[channels[victim]], pair_waves.CHANNELS[channels[other]]
        window = (still_time >= starts[victim]) & (still_time <= reads[victim])
        if np.max(np.abs(still_drive[window] - waves.at(time, drive, still_time[window]))) > CONSTANT:
            raise waves.MeasureError(f"the still run's input differs from the step run's while the victim "
                                     f"sampled at {falling[victim]:.4g} s tracks and holds")
        older = waves.at(still_time, still_drive, falling[other])[0]
        if abs(older - waves.at(time, drive, falling[victim])[0]) > CONSTANT:
            raise waves.MeasureError(f"in the still run the older sample at {falling[other]:.4g} s is not "
                                     "already at the input")

        track = rising[rising > falling[victim]][0], falling[other + 2]
        jump = output_step(time, step_out[theirs], *track)
        rest = output_step(still_time, still_out[theirs], *track)
        if abs(jump) < STEP_LEAST or abs(rest) > STILL_MOST:
            raise waves.MeasureError(f"channel {theirs.upper()} steps {jump:.3g} V in the step run and "
                                     f"{rest:.3g} V in the still run while the victim holds")
        moved = (waves.at(time, step_out[own], reads[victim])[0]
                 - waves.at(still_time, still_out[own], reads[victim])[0])
        result.append((own, float(moved)))
    return result


def worst(found):
    """Figures from [(channel, move)]: each channel's largest move and the larger magnitude, in mV."""
    figures = {}
    for name in pair_waves.CHANNELS:
        mine = [move for channel, move in found if channel == name]
        if not mine:
            raise waves.MeasureError(f"channel {name.upper()} is never the victim")
        figures[f"crosstalk_{name}_mv"] = max(mine, key=abs) * 1e3
    figures["crosstalk_mv"] = max(abs(value) for value in figures.values())
    figures["victims"] = len(found)
    return figures


def measure():
    step = raw.read(waves.run_file("pair_crosstalk_step.raw"))
    still = raw.read(waves.run_file("pair_crosstalk_still.raw"))
    return worst(moves(step, still))


if __name__ == "__main__":
    waves.main(measure)
