# ------------------------------------------------------------------------
# ron.py    sampling-switch on-resistance at the end of track
# ------------------------------------------------------------------------

import numpy as np

from measure import raw, waves

WARMUP      = 2
GUARD       = 100e-12
LEAST_SINK  = 1e-6


def track_ends(time, phi, vdd, guard=GUARD):
    """Instants GUARD before each falling phi edge, when track is about to end."""
    falling = waves.crossings(time, phi, vdd / 2, False)
    if len(falling) == 0:
        raise waves.MeasureError("phi never falls, so no track phase ends inside the record")
    return falling - guard


def resistance(time, instants, source, hold, current):
    """(source - hold) / current at each instant, one value a track phase.

    The sink draws current out of the hold node, so the node must sit below
    the source. A node above it or a missing current is a broken run.
    """
    drop = waves.at(time, source - hold, instants)
    sink = waves.at(time, current, instants)
    if np.any(sink < LEAST_SINK):
        raise waves.MeasureError(f"the sink carries {sink.min():.3g} A at the end of a track phase")
    if np.any(drop <= 0):
        raise waves.MeasureError(f"the hold node sits {-drop.max():.3g} V above the input at the end of track")
    return drop / sink


def ron(time, phi, vdd, sides, warmup=WARMUP):
    """Per side, (input levels, resistances) over the track phases after warm-up.

    sides holds (input, hold node, sink current) for each side.
    """
    ends = track_ends(time, phi, vdd)
    if len(ends) <= warmup + 2:
        raise waves.MeasureError(f"only {len(ends)} track phases, {warmup} of them warm-up")
    ends = ends[warmup:]
    results = []
    for source, hold, current in sides:
        results.append((waves.at(time, source, ends), resistance(time, ends, source, hold, current)))
    return results


def worst(results):
    """(highest resistance of any side, the input level where it was read)."""
    levels = np.concatenate([levels for levels, _ in results])
    values = np.concatenate([values for _, values in results])
    index = int(np.argmax(values))
    return values[index], levels[index]


def measure():
    plot = raw.read(waves.run_file("ron.raw"))
    vdd = waves.supply(plot)
    sides = [(plot["v(inp)"], plot["v(hold_p)"], plot["i(vsensep)"]),
             (plot["v(inn)"], plot["v(hold_n)"], plot["i(vsensen)"])]
    results = ron(plot["time"], plot["v(phi)"], vdd, sides)
    value, level = worst(results)
    (_, ron_p), (_, ron_n) = results
    return {"ron_ohm": value, "ron_p_ohm": ron_p.max(), "ron_n_ohm": ron_n.max(),
            "ron_least_ohm": min(ron_p.min(), ron_n.min()), "worst_input_v": level}


if __name__ == "__main__":
    waves.main(measure)
