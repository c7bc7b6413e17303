# ------------------------------------------------------------------------
# test_characterise.py    fits behind the model parameters
# ------------------------------------------------------------------------

import pathlib

import numpy as np
import pytest

from measure import characterise, raw, waves

CASES = pathlib.Path(__file__).parent / "cases"


# ---------------------------------------------------------------- netlist check
def test_extracted_sampler_is_accepted():
    text = (CASES / "model_netlist_extracted.spice").read_text()
    assert characterise.check_extracted(text) == 2


def test_schematic_sampler_fails():
    with pytest.raises(waves.MeasureError):
        characterise.check_extracted((CASES / "model_netlist_schematic.spice").read_text())


def test_missing_sampler_fails():
    text = (CASES / "model_netlist_extracted.spice").read_text().replace("th_sampler", "th_other")
    with pytest.raises(waves.MeasureError):
        characterise.check_extracted(text)


def test_extracted_sampler_without_capacitance_fails():
    lines = (CASES / "model_netlist_extracted.spice").read_text().splitlines()
    with pytest.raises(waves.MeasureError):
        characterise.check_extracted("\n".join(line for line in lines if not line.startswith("C")))


# ---------------------------------------------------------------- level and slope
def tone_points(pedestal, delay, side_offset=0.0):
    """Both sides of the high tone's phases with known pedestal(x) and delay(x)."""
    time = characterise.FIRST_FALL + np.arange(characterise.PHASES["high"]) * characterise.PERIOD
    levels, slopes = characterise.tone(time)
    x = np.concatenate([levels, -levels])
    s = np.concatenate([slopes, -slopes])
    sides = np.concatenate([np.ones(len(time)), -np.ones(len(time))])
    values = np.polyval(pedestal[::-1], x) + s * np.polyval(delay[::-1], x) + side_offset * sides
    return x, s, sides, values


def test_level_and_slope_terms_are_recovered():
    pedestal, delay = [-0.01, 0.002, 0.004, -0.006], [0.5e-9, -0.03e-9, -0.14e-9]
    x, s, sides, values = tone_points(pedestal, delay, side_offset=30e-6)
    found_pedestal, found_delay, residual = characterise.level_and_slope_fit(x, s, values, sides)
    assert found_pedestal == pytest.approx(pedestal, abs=1e-9)
    assert found_delay == pytest.approx(delay, abs=1e-15)
    assert residual < 1e-9


def test_delay_doubled_is_seen():
    x, s, sides, values = tone_points([0, 0, 0, 0], [0.5e-9, 0, -0.28e-9])
    _, found, _ = characterise.level_and_slope_fit(x, s, values, sides)
    assert found[2] == pytest.approx(-0.28e-9, rel=1e-6)


def test_one_sign_of_slope_fails():
    x, s, sides, values = tone_points([0, 0, 0, 0], [0.5e-9, 0, 0])
    with pytest.raises(waves.MeasureError):
        characterise.level_and_slope_fit(x, np.abs(s), values, sides)


def test_too_few_points_fail():
    x, s, sides, values = tone_points([0, 0, 0, 0], [0.5e-9, 0, 0])
    with pytest.raises(waves.MeasureError):
        characterise.level_and_slope_fit(x[:6], s[:6], values[:6], sides[:6])


def test_one_side_only_fails():
    x, s, sides, values = tone_points([0, 0, 0, 0], [0.5e-9, 0, 0])
    with pytest.raises(waves.MeasureError):
        characterise.level_and_slope_fit(x, s, values, np.ones_like(sides))


def sampler_points(tau, turnoff, pedestal, slope2=(0.0, 0.0, 0.0), offset=20e-6, low_linear=(0.0, 0.0)):
    """Sampling points of both tones from a sampler that is exactly the model.

    low_linear adds terms in level and in slope to the low tone's errors
    alone, as the input's coupling during hold does.
    """
    each = []
    for tone, frequency in characterise.FREQUENCY.items():
        count = characterise.PHASES[tone]
        edges = characterise.FIRST_FALL + (characterise.WARMUP + np.arange(count)) * characterise.PERIOD
        edges = np.concatenate([edges, edges])
        sides = np.concatenate([np.ones(count), -np.ones(count)])
        frequencies = np.full(len(edges), frequency)
        levels, slopes = characterise.tone(edges, frequency)
        levels, slopes = sides * levels, sides * slopes
        errors, rates, _ = characterise.model_errors(edges, sides, frequencies, np.array(tau), np.array(turnoff),
                                                     np.array(pedestal), slope2, offset)
        if tone == "low":
            errors = errors + low_linear[0] * levels + low_linear[1] * rates * 1e-9
        lags = slopes * np.polyval(np.array(tau)[::-1], levels)
        each.append({"edges": edges, "levels": levels, "slopes": slopes, "sides": sides, "errors": errors,
                     "lags": lags, "frequencies": frequencies})
    return {name: np.concatenate([points[name] for points in each]) for name in each[0]}


TAU      = [(characterise.SOURCE_OHM + 100.0) * 1.2e-12, 60 * 1.2e-12, 150 * 1.2e-12]
TURNOFF  = [0.6e-9, -0.03e-9, 0.02e-9]
PEDESTAL = [-0.01, 0.002, -0.005, -0.006]
SLOPE2   = (-0.3, 0.06, 0.08)


def test_sampler_is_recovered_through_the_track_equation():
    found = characterise.fit_sampler(sampler_points(TAU, TURNOFF, PEDESTAL), 100.0)
    assert found["hold_farad"] == pytest.approx(1.2e-12, rel=1e-6)
    assert found["ron_2_ohm_per_v2"] == pytest.approx(150, rel=1e-5)
    assert found["turnoff_ns"] == pytest.approx(0.6, rel=1e-4)
    assert found["turnoff_2_ns_per_v2"] == pytest.approx(0.02, abs=1e-4)
    assert found["pedestal_3_per_v2"] == pytest.approx(-0.006, abs=1e-5)
    assert abs(found["pedestal_slope2_x_ns2_per_v2"]) < 1e-3
    assert found["sampling_residual_v"] < 1e-7


def test_slope_squared_terms_are_told_from_the_pedestal():
    points = sampler_points(TAU, TURNOFF, PEDESTAL, SLOPE2, low_linear=(1.2e-3, -0.2))
    found = characterise.fit_sampler(points, 100.0)
    assert found["turnoff_slope2_ns3_per_v2"] == pytest.approx(-0.3, rel=1e-3)
    assert found["pedestal_slope2_ns2_per_v"] == pytest.approx(0.06, rel=1e-3)
    assert found["pedestal_slope2_x_ns2_per_v2"] == pytest.approx(0.08, rel=1e-3)
    assert found["pedestal_3_per_v2"] == pytest.approx(-0.006, abs=1e-5)
    assert found["pedestal_1"] == pytest.approx(0.002, abs=1e-6)
    assert found["sampling_residual_v"] < 1e-7


def test_high_tone_fit_folds_the_slope_term_into_the_pedestal():
    # At one tone x r^2 is A^2 w^2 x - w^2 x^3, so a fit of the high tone
    # alone moves the term into the cubic pedestal.
    def high_tone_cubic(points):
        high = points["frequencies"] == characterise.FREQUENCY["high"]
        pedestal, _, _ = characterise.level_and_slope_fit(points["levels"][high], points["slopes"][high],
                                                          points["errors"][high], points["sides"][high])
        return pedestal[3]

    points = sampler_points(TAU, TURNOFF, PEDESTAL, (0.0, 0.0, 0.08))
    folded = high_tone_cubic(points) - high_tone_cubic(sampler_points(TAU, TURNOFF, PEDESTAL))
    omega = 2 * np.pi * characterise.FREQUENCY["high"] * 1e-9
    assert folded == pytest.approx(-0.08 * omega ** 2, rel=0.1)
    found = characterise.fit_sampler(points, 100.0)
    assert found["pedestal_3_per_v2"] == pytest.approx(-0.006, abs=1e-5)


def test_sampler_turnoff_term_doubled_is_seen():
    doubled = [TURNOFF[0], TURNOFF[1], 2 * TURNOFF[2]]
    found = characterise.fit_sampler(sampler_points(TAU, doubled, PEDESTAL), 100.0)
    assert found["turnoff_2_ns_per_v2"] == pytest.approx(0.04, abs=1e-4)


def test_sampler_with_no_lag_fails():
    points = sampler_points(TAU, TURNOFF, PEDESTAL)
    points["lags"] = np.zeros_like(points["lags"])
    with pytest.raises(waves.MeasureError):
        characterise.fit_sampler(points, 100.0)


def test_sampler_from_one_tone_fails():
    points = sampler_points(TAU, TURNOFF, PEDESTAL)
    high = points["frequencies"] == characterise.FREQUENCY["high"]
    with pytest.raises(waves.MeasureError, match="both characterisation tones"):
        characterise.fit_sampler({name: values[high] for name, values in points.items()}, 100.0)


# ---------------------------------------------------------------- sink run and follower
def test_ron_polynomial_is_recovered():
    levels = np.linspace(0.05, 0.55, 11)
    r0, r1, r2 = characterise.fit_ron(levels, 120 + 150 * (levels - 0.3) + 170 * (levels - 0.3) ** 2)
    assert (r0, r1, r2) == pytest.approx((120, 150, 170), rel=1e-9)


def test_ron_needs_the_range_and_positive_values():
    with pytest.raises(waves.MeasureError):
        characterise.fit_ron([0.25, 0.3, 0.35, 0.4], [100, 101, 102, 103])
    with pytest.raises(waves.MeasureError):
        characterise.fit_ron(np.linspace(0.05, 0.55, 6), [100, 100, -1, 100, 100, 100])


def follower_sweep(gain=0.96, third=-0.01, compression=0.0, knee=0.2):
    hold = np.arange(0, 0.6001, 0.005)
    x = hold - characterise.VCM
    above = np.maximum(x - knee, 0)
    out = 0.95 + gain * x + 0.006 * x ** 2 + third * x ** 3 - compression * above ** 2
    current = 300e-6 * (1 - 0.02 * x) - 0.5 * compression * above ** 2 * 1e-3
    return hold, out, current


def test_follower_without_compression():
    found = characterise.fit_follower(*follower_sweep())
    assert found["follower_gain"] == pytest.approx(0.96, rel=1e-6)
    assert found["follower_3_per_v2"] == pytest.approx(-0.01, rel=1e-4)
    assert found["compression_per_v"] == 0.0


def test_follower_third_order_doubled_is_seen():
    found = characterise.fit_follower(*follower_sweep(third=-0.02))
    assert found["follower_3_per_v2"] == pytest.approx(-0.02, rel=1e-4)


def test_follower_compression_is_found_above_its_knee():
    hold, out, current = follower_sweep(compression=2.0, knee=0.2)
    found = characterise.fit_follower(hold, out, current)
    assert 0.1 < found["compression_knee_v"] < 0.25
    assert found["compression_per_v"] > 0.5
    x = hold - characterise.VCM
    inside = np.abs(x) <= 0.27
    above = np.maximum(x - found["compression_knee_v"], 0)
    model = (found["follower_v"] + found["follower_gain"] * x + found["follower_2_per_v"] * x ** 2
             + found["follower_3_per_v2"] * x ** 3 - found["compression_per_v"] * above ** 2)
    assert np.max(np.abs(model - out)[inside]) < 1e-4


def test_follower_cubic_is_taken_about_the_held_common_mode():
    # A quartic seen over a window centred at c adds 4 b4 c to the cubic.
    # Both centres lie between sweep points, so each window is symmetric.
    hold, out, current = follower_sweep()
    x = hold - characterise.VCM
    out = out + 0.5 * x ** 4
    for centre in (0.0025, -0.0225):
        found = characterise.fit_follower(hold, out, current, centre=centre)
        assert found["follower_3_per_v2"] == pytest.approx(-0.01 + 4 * 0.5 * centre, rel=1e-6)


def test_follower_window_past_the_sweep_fails():
    hold, out, current = follower_sweep()
    with pytest.raises(waves.MeasureError):
        characterise.fit_follower(hold, out, current, centre=0.04)


def test_held_common_mode_is_the_mean_error_of_both_sides():
    points = sampler_points(TAU, TURNOFF, PEDESTAL)
    centre = characterise.held_common_mode(points)
    assert centre == pytest.approx(np.mean(points["errors"]))
    assert -0.012 < centre < -0.008
    one_sided = {name: values[points["sides"] > 0] for name, values in points.items()}
    with pytest.raises(waves.MeasureError):
        characterise.held_common_mode(one_sided)


def test_follower_dead_bias_or_short_sweep_fails():
    hold, out, current = follower_sweep()
    with pytest.raises(waves.MeasureError):
        characterise.fit_follower(hold, out, current * 1e-3)
    with pytest.raises(waves.MeasureError):
        characterise.fit_follower(hold[:40], out[:40], current[:40])


# ---------------------------------------------------------------- leakage
def test_leak_is_recovered_in_either_order():
    g, c = 2e3, -1e3
    found = characterise.fit_leak(0.55, g * (0.05 - 0.55) + c, 0.05, 0.05, g * (0.55 - 0.05) + c, 0.55)
    swapped = characterise.fit_leak(0.05, g * 0.5 + c, 0.55, 0.55, g * -0.5 + c, 0.05)
    for result in (found, swapped):
        assert result["leak_per_ns"] == pytest.approx(g * 1e-9)
        assert result["leak_v_per_ns"] == pytest.approx(c * 1e-9)


def test_leak_from_one_side_of_the_input_fails():
    with pytest.raises(waves.MeasureError):
        characterise.fit_leak(0.55, -1e3, 0.05, 0.5, -1e3, 0.05)


def droop_plot(rate_p, rate_n, acknowledged=True):
    time = np.arange(0, 132e-9, 50e-12)
    vdd = np.full_like(time, 1.8)
    clock = np.where(np.mod(time - 2.05e-9, 10e-9) < 5e-9, 1.8, 0.0)
    hold_p = 0.55 + rate_p * time
    hold_n = 0.05 + rate_n * time
    ack = np.full_like(time, 1.8 if acknowledged else 0.0)
    return raw.Plot("tran", {"time": time, "v(vdd)": vdd, "v(clk)": clock, "v(xdut.hold_p)": hold_p,
                             "v(xdut.hold_n)": hold_n, "v(ack_hold)": ack})


def test_droop_rates_per_side():
    (held_p, rate_p), (held_n, rate_n) = characterise.droop_rates(droop_plot(-2e3, 1e3))
    assert rate_p == pytest.approx(-2e3, rel=1e-6)
    assert rate_n == pytest.approx(1e3, rel=1e-6)
    assert held_p == pytest.approx(0.55 - 2e3 * 75e-9, rel=1e-6)


def test_droop_without_forced_hold_fails():
    with pytest.raises(waves.MeasureError):
        characterise.droop_rates(droop_plot(0, 0, acknowledged=False))


# ---------------------------------------------------------------- parameter files
def parameters():
    return {name: 0.5 + index for index, name in enumerate(characterise.PARAMETERS)}


def test_parameter_file_round_trip(tmp_path):
    path = tmp_path / "params.txt"
    characterise.write_parameters(path, parameters(), "generated by a test")
    assert path.read_text().splitlines()[0] == "# generated by a test"
    assert characterise.read_parameters(path) == parameters()


def test_parameter_file_missing_or_garbled_fails(tmp_path):
    path = tmp_path / "params.txt"
    with pytest.raises(waves.MeasureError):
        characterise.read_parameters(path)
    characterise.write_parameters(path, parameters(), "generated by a test")
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(waves.MeasureError):
        characterise.read_parameters(path)
    path.write_text("\n".join(lines[:-1] + [lines[-1].replace(".5", ".5.5")]) + "\n")
    with pytest.raises(waves.MeasureError):
        characterise.read_parameters(path)


def test_incomplete_parameters_are_not_written(tmp_path):
    values = parameters()
    del values["ron_ohm"]
    with pytest.raises(waves.MeasureError):
        characterise.write_parameters(tmp_path / "params.txt", values, "generated by a test")


# ---------------------------------------------------------------- tone runs
def dynamic_plot(pedestal=-0.01, delay=0.5e-9, tau=0.2e-9, swap_edge=False, tone="high", edges=None,
                 first_error=0.0):
    """A characterisation tone through an ideal sampler with a fixed pedestal, delay and track lag.

    swap_edge inverts the clock that the measurement sees, so it takes the
    rising edges for the sampling ones. The run holds edges sampling edges
    after the warm-up, the first left out of the fit, and first_error is
    added to the held value of that first one.
    """
    period = characterise.PERIOD
    edges = characterise.PHASES[tone] + 1 if edges is None else edges
    time = np.arange(0, characterise.FIRST_FALL + (characterise.WARMUP + edges) * period, 10e-12)
    phase = np.mod(time - (characterise.FIRST_FALL - period / 2), period)
    tracking = phase < period / 2
    clock = np.where(tracking != swap_edge, 1.8, 0.0)
    plot = {"time": time, "v(vdd)": np.full_like(time, 1.8), "v(clk)": clock}
    for sign, source, hold in ((1, "v(sourcep)", "v(xdut.hold_p)"), (-1, "v(sourcen)", "v(xdut.hold_n)")):
        frequency = characterise.FREQUENCY[tone]
        level, slope = characterise.tone(time, frequency)
        source_wave = characterise.VCM + sign * level
        lagged = source_wave - sign * slope * tau
        falling = time[1:][tracking[:-1] & ~tracking[1:]]
        held = np.copy(lagged)
        for index, edge in enumerate(falling):
            after = (time >= edge) & (time < edge + period / 2)
            level_at, _ = characterise.tone(np.array([edge + delay]), frequency)
            extra = first_error if index == characterise.WARMUP else 0.0
            held[after] = characterise.VCM + sign * level_at[0] + pedestal + extra
        plot[source], plot[hold] = source_wave, held
    return raw.Plot("tran", plot)


@pytest.mark.parametrize("tone", ["high", "low"])
def test_sampling_errors_give_pedestal_and_delay(tone):
    points = characterise.sampling_errors(dynamic_plot(tone=tone), tone)
    levels, slopes, sides = points["levels"], points["slopes"], points["sides"]
    assert len(levels) == 2 * characterise.PHASES[tone]
    assert np.all(points["frequencies"] == characterise.FREQUENCY[tone])
    pedestal, delay, _ = characterise.level_and_slope_fit(levels, slopes, points["errors"], sides)
    _, tau, _ = characterise.level_and_slope_fit(levels, slopes, points["lags"], sides)
    assert pedestal[0] == pytest.approx(-0.01, abs=2e-4)
    assert delay[0] == pytest.approx(0.5e-9, rel=0.05)
    assert tau[0] == pytest.approx(0.2e-9, rel=0.02)


def test_first_edge_after_the_warm_up_is_left_out():
    points = characterise.sampling_errors(dynamic_plot(first_error=0.4), "high")
    assert len(points["edges"]) == 2 * characterise.PHASES["high"]
    assert points["edges"].min() > characterise.FIRST_FALL + characterise.WARMUP * characterise.PERIOD
    pedestal, _, _ = characterise.level_and_slope_fit(points["levels"], points["slopes"], points["errors"],
                                                      points["sides"])
    assert pedestal[0] == pytest.approx(-0.01, abs=2e-4)


@pytest.mark.parametrize("tone", ["high", "low"])
def test_whole_record_gives_every_complete_edge(tone):
    edges = characterise.PHASES[tone] + 12
    plot = dynamic_plot(tone=tone, edges=edges)
    assert len(characterise.sampling_errors(plot, tone)["edges"]) == 2 * characterise.PHASES[tone]
    points = characterise.sampling_errors(plot, tone, whole=True)
    assert len(points["edges"]) == 2 * (edges - 1)
    pedestal, delay, _ = characterise.level_and_slope_fit(points["levels"], points["slopes"], points["errors"],
                                                          points["sides"])
    assert pedestal[0] == pytest.approx(-0.01, abs=2e-4)
    assert delay[0] == pytest.approx(0.5e-9, rel=0.05)


def test_whole_record_shorter_than_the_short_run_fails():
    plot = dynamic_plot(edges=characterise.PHASES["high"])
    with pytest.raises(waves.MeasureError, match="short of"):
        characterise.sampling_errors(plot, "high", whole=True)


def test_sampling_errors_of_the_other_tone_fail():
    with pytest.raises(waves.MeasureError, match="low characterisation tone"):
        characterise.sampling_errors(dynamic_plot(tone="high"), "low")


def test_sampling_errors_on_the_swapped_edge_fail():
    with pytest.raises(waves.MeasureError):
        characterise.sampling_errors(dynamic_plot(swap_edge=True), "high")


def test_sampling_errors_of_a_short_run_fail():
    plot = dynamic_plot()
    keep = plot["time"] < characterise.FIRST_FALL + (characterise.WARMUP + 10) * characterise.PERIOD
    short = raw.Plot("tran", {name: values[keep] for name, values in plot.vectors.items()})
    with pytest.raises(waves.MeasureError):
        characterise.sampling_errors(short, "high")
