# ------------------------------------------------------------------------
# testmode.py    test modes through th_ctrl, read as a tester would
# ------------------------------------------------------------------------

import numpy as np

from measure import raw, waves

TRACK, FORCED_HOLD, BIAS = 1, 2, 3
LINES   = ("track_on", "hold_on", "out_sel", "bias_sel")
EXPECT  = {0: (0, 0, 0, 0), TRACK: (1, 0, 1, 0), FORCED_HOLD: (0, 1, 1, 0), BIAS: (0, 0, 0, 1)}
GATES   = (0, 0, 1, 0)
WARMUP  = 40e-9
PERIOD  = 10e-9
GUARD   = 100e-12
LAND    = 2e-9
GAP     = 50e-9
SETTLED = 5


def updates(time, tsen, tck, vdd):
    """Update instants: the first rising tck edge after each fall of tsen."""
    rising = waves.crossings(time, tck, vdd / 2, True)
    found = []
    for fall in waves.crossings(time, tsen, vdd / 2, False):
        later = rising[rising > fall]
        if later.size:
            found.append(later[0])
    if not found:
        raise waves.MeasureError("the tester never completes a frame")
    return np.array(found)


def first_edge(time, wave, vdd, rising, after, before, name):
    edges = waves.crossings(time, wave, vdd / 2, rising)
    edges = edges[(edges > after) & (edges < before)]
    if not edges.size:
        sense = "rise" if rising else "fall"
        raise waves.MeasureError(f"{name} does not {sense} between {after:.4g} s and {before:.4g} s")
    return float(edges[0])


def check_lines(time, lines, vdd, instant, expected):
    """The four mode lines at instant against the levels expected, as in th_ctrl's table."""
    seen = tuple(int(waves.at(time, lines[name], instant)[0] > vdd / 2) for name in LINES)
    if seen != expected:
        shown = ", ".join(f"{name}={level}" for name, level in zip(LINES, seen))
        wanted = ", ".join(f"{name}={level}" for name, level in zip(LINES, expected))
        raise waves.MeasureError(f"at {instant:.4g} s the mode lines read {shown}, not {wanted}")


def normal_sample(time, clock, vdd, difference, before):
    """The last held value whose hold phase ends before the instant before."""
    instants, values = waves.held_samples(time, clock, vdd, difference)
    rising, _ = waves.clock_edges(time, clock, vdd)
    ends = np.array([rising[rising > instant][0] for instant in instants])
    keep = (instants >= WARMUP) & (ends < before)
    if not np.any(keep):
        raise waves.MeasureError(f"no normal sample is held between {WARMUP:.3g} s and {before:.4g} s")
    return float(values[keep][-1])


def strobe_after(time, strobe, vdd, update, next_update):
    """The strobe of a frame: low after its update, then one rise before the next update."""
    if waves.at(time, strobe, update + LAND)[0] > vdd / 2:
        raise waves.MeasureError(f"strobe is still high {LAND:.3g} s after the update at {update:.4g} s")
    return first_edge(time, strobe, vdd, True, update, next_update, "strobe")


def mean_over(time, wave, start, length=PERIOD):
    """Mean over one clk period, so that clock ripple drops out."""
    return float(np.mean(waves.at(time, wave, np.linspace(start, start + length, 201))))


def forced_hold(time, vdd, clock, lines, ack_hold, strobe, held, pins, source, frames):
    """Differential reading at the test pins at strobe against the normal sample before the frame.

    held is outp - outn, pins test_p - test_n and source the differential input.
    """
    enter, leave = frames[0], frames[1]
    reference = normal_sample(time, clock, vdd, held, enter)
    check_lines(time, lines, vdd, enter + LAND, GATES)
    gates = first_edge(time, lines["out_sel"], vdd, True, enter - LAND, leave, "out_sel")
    hold_on = first_edge(time, lines["hold_on"], vdd, True, enter - LAND, leave, "hold_on")
    if hold_on <= gates:
        raise waves.MeasureError(f"hold_on rose at {hold_on:.4g} s, before out_sel at {gates:.4g} s")
    acknowledge = first_edge(time, ack_hold, vdd, True, hold_on, leave, "ack_hold")
    rise = strobe_after(time, strobe, vdd, enter, leave)
    if rise <= acknowledge:
        raise waves.MeasureError(f"strobe rose at {rise:.4g} s, before ack_hold at {acknowledge:.4g} s")
    check_lines(time, lines, vdd, rise, EXPECT[FORCED_HOLD])

    # sampled at the falling clk edge that set the register
    _, falling = waves.clock_edges(time, clock, vdd)
    sampled = falling[falling < acknowledge][-1]
    reading = float(waves.at(time, pins, rise)[0])
    sampled_input = float(waves.at(time, source, sampled)[0])

    first_edge(time, ack_hold, vdd, False, leave, time[-1], "ack_hold after the return to normal")
    check_lines(time, lines, vdd, leave + LAND, EXPECT[0])
    return {"hold_error_mv": abs(reading - reference) * 1e3,
            "hold_reading_v": reading,
            "hold_normal_v": reference,
            "hold_minus_input_mv": (reading - sampled_input) * 1e3,
            "hold_on_delay_ns": (hold_on - gates) * 1e9,
            "hold_strobe_ns": (rise - enter) * 1e9}


def bias_measure(time, vdd, lines, strobe, test_current, reference, frames):
    """test_i over the reference current, read over one clk period from strobe."""
    enter, leave = frames[0], frames[1]
    check_lines(time, lines, vdd, enter + LAND, EXPECT[BIAS])
    rise = strobe_after(time, strobe, vdd, enter, leave)
    check_lines(time, lines, vdd, rise, EXPECT[BIAS])
    copy = mean_over(time, test_current, rise)
    own = mean_over(time, reference, rise)
    if own <= 1e-6:
        raise waves.MeasureError(f"the reference current reads {own:.3g} A, so the bias is dead")
    check_lines(time, lines, vdd, leave + LAND, EXPECT[0])
    return {"bias_error_pct": abs(copy / own - 1) * 100,
            "test_current_ua": copy * 1e6,
            "reference_ua": own * 1e6,
            "bias_strobe_ns": (rise - enter) * 1e9}


def clock_gap(time, clock, vdd):
    """(start, end) of the one stretch without clk edges longer than GAP."""
    edges = np.sort(np.concatenate(waves.clock_edges(time, clock, vdd)))
    spans = np.diff(edges)
    gaps = np.nonzero(spans > GAP)[0]
    if len(gaps) != 1:
        raise waves.MeasureError(f"expected one stop of the clk, found {len(gaps)}")
    return float(edges[gaps[0]]), float(edges[gaps[0] + 1])


def first_sample(time, clock, vdd, difference, leave_track, before):
    """First normal sample after continuous track, against a settled one of the same input."""
    instants, values = waves.held_samples(time, clock, vdd, difference)
    keep = (instants > leave_track) & (instants < before)
    if np.count_nonzero(keep) <= SETTLED:
        raise waves.MeasureError(f"fewer than {SETTLED + 1} normal samples follow continuous track")
    values = values[keep]
    return float(values[0] - values[SETTLED])


def continuous_track(time, vdd, clock, lines, ack_track, strobe, difference, frames):
    """Entry and exit of continuous track, the first sample after it, and strobe with clk stopped."""
    if len(frames) != 4:
        raise waves.MeasureError(f"expected four frames with continuous track, found {len(frames)}")
    enter, leave, stopped_track, stopped_hold = frames
    check_lines(time, lines, vdd, enter + LAND, EXPECT[TRACK])
    acknowledge = first_edge(time, ack_track, vdd, True, enter, leave, "ack_track")
    rise = strobe_after(time, strobe, vdd, enter, leave)
    if rise <= acknowledge:
        raise waves.MeasureError(f"strobe rose at {rise:.4g} s, before ack_track at {acknowledge:.4g} s")
    check_lines(time, lines, vdd, leave + LAND, EXPECT[0])

    # leaving, then the first normal sample
    stop, restart = clock_gap(time, clock, vdd)
    released = first_edge(time, ack_track, vdd, False, leave, stop, "ack_track")
    error = first_sample(time, clock, vdd, difference, released, stop)

    # updates while clk is stopped
    if not stop < stopped_track < stopped_hold < restart:
        raise waves.MeasureError(f"the updates at {stopped_track:.4g} s and {stopped_hold:.4g} s do not "
                                 f"both fall in the clk stop from {stop:.4g} s to {restart:.4g} s")
    check_lines(time, lines, vdd, stopped_track + LAND, EXPECT[TRACK])
    first_edge(time, lines["hold_on"], vdd, True, stopped_hold, restart, "hold_on with clk stopped")
    check_lines(time, lines, vdd, restart, EXPECT[FORCED_HOLD])
    rises = waves.crossings(time, strobe, vdd / 2, True)
    count = np.count_nonzero((rises > stopped_track) & (rises < restart))
    after = first_edge(time, strobe, vdd, True, restart, time[-1], "strobe after the clk restarts")
    return {"stopped_strobes": float(count),
            "first_sample_mv": abs(error) * 1e3,
            "first_sample_signed_mv": error * 1e3,
            "track_strobe_ns": (rise - enter) * 1e9,
            "restart_strobe_ns": (after - restart) * 1e9}


def image_loaded(log):
    """ngspice goes on with the controller's outputs low when Icarus cannot load its image."""
    for line in log.splitlines():
        if "Unable to open" in line or "d_cosim" in line.lower() and "error" in line.lower():
            raise waves.MeasureError(f"th_ctrl did not run in d_cosim: {line.strip()}")


def code(plot, name):
    value = float(np.median(plot[name]))
    if abs(value - round(value)) > 1e-6:
        raise waves.MeasureError(f"{name} reads {value}, not a whole number")
    return int(round(value))


def measure():
    log = waves.run_file("run.log")
    if not log.exists():
        raise waves.MeasureError(f"{log} is missing, so the controller's start cannot be checked")
    image_loaded(log.read_text(errors="replace"))
    plot = raw.read(waves.run_file("testmode.raw"))
    vdd = waves.supply(plot)
    time = plot["time"]
    clock, strobe = plot["v(clk)"], plot["v(strobe)"]
    lines = {name: plot[f"v({name})"] for name in LINES}
    difference = plot["v(outp)"] - plot["v(outn)"]
    frames = updates(time, plot["v(tsen)"], plot["v(tck)"], vdd)
    if len(frames) < 2:
        raise waves.MeasureError("the run has no frame that returns to normal")
    mode = code(plot, "v(modecode)")
    if mode == TRACK:
        return continuous_track(time, vdd, clock, lines, plot["v(ack_track)"], strobe, difference, frames)
    if mode == FORCED_HOLD:
        return forced_hold(time, vdd, clock, lines, plot["v(ack_hold)"], strobe, difference,
                           plot["v(test_p)"] - plot["v(test_n)"], plot["v(sourcep)"] - plot["v(sourcen)"],
                           frames)
    if mode == BIAS:
        return bias_measure(time, vdd, lines, strobe, plot["i(test_current)"], plot["i(reference)"], frames)
    raise waves.MeasureError(f"mode {mode} is not a test mode")


if __name__ == "__main__":
    waves.main(measure)
