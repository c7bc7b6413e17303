# ------------------------------------------------------------------------
# characterise.py    model parameters from block simulations
# ------------------------------------------------------------------------

import pathlib

import numpy as np

from measure import ngspice, raw, ron, transistor_sfdr, waves

ROOT   = pathlib.Path(__file__).resolve().parent.parent
VCM    = 0.3
SWING  = 0.25
PERIOD = transistor_sfdr.PERIOD

# the specification's tone and a low one, both 1.0 Vppd
FREQUENCY = {tone: cycles / transistor_sfdr.RECORDS[tone] / PERIOD for tone, cycles in transistor_sfdr.TONES.items()}

# bench clock: falling edge of the source mid-way at 7.05 ns, then every period
FIRST_FALL = transistor_sfdr.FIRST_FALL
WARMUP     = transistor_sfdr.WARMUP

# The first edge after the warm-up is left out of the fit. th_clock can start
# in a state that holds through every warm-up period, and that edge's track
# phase then starts from the hold node's start value, 0.4 V away at
# ff_100C_1v89_rlo, of which 0.5 mV is left at the edge.
FIRST_EDGE = WARMUP + 1

# Sampling edges of each tone in the short runs. 61/128 lies within 1/2688 of
# 10/21 and 7/64 within 1/576 of 1/9, so these counts fall at nearly evenly
# spread phases. A whole record gives every edge after the first.
PHASES     = {"high": 21, "low": 9}

# same order and names as the model's parameter table
PARAMETERS = [
    "hold_farad", "ron_ohm", "ron_1_ohm_per_v", "ron_2_ohm_per_v2",
    "turnoff_ns", "turnoff_1_ns_per_v", "turnoff_2_ns_per_v2", "turnoff_slope2_ns3_per_v2",
    "pedestal_v", "pedestal_1", "pedestal_2_per_v", "pedestal_3_per_v2",
    "pedestal_slope2_ns2_per_v", "pedestal_slope2_x_ns2_per_v2",
    "leak_per_ns", "leak_v_per_ns",
    "follower_v", "follower_gain", "follower_2_per_v", "follower_3_per_v2",
    "compression_per_v", "compression_knee_v",
    "bias_test_a",
]

SOURCE_OHM = 50.0
EXTRACTED  = "extracted by magic"
HELD_DRIFT = 5e-3
MODEL_STEP = 5e-12


# ---------------------------------------------------------------- netlist check
def check_extracted(netlist_text):
    """The th_sampler of the netlist must be the extracted core with its capacitances."""
    lines = netlist_text.splitlines()
    starts = [index for index, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", "th_sampler"]]
    if len(starts) != 1:
        raise waves.MeasureError(f"the netlist holds {len(starts)} th_sampler subcircuits, not one")
    start = starts[0]
    if start == 0 or EXTRACTED not in lines[start - 1].lower():
        raise waves.MeasureError("th_sampler in the netlist is not marked as extracted, so the schematic was given")
    body = []
    for line in lines[start + 1:]:
        if line.lower().startswith(".ends"):
            break
        body.append(line)
    capacitors = [line for line in body if line[:1].lower() == "c"]
    if not capacitors:
        raise waves.MeasureError("the extracted th_sampler carries no wiring capacitance")
    return len(capacitors)


# ---------------------------------------------------------------- stimulus
def tone(time, frequency=FREQUENCY["high"]):
    """(level, slope) of a characterisation tone about the common mode at the given instants."""
    omega = 2 * np.pi * frequency
    return SWING * np.sin(omega * time), SWING * omega * np.cos(omega * time)


# ---------------------------------------------------------------- decks
TOP = """\
.include {header}
.include {netlist}
.include {root}/circuits/cunning_hold.spice
{harness}
.options reltol=1e-4
"""

# forced hold from the falling edge near 47 ns, inputs swapped at 50 ns
DROOP_DECK = """\
hold-node leakage in forced hold
{top}
vinp    sourcep   0  pwl(0 0.55 50n 0.55 50.5n 0.05)
vinn    sourcen   0  pwl(0 0.05 50n 0.05 50.5n 0.55)
vtrack  track_on  0  0
vholdsrc holdsrc  0  pwl(0 0 23n 0 23.5n {{vdd}})
rhold   holdsrc   hold_on  1k
.tran 200p 132n
.control
save v(vdd) v(clk) v(xdut.hold_p) v(xdut.hold_n) v(ack_hold)
run
write droop.raw v(vdd) v(clk) v(xdut.hold_p) v(xdut.hold_n) v(ack_hold)
.endc
.end
"""

RON_DECK = """\
sampling-switch on-resistance over the input range
.include {header}
.include {netlist}
{body}
.options reltol=1e-4
.tran 20p 80n
.control
save v(vdd) v(phi) v(inp) v(inn) v(hold_p) v(hold_n) i(vsensep) i(vsensen)
run
write ron.raw v(vdd) v(phi) v(inp) v(inn) v(hold_p) v(hold_n) i(vsensep) i(vsensen)
.endc
.end
"""

FOLLOWER_DECK = """\
follower transfer and bias copy
.include {header}
.include {netlist}
vbias   vddb     0  {{vdd}}
vfol    vddf     0  {{vdd}}
vhold   hold     0  {vcm}
vtest   itest    0  0.45
xbias   vddb 0 vbp vbpc itest  th_bias
xfol    vddf 0 hold hold vbp vbpc outp outn  th_follower
cloadp  outp     0  200f
cloadn  outn     0  200f
.options reltol=1e-4
.control
op
let i_test = i(vtest)
let i_fol = -i(vfol)
print i_test i_fol
dc vhold 0 0.6 0.005
write follower.raw v(hold) v(outp) i(vfol)
.endc
.end
"""


def ron_body():
    """The th_sampler on-resistance bench without its title, supply value and analysis."""
    lines = (ROOT / "benches" / "th_sampler_ron.sp").read_text().splitlines()[1:]
    body = []
    for line in lines:
        lowered = line.lower()
        if lowered.startswith((".param", ".tran", ".control")):
            if lowered.startswith(".control"):
                break
            continue
        body.append(line)
    return "\n".join(body)


# ---------------------------------------------------------------- fits
def level_and_slope_fit(levels, slopes, values, sides):
    """values = a0 + a1 x + a2 x^2 + a3 x^3 + s (b0 + b1 x + b2 x^2), least squares.

    sides is +1 or -1 for each point. The two sides of the extracted core
    differ by a few tens of microvolts, so each side gets its own offset,
    which is left out of the result.
    """
    x, s, values, sides = (np.asarray(array, float) for array in (levels, slopes, values, sides))
    if not (len(x) == len(s) == len(values) == len(sides)) or len(x) < 10:
        raise waves.MeasureError(f"{len(x)} sampling points are too few to fit")
    if not (np.any(sides > 0) and np.any(sides < 0)) or np.any(np.abs(sides) != 1):
        raise waves.MeasureError("the sampling points must come from both sides, marked +1 and -1")
    steep = np.abs(s) > 0.2 * np.abs(s).max()
    if not (np.any(s[steep] > 0) and np.any(s[steep] < 0)):
        raise waves.MeasureError("the sampling points do not hold both signs of slope")
    columns = np.column_stack([np.ones_like(x), x, x ** 2, x ** 3, s, s * x, s * x ** 2, sides])
    solution, _, rank, _ = np.linalg.lstsq(columns, values, rcond=None)
    if rank < columns.shape[1]:
        raise waves.MeasureError("the sampling points cannot separate level from slope")
    residual = float(np.sqrt(np.mean((columns @ solution - values) ** 2)))
    return solution[:4], solution[4:7], residual


def tracked(time, sign, tau, frequency=FREQUENCY["high"]):
    """Source and hold node of one side tracking a tone, as the model integrates them.

    tau holds the coefficients of tau(x) in s, s/V and s/V^2. Each step takes
    the input as linear and tau at the input at the step's end, as the
    model does.
    """
    source = VCM + sign * tone(time, frequency)[0]
    x = source - VCM
    taus = tau[0] + tau[1] * x + tau[2] * x ** 2
    if np.any(taus <= 0):
        raise waves.MeasureError("the fitted track time constant is not positive over the swing")
    span = np.diff(time)
    slopes = np.diff(source) / span
    decay = np.exp(-span / taus[1:])
    held = np.empty_like(source)
    held[0] = source[0]
    for index in range(1, len(time)):
        lead = slopes[index - 1] * taus[index]
        held[index] = source[index] - lead + (held[index - 1] - source[index - 1] + lead) * decay[index - 1]
    return source, held


def model_errors(edges, sides, frequencies, tau, turnoff, pedestal, slope2=(0.0, 0.0, 0.0), offset=0.0,
                 step=MODEL_STEP):
    """Error at the end of hold that the model gives at each edge: the tracked
    value at the turn-off instant plus the pedestal, less the input at the edge.

    turnoff is in s, pedestal in V, both against the level x. slope2 holds the
    terms in the square of the hold node's slope r at the edge, in V/ns: the
    turn-off delay u r^2 in ns and the pedestal (q0 + q1 x) r^2 in V.

    Returns the errors, the hold node's slope at each turn-off instant in V/s
    and its slope at each edge in V/ns.
    """
    edges, sides, frequencies = (np.asarray(array, float) for array in (edges, sides, frequencies))
    errors, slopes, edge_slopes = np.empty_like(edges), np.empty_like(edges), np.empty_like(edges)
    delay_slope2, pedestal_slope2, pedestal_slope2_x = slope2
    for frequency in np.unique(frequencies):
        for sign in (1, -1):
            chosen = (sides == sign) & (frequencies == frequency)
            if not np.any(chosen):
                continue
            time = np.arange(edges[chosen].min() - 5e-9, edges[chosen].max() + 3e-9, step)
            _, held = tracked(time, sign, tau, frequency)
            rate = np.gradient(held, time)
            level = sign * tone(edges[chosen], frequency)[0]
            edge_rate = np.interp(edges[chosen], time, rate) * 1e-9
            instants = edges[chosen] + np.polyval(turnoff[::-1], level) + delay_slope2 * edge_rate ** 2 * 1e-9
            errors[chosen] = (np.interp(instants, time, held) + np.polyval(pedestal[::-1], level)
                              + (pedestal_slope2 + pedestal_slope2_x * level) * edge_rate ** 2
                              + offset * sign - VCM - level)
            slopes[chosen] = np.interp(instants, time, rate)
            edge_slopes[chosen] = edge_rate
    return errors, slopes, edge_slopes


def fit_sampler(points, ron0):
    """Track RC, turn-off instant and pedestal from the sampling errors and track lags of both tones.

    points holds edges, levels, slopes, sides, errors, lags and frequencies,
    one entry for each sampling edge of each side. The slope term of the lag
    in track at the high tone is the track time constant tau(x). With Ron at
    the common mode from the sink run it gives the hold capacitance and
    Ron(x). The turn-off instant and the pedestal are then fitted through the
    model's own track equation, so that the model gives the measured error at
    every edge. A fit to slope times delay alone left the in-phase terms of
    the track lag (tau squared times the tone's curvature) in the pedestal,
    where the model added them a second time.

    At one tone the square of the slope is a polynomial in the level, so
    terms in it can only be told from the pedestal with the second tone. The
    input also moves during hold and couples into the hold node, by an amount
    linear in level and slope that differs between the tones, so the low
    tone gets linear terms of its own. They are left out of the result,
    which keeps the high tone's linear terms.
    """
    edges, x, s, sides, errors, lags, frequencies = (
        np.asarray(points[name], float) for name in ("edges", "levels", "slopes", "sides", "errors", "lags",
                                                     "frequencies"))
    high = frequencies == FREQUENCY["high"]
    low = frequencies == FREQUENCY["low"]
    if not (np.any(high) and np.any(low)) or np.any(~(high | low)):
        raise waves.MeasureError("the sampler is fitted from both characterisation tones and no other")
    _, tau, _ = level_and_slope_fit(x[high], s[high], lags[high], sides[high])
    if not tau[0] > 0:
        raise waves.MeasureError(f"the track time constant {tau[0]:.3g} s is not positive")
    if not SOURCE_OHM + ron0 > 0:
        raise waves.MeasureError(f"Ron {ron0:.3g} ohm at the common mode is not physical")
    pedestal, delay, _ = level_and_slope_fit(x[high], s[high], errors[high], sides[high])
    turnoff, slope2, offset, own = delay + tau, np.zeros(3), 0.0, np.zeros(2)
    lowness = low.astype(float)

    def error_model():
        model, rate, edge_rate = model_errors(edges, sides, frequencies, tau, turnoff, pedestal, slope2, offset)
        rate = rate * 1e-9
        return model + lowness * (own[0] * x + own[1] * rate), rate, edge_rate

    for _ in range(12):
        model, rate, edge_rate = error_model()
        columns = np.column_stack([np.ones_like(x), x, x ** 2, x ** 3, rate, rate * x, rate * x ** 2,
                                   rate * edge_rate ** 2, edge_rate ** 2, x * edge_rate ** 2,
                                   lowness * x, lowness * rate, sides])
        change, _, rank, _ = np.linalg.lstsq(columns, errors - model, rcond=None)
        if rank < columns.shape[1]:
            raise waves.MeasureError("the sampling points cannot separate the slope-squared terms from the pedestal")
        pedestal = pedestal + change[:4]
        turnoff = turnoff + change[4:7] * 1e-9
        slope2 = slope2 + change[7:10]
        own = own + change[10:12]
        offset += change[12]
        if np.max(np.abs(change[4:8])) < 1e-7:
            break
    else:
        raise waves.MeasureError("the turn-off instant and pedestal did not converge through the track equation")
    model, _, _ = error_model()
    hold_farad = tau[0] / (SOURCE_OHM + ron0)
    return {"hold_farad": hold_farad, "ron_ohm": ron0,
            "ron_1_ohm_per_v": tau[1] / hold_farad, "ron_2_ohm_per_v2": tau[2] / hold_farad,
            "pedestal_v": pedestal[0], "pedestal_1": pedestal[1],
            "pedestal_2_per_v": pedestal[2], "pedestal_3_per_v2": pedestal[3],
            "pedestal_slope2_ns2_per_v": slope2[1], "pedestal_slope2_x_ns2_per_v2": slope2[2],
            "turnoff_ns": turnoff[0] * 1e9, "turnoff_1_ns_per_v": turnoff[1] * 1e9,
            "turnoff_2_ns_per_v2": turnoff[2] * 1e9, "turnoff_slope2_ns3_per_v2": slope2[0],
            "sampling_residual_v": float(np.sqrt(np.mean((model - errors) ** 2))),
            "high_residual_v": float(np.sqrt(np.mean((model - errors)[high] ** 2))),
            "low_residual_v": float(np.sqrt(np.mean((model - errors)[low] ** 2)))}


def fit_ron(levels, resistances):
    """Ron = r0 + r1 x + r2 x^2 about the common mode, from the sink run."""
    x = np.asarray(levels, float) - VCM
    resistances = np.asarray(resistances, float)
    if len(x) < 4 or np.ptp(x) < 0.3:
        raise waves.MeasureError("the sink run covers too little of the input range")
    if np.any(resistances <= 0):
        raise waves.MeasureError("a switch on-resistance is not positive")
    r2, r1, r0 = np.polyfit(x, resistances, 2)
    return r0, r1, r2


def fit_follower(hold, out, current, swing=SWING + 0.02, drop=0.01, centre=0.0):
    """Follower polynomial and the current source's compression at the top.

    The polynomial stays in x about VCM, but it is fitted over the swing
    about centre, the held common mode less VCM. The hold nodes sit a
    pedestal below the input's common mode, and a cubic fitted about VCM
    misses how the follower's curvature changes over that shift.

    Compression is fitted only when the follower current falls by drop below
    its straight line over the lower half of the input range. The output
    then loses a term in the square of the distance past a knee, which is
    placed below that point where the fit over the swing is closest.
    """
    x = np.asarray(hold, float) - VCM
    out, current = np.asarray(out, float), np.asarray(current, float)
    if len(x) < 20 or x.min() > centre - swing or x.max() < centre + swing:
        raise waves.MeasureError("the follower sweep does not cover the input swing")
    if np.any(np.diff(x) <= 0):
        raise waves.MeasureError("the follower sweep is not monotonic in its input")
    if np.median(current) < ngspice.FOLLOWER_FLOOR / 2:
        raise waves.MeasureError(f"the follower current {np.median(current):.3g} A shows a dead bias")
    lower = (x <= centre) & (x >= centre - swing)
    slope, offset = np.polyfit(x[lower], current[lower], 1)
    shortfall = (offset + slope * x - current) / (offset + slope * x)
    beyond = np.nonzero((x > centre) & (x <= centre + swing) & (shortfall > drop))[0]
    inside = np.abs(x - centre) <= swing
    xs, target = x[inside], out[inside]
    polynomial = [np.ones_like(xs), xs, xs ** 2, xs ** 3]

    def fit(knee):
        columns = polynomial + ([-np.maximum(xs - knee, 0.0) ** 2] if knee is not None else [])
        solution, _, _, _ = np.linalg.lstsq(np.column_stack(columns), target, rcond=None)
        return float(np.sum((np.column_stack(columns) @ solution - target) ** 2)), solution

    if beyond.size:
        knees = xs[(xs >= centre) & (xs < x[beyond[0]])]
        knee = min(knees, key=lambda candidate: fit(candidate)[0])
        _, solution = fit(knee)
        compression = solution[4]
    else:
        knee, compression = centre + swing, 0.0
        _, solution = fit(None)
    return {"follower_v": solution[0], "follower_gain": solution[1], "follower_2_per_v": solution[2],
            "follower_3_per_v2": solution[3], "compression_per_v": compression, "compression_knee_v": knee}


def fit_leak(held_p, rate_p, input_p, held_n, rate_n, input_n):
    """dV/dt = g (input - held) + c per side, from one side held above and one below its input."""
    gap_p, gap_n = input_p - held_p, input_n - held_n
    if abs(gap_p - gap_n) < 0.2:
        raise waves.MeasureError("the droop run needs the two sides on opposite sides of their inputs")
    g = (rate_p - rate_n) / (gap_p - gap_n)
    return {"leak_per_ns": g * 1e-9, "leak_v_per_ns": (rate_p - g * gap_p) * 1e-9}


# ---------------------------------------------------------------- measurements
def sampling_errors(plot, tone_name, whole=False):
    """Edges, levels, slopes, sides, errors, lags and frequencies of both sides from one tone run.

    A short run gives exactly PHASES edges after the first. With whole, every
    edge after the first whose hold ends inside the run is taken, and there
    must be at least as many.
    """
    frequency = FREQUENCY[tone_name]
    time = plot["time"]
    vdd = waves.supply(plot)
    _, falling = waves.clock_edges(time, plot["v(clk)"], vdd)
    count = PHASES[tone_name]
    falling = falling[(falling > FIRST_FALL + (FIRST_EDGE - 0.5) * PERIOD) & (falling + PERIOD / 2 < time[-1])]
    if len(falling) < count:
        raise waves.MeasureError(f"{len(falling)} sampling edges in the {tone_name} tone run, short of {count}")
    if not whole:
        falling = falling[:count]
    ends = falling + PERIOD / 2 - 0.15e-9
    before = falling - 0.1e-9
    levels, slopes = tone(falling, frequency)
    points = {name: [] for name in ("edges", "levels", "slopes", "sides", "errors", "lags")}
    for sign, source, hold in ((1, plot["v(sourcep)"], plot["v(xdut.hold_p)"]),
                               (-1, plot["v(sourcen)"], plot["v(xdut.hold_n)"])):
        at_edge = waves.at(time, source, falling)
        if np.max(np.abs(at_edge - VCM - sign * levels)) > 1e-3:
            raise waves.MeasureError(f"the source is not the {tone_name} characterisation tone at the sampling edges")
        drift = waves.at(time, hold, ends) - waves.at(time, hold, falling + 1.5e-9)
        if np.max(np.abs(drift)) > HELD_DRIFT:
            raise waves.MeasureError(f"the hold node moves {np.max(np.abs(drift)) * 1e3:.1f} mV in what should "
                                     "be hold, so the clock edges are not the sampling ones")
        points["edges"].extend(falling)
        points["levels"].extend(sign * levels)
        points["slopes"].extend(sign * slopes)
        points["sides"].extend([sign] * len(falling))
        points["errors"].extend(waves.at(time, hold, ends) - at_edge)
        points["lags"].extend(waves.at(time, source - hold, before))
    points = {name: np.array(values, float) for name, values in points.items()}
    points["frequencies"] = np.full(len(points["edges"]), frequency)
    return points


def sampling_points(plots, whole=False):
    """The sampling points of every tone run, joined."""
    each = [sampling_errors(plots[name], name, whole) for name in FREQUENCY]
    return {name: np.concatenate([points[name] for points in each]) for name in each[0]}


def held_common_mode(points):
    """Mean of both hold nodes at the end of hold, less VCM, over every sampling edge."""
    sides = np.asarray(points["sides"])
    if np.sum(sides > 0) != np.sum(sides < 0):
        raise waves.MeasureError("the sampling points do not hold both sides of every edge")
    centre = float(np.mean(points["errors"]))
    if not abs(centre) < SWING / 5:
        raise waves.MeasureError(f"the hold nodes sit {centre * 1e3:.1f} mV from the common mode")
    return centre


def period_mean(time, wave, start):
    instants = np.linspace(start, start + PERIOD, 201)
    return float(np.mean(waves.at(time, wave, instants)))


def droop_rates(plot, window=(70e-9, 120e-9)):
    """(held level, rate in V/s) of each side over the window."""
    time = plot["time"]
    vdd = waves.supply(plot)
    if waves.at(time, plot["v(ack_hold)"], window[0])[0] < vdd / 2:
        raise waves.MeasureError("forced hold is not acknowledged when the droop window opens")
    rates = []
    for name in ("v(xdut.hold_p)", "v(xdut.hold_n)"):
        first = period_mean(time, plot[name], window[0])
        last = period_mean(time, plot[name], window[1])
        rates.append((first, (last - first) / (window[1] - window[0])))
    return rates


# ---------------------------------------------------------------- runs
def simulate(folder, plots=None):
    """Parameters and notes at the run's corner.

    plots may give the whole-circuit runs of both tones, as the agreement
    bench makes them for its own records, and the sampler is then fitted to
    every edge of them after the first. Otherwise each tone is run here for
    its warm-up and PHASES sampling edges only.
    """
    header = ngspice.environment("SIGNOFF_HEADER")
    netlist = ngspice.environment("SIGNOFF_NETLIST")
    capacitors = check_extracted(pathlib.Path(netlist).read_text())
    top = TOP.format(header=header, netlist=netlist, root=ROOT, harness=ngspice.bench_harness())

    values = ngspice.run_deck(folder, "follower.sp", FOLLOWER_DECK.format(header=header, netlist=netlist, vcm=VCM))
    if "i_test" not in values:
        raise waves.MeasureError("follower.sp: the bias copy was not printed")
    ngspice.live_follower(values, "follower.sp")
    sweep = raw.read(folder / "follower.raw")
    hold = sweep["v(hold)"] if "v(hold)" in sweep.vectors else sweep["v-sweep"]

    ngspice.run_deck(folder, "ron.sp", RON_DECK.format(header=header, netlist=netlist, body=ron_body()))
    plot = raw.read(folder / "ron.raw")
    results = ron.ron(plot["time"], plot["v(phi)"], waves.supply(plot),
                      [(plot["v(inp)"], plot["v(hold_p)"], plot["i(vsensep)"]),
                       (plot["v(inn)"], plot["v(hold_n)"], plot["i(vsensen)"])])
    ron_fit = fit_ron(np.concatenate([levels for levels, _ in results]),
                      np.concatenate([values for _, values in results]))

    whole = plots is not None
    if not whole:
        plots = {name: transistor_sfdr.run(folder, name, FIRST_EDGE + PHASES[name], outputs=False) for name in FREQUENCY}
    points = sampling_points(plots, whole)
    sampler = fit_sampler(points, ron_fit[0])
    centre = held_common_mode(points)
    parameters = fit_follower(hold, sweep["v(outp)"], -sweep["i(vfol)"] / 2, centre=centre)
    parameters["bias_test_a"] = values["i_test"]

    ngspice.run_deck(folder, "droop.sp", DROOP_DECK.format(top=top))
    (held_p, rate_p), (held_n, rate_n) = droop_rates(raw.read(folder / "droop.raw"))
    leak = fit_leak(held_p, rate_p, 0.05, held_n, rate_n, 0.55)

    parameters.update({name: sampler[name] for name in PARAMETERS if name in sampler})
    parameters.update(leak)
    notes = {"extracted_capacitors": capacitors, "sink_ron_1_ohm_per_v": ron_fit[1],
             "sink_ron_2_ohm_per_v2": ron_fit[2], "sampling_residual_uv": sampler["sampling_residual_v"] * 1e6,
             "high_residual_uv": sampler["high_residual_v"] * 1e6, "low_residual_uv": sampler["low_residual_v"] * 1e6,
             "held_common_mode_mv": centre * 1e3}
    return parameters, notes


# ---------------------------------------------------------------- parameter files
def write_parameters(path, parameters, generator):
    missing = [name for name in PARAMETERS if name not in parameters]
    if missing:
        raise waves.MeasureError(f"parameters missing: {', '.join(missing)}")
    lines = [f"# {generator}"]
    width = max(len(name) for name in PARAMETERS)
    for name in PARAMETERS:
        value = float(parameters[name])
        if not np.isfinite(value):
            raise waves.MeasureError(f"parameter {name} is not finite")
        lines.append(f"{name:<{width}}  {value:.9g}")
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


def read_parameters(path):
    parameters = {}
    try:
        lines = pathlib.Path(path).read_text().splitlines()
    except OSError as error:
        raise waves.MeasureError(f"cannot read {path}: {error}") from None
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if len(words) != 2 or words[0] not in PARAMETERS or words[0] in parameters:
            raise waves.MeasureError(f"{path} line {number} is garbled: {line!r}")
        try:
            parameters[words[0]] = float(words[1])
        except ValueError:
            raise waves.MeasureError(f"{path} line {number} is garbled: {line!r}") from None
    missing = [name for name in PARAMETERS if name not in parameters]
    if missing:
        raise waves.MeasureError(f"{path} lacks {', '.join(missing)}")
    return parameters


def characterise(folder, generator, plots=None):
    parameters, notes = simulate(folder, plots)
    path = folder / "params.txt"
    write_parameters(path, parameters, generator)
    return path, parameters, notes


def main():
    folder = ngspice.run_folder()
    corner = ngspice.environment("SIGNOFF_CORNER")
    _, parameters, notes = characterise(folder, f"generated by measure.characterise at {corner}")
    return {**{name: parameters[name] for name in PARAMETERS}, **notes}


if __name__ == "__main__":
    waves.main(main)
