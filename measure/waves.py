# ------------------------------------------------------------------------
# waves.py    edges, held samples and run-folder access
# ------------------------------------------------------------------------
"""Shared pieces of the track-and-hold measurements."""

import os
import pathlib
import sys

import numpy as np

from measure import raw


class MeasureError(Exception):
    """A figure that cannot be computed from what the run left."""


def run_file(name):
    """A file in the run folder that signoff gives the bench."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set, so there is no run to measure")
    return pathlib.Path(folder) / name


def crossings(time, wave, level, rising):
    """Times at which wave crosses level in one direction, linearly interpolated."""
    above = wave >= level
    index = np.nonzero(above[1:] != above[:-1])[0]
    index = index[above[index + 1] == rising]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = wave[index], wave[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def at(time, wave, instants):
    """wave at the given instants, each inside the record."""
    instants = np.atleast_1d(instants)
    if instants.size and (instants.min() < time[0] or instants.max() > time[-1]):
        raise MeasureError(f"an instant lies outside the record {time[0]:.4g} to {time[-1]:.4g} s")
    return np.interp(instants, time, wave)


def clock_edges(time, clock, vdd):
    """(rising, falling) crossings of half the supply by the clock at the block's pin."""
    rising = crossings(time, clock, vdd / 2, True)
    falling = crossings(time, clock, vdd / 2, False)
    if len(rising) < 2 or len(falling) < 2:
        raise MeasureError("the clock has fewer than two edges of each sign")
    return rising, falling


def held_samples(time, clock, vdd, signal, guard=100e-12):
    """(sampling instants, values at the end of each hold).

    Track is while the clock is high, so each falling edge samples and the
    value is read guard seconds before the next rising edge ends the hold.
    """
    rising, falling = clock_edges(time, clock, vdd)
    instants, ends = [], []
    for edge in falling:
        following = rising[rising > edge]
        if following.size:
            instants.append(edge)
            ends.append(following[0] - guard)
    if not instants:
        raise MeasureError("no hold phase ends inside the record")
    return np.array(instants), at(time, signal, np.array(ends))


def supply(plot):
    """The supply level, from the bench's own vdd node."""
    level = float(np.median(plot["v(vdd)"]))
    if not 1.5 < level < 2.0:
        raise MeasureError(f"the supply reads {level:.3g} V, outside any corner")
    return level


def report(figures):
    for name, value in figures.items():
        if not np.isfinite(value):
            raise MeasureError(f"{name} is not a finite number")
        print(f"{name} = {value:.6g}")


def main(measure):
    """Run measure() and print its figures; any failure exits non-zero."""
    try:
        report(measure())
    except (MeasureError, raw.RawError, KeyError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
