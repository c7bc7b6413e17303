# ------------------------------------------------------------------------
# droop.py    held-output droop over 1 us of forced hold
# ------------------------------------------------------------------------

import numpy as np

from measure import raw, waves

SETTLE   = 100e-9
WINDOW   = 1e-6
PERIOD   = 10e-9
HELD_MIN = 0.3


def mean_over(time, wave, start, length=PERIOD):
    """Mean over one clock period, so the clock's own ripple drops out."""
    t = np.linspace(start, start + length, 201)
    return float(np.mean(waves.at(time, wave, t)))


def droop(time, step_source, outp, outn):
    """Larger absolute change of either output over WINDOW, from SETTLE after the input step.

    The step takes the input from +full scale to -full scale. The outputs must
    still hold the +full-scale sample when the window opens, or forced hold was
    never in force and the figure would be meaningless.
    """
    steps = waves.crossings(time, step_source, 0.0, False)
    if len(steps) != 1:
        raise waves.MeasureError(f"expected one falling zero crossing of the differential input, found {len(steps)}")
    start = steps[0] + SETTLE
    stop = start + WINDOW
    if stop + PERIOD > time[-1]:
        raise waves.MeasureError(f"the record ends at {time[-1]:.4g} s, before the window closes at {stop + PERIOD:.4g} s")
    held = mean_over(time, outp - outn, start)
    if held < HELD_MIN:
        raise waves.MeasureError(f"the differential output is {held:.3f} V at the window, so the +full-scale sample was not held")
    changes = [mean_over(time, side, stop) - mean_over(time, side, start) for side in (outp, outn)]
    return max(abs(change) for change in changes), changes


def entry(time, step_source, out_sel, hold_on, ack_hold, vdd):
    """Time from out_sel to hold_on, once forced hold is shown in force over the step and the window.

    th_ctrl must close the test gates first and raise hold_on only after its
    wait, and ack_hold must stay high from before the step to the window's end.
    """
    steps = waves.crossings(time, step_source, 0.0, False)
    if len(steps) != 1:
        raise waves.MeasureError(f"expected one falling zero crossing of the differential input, found {len(steps)}")
    gates = waves.crossings(time, out_sel, vdd / 2, True)
    holds = waves.crossings(time, hold_on, vdd / 2, True)
    if len(gates) != 1 or len(holds) != 1:
        raise waves.MeasureError(f"out_sel rises {len(gates)} times and hold_on {len(holds)} times, not once each")
    if holds[0] <= gates[0]:
        raise waves.MeasureError(f"hold_on rose at {holds[0]:.4g} s, before out_sel at {gates[0]:.4g} s")
    span = (time >= steps[0]) & (time <= steps[0] + SETTLE + WINDOW)
    if np.any(ack_hold[span] < vdd / 2):
        raise waves.MeasureError("forced hold is not in force from the step to the end of the window")
    return float(holds[0] - gates[0])


def measure():
    plot = raw.read(waves.run_file("droop.raw"))
    time, step_source = plot["time"], plot["v(sourcep)"] - plot["v(sourcen)"]
    delay = entry(time, step_source, plot["v(out_sel)"], plot["v(hold_on)"], plot["v(ack_hold)"],
                  waves.supply(plot))
    worst, (change_p, change_n) = droop(time, step_source, plot["v(outp)"], plot["v(outn)"])
    return {"droop_mv": worst * 1e3, "change_p_mv": change_p * 1e3, "change_n_mv": change_n * 1e3,
            "hold_on_delay_ns": delay * 1e9}


if __name__ == "__main__":
    waves.main(measure)
