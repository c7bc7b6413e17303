# ------------------------------------------------------------------------
# pair_synthetic.py    waveforms of an ideal interleaved pair for tests
# ------------------------------------------------------------------------

import numpy as np

from measure import raw

VDD    = 1.8
PERIOD = 10e-9
RISE   = 2.0e-9
RAMP   = 100e-12
STEP   = 25e-12
TOGGLE = 0.3e-9


def timebase(stop):
    return np.arange(0, stop + STEP / 2, STEP)


def clock(time):
    """100 MHz clk with 100 ps ramps, rising through VDD/2 at 2.05 ns, falling at 7.05 ns."""
    corners, levels = [0.0], [0.0]
    start = RISE
    while start < time[-1] + PERIOD:
        corners += [start, start + RAMP, start + PERIOD / 2, start + PERIOD / 2 + RAMP]
        levels += [0.0, VDD, VDD, 0.0]
        start += PERIOD
    return np.interp(time, corners, levels)


def falling_edges(time):
    return np.arange(RISE + PERIOD / 2 + RAMP / 2, time[-1], PERIOD)


class Pair:
    """Two ideal channels sampling a differential source on alternate falling edges.

    Channel c holds gain[c] * shape(source(edge + instant[c])) + offset[c].
    first is the channel of the first falling edge, the first stall edges
    all go to one channel, and settle is a time constant of the output at the
    start of each hold.
    """

    def __init__(self, source, gain=(0.96, 0.96), offset=(0.0, 0.0), instant=(0.4e-9, 0.4e-9), first=0,
                 settle=0.0, shape=None, stall=0):
        self.source = source
        self.stall = stall
        self.gain, self.offset, self.instant = gain, offset, instant
        self.first, self.settle = first, settle
        self.shape = shape or (lambda x: x)

    def channel(self, index):
        return (max(index, self.stall) + self.first) % 2

    def output(self, time, channel, source=None):
        source = source or self.source
        edges = falling_edges(time)
        mine = [edge for index, edge in enumerate(edges) if self.channel(index) == channel]
        def transfer(x):
            return self.gain[channel] * self.shape(x) + self.offset[channel]

        out = np.full_like(time, transfer(source(0.0)))
        for edge in mine:
            start = edge - PERIOD / 2 + TOGGLE
            tracking = (time >= start) & (time < edge)
            out[tracking] = transfer(source(time[tracking]))
            holding = (time >= edge) & (time < edge + 1.5 * PERIOD + TOGGLE)
            value = transfer(source(edge + self.instant[channel]))
            if self.settle:
                away = transfer(source(edge)) - value
                out[holding] = value + away * np.exp(-(time[holding] - edge) / self.settle)
            else:
                out[holding] = value
        return out

    def newest_b(self, time):
        edges = falling_edges(time)
        level = np.full_like(time, VDD if self.channel(-1) else 0.0)
        for index, edge in enumerate(edges):
            level[time >= edge + TOGGLE] = VDD if self.channel(index) else 0.0
        return level

    def plot(self, stop, current=None, source=None, swap=False):
        """Vectors of a bench run; swap inverts newest_b."""
        time = timebase(stop)
        source = source or self.source
        drive = source(time)
        newest = self.newest_b(time)
        if swap:
            newest = VDD - newest
        vectors = {"time": time, "v(vdd)": np.full_like(time, VDD), "v(clk)": clock(time), "v(newest_b)": newest,
                   "v(sourcep)": 0.3 + drive / 2, "v(sourcen)": 0.3 - drive / 2}
        for channel, name in enumerate(("a", "b")):
            difference = self.output(time, channel, source)
            vectors[f"v(outp{name})"] = 0.9 + difference / 2
            vectors[f"v(outn{name})"] = 0.9 - difference / 2
        if current is not None:
            vectors["i(vsup)"] = current(time)
        return raw.Plot("Transient Analysis", vectors)


def tone(frequency, amplitude=0.5, phase=0.3):
    return lambda time: amplitude * np.sin(2 * np.pi * frequency * np.asarray(time) + phase)


def write_raw(path, plot):
    """The plot as an ngspice binary raw file."""
    names = list(plot.vectors)
    points = len(next(iter(plot.vectors.values())))
    header = ["Title: synthetic pair", "Date: none", f"Plotname: {plot.name}", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    for index, name in enumerate(names):
        header.append(f"\t{index}\t{name}\t{'time' if name == 'time' else 'voltage'}")
    header.append("Binary:")
    table = np.column_stack([plot.vectors[name] for name in names]).astype("<f8")
    with open(path, "wb") as handle:
        handle.write(("\n".join(header) + "\n").encode())
        handle.write(table.tobytes())
