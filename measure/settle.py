# ------------------------------------------------------------------------
# settle.py    settling of the hold nodes after a full-scale step
# ------------------------------------------------------------------------

import argparse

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


def plot_steps(plot, path, title):
    """Hold nodes against their inputs over both steps, and the error on a 1 mV scale."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    time = plot["time"]
    window = (time > 45e-9) & (time < 80e-9)
    nanoseconds = time[window] * 1e9
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 4.2), dpi=100, sharex=True)
    sides = (("v(xdut.hold_p)", "v(sourcep)", "p", "tab:blue"), ("v(xdut.hold_n)", "v(sourcen)", "n", "tab:red"))
    for node, source, label, colour in sides:
        upper.plot(nanoseconds, plot[source][window], lw=0.8, ls="--", color=colour, alpha=0.5, label=f"source {label}")
        upper.plot(nanoseconds, plot[node][window], lw=1.0, color=colour, label=f"hold {label}")
        lower.plot(nanoseconds, (plot[node][window] - plot[source][window]) * 1e3, lw=1.0, color=colour)
    upper.plot(nanoseconds, plot["v(clk)"][window] / 4, color="grey", lw=0.6, label="clk / 4")
    upper.set_ylabel("voltage (V)")
    upper.legend(fontsize=7, ncol=5, loc="upper center", bbox_to_anchor=(0.5, 1.0))
    upper.set_ylim(-0.05, 0.8)
    lower.axhline(BAND * 1e3, color="grey", lw=0.6)
    lower.axhline(-BAND * 1e3, color="grey", lw=0.6)
    lower.set_ylim(-5, 5)
    lower.set_ylabel("hold - source (mV)")
    lower.set_xlabel("time (ns)")
    upper.set_title(title, fontsize=9)
    for axes in (upper, lower):
        axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)


def measure(plot_path=None, title=""):
    plot = raw.read(waves.run_file("settle.raw"))
    vdd = waves.supply(plot)
    sides = [(plot["v(xdut.hold_p)"], plot["v(sourcep)"]), (plot["v(xdut.hold_n)"], plot["v(sourcen)"])]
    up, down = worst(plot["time"], plot["v(clk)"], vdd, sides)
    if plot_path:
        plot_steps(plot, plot_path, title or f"settling {max(up, down) * 1e9:.2f} ns")
    return {"settle_ns": max(up, down) * 1e9, "settle_rise_ns": up * 1e9, "settle_fall_ns": down * 1e9}


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("--plot", help="write the settling waveforms to this PNG")
    parser.add_argument("--title", default="")
    arguments = parser.parse_args()
    waves.main(lambda: measure(arguments.plot, arguments.title))
