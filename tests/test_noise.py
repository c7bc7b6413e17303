# ------------------------------------------------------------------------
# test_noise.py    integrated noise totals and their grouping
# ------------------------------------------------------------------------

import math

import pytest

from measure import noise, waves

KT_C_1P_27C = 64.36e-6


def noise_text(total, devices):
    lines = ["inoise_total = 1.0e-03", f"onoise_total = {total:.10e}"]
    for name, value in devices.items():
        lines.append(f"{name} = {value:.10e}")
        lines.append(f"{name}.id = {value:.10e}")
    return "\n".join(lines) + "\n"


def mosfet(path):
    return f"onoise_total.m.{path}.msky130_fd_pr__pfet_01v8_lvt"


def run_texts(follower=4e-6, bias=3e-6, sampler=1e-6, source=2e-6, poly=KT_C_1P_27C):
    out = {mosfet("xfollower.xfp"): follower, mosfet("xbias.xna"): bias,
           mosfet("xsampler.x12"): sampler, "onoise_total_rinp": source}
    out_total = math.sqrt(follower ** 2 + bias ** 2 + sampler ** 2 + source ** 2)
    hold = {mosfet("xsampler.x12"): 30e-6, "onoise_total_rinp": 40e-6}
    texts = {run: noise_text(50e-6, hold) for run in ("hold_p", "hold_n", "hold_diff")}
    texts.update({run: noise_text(out_total, out) for run in ("out_p", "out_n", "out_diff")})
    texts["poly"] = noise_text(poly, {"onoise_total_r.xrpoly.rbody": poly, mosfet("xbias.xna"): 0.0})
    return texts


# ---------------------------------------------------------------- parsing
def test_device_totals_add_in_quadrature():
    text = noise_text(5e-6, {mosfet("xfollower.xfp"): 3e-6, "onoise_total_r.xbias.xra.rbody": 4e-6})
    total, devices = noise.parse(text)
    assert total == pytest.approx(5e-6)
    assert devices == {"xfollower.xfp": pytest.approx(3e-6), "xbias.xra": pytest.approx(4e-6)}


def test_resistor_body_and_head_join_one_device():
    text = noise_text(5e-6, {"onoise_total_r.xbias.xra.rbody": 3e-6, "onoise_total_r.xbias.xra.rhead": 4e-6})
    _, devices = noise.parse(text)
    assert devices["xbias.xra"] == pytest.approx(5e-6)


def test_missed_device_fails_closure():
    text = noise_text(10e-6, {mosfet("xfollower.xfp"): 3e-6, "onoise_total_r.xbias.xra.rbody": 4e-6})
    with pytest.raises(waves.MeasureError, match="sum"):
        noise.parse(text)


@pytest.mark.parametrize("text", ["onoise_total 5e-6\n", "onoise_total = five\n",
                                  "onoise_total = nan\n", "inoise_total = 1e-3\n", ""])
def test_garbled_or_missing_total_fails(text):
    with pytest.raises(waves.MeasureError):
        noise.parse(text)


def test_block_of_names_instances_and_sources():
    assert noise.block_of("xfollower.xfp") == "xfollower"
    assert noise.block_of("rinp") == "source"


# ---------------------------------------------------------------- figures
def test_poly_ratio_is_one_for_kt_over_c():
    result = noise.figures(run_texts(), 27)
    assert result["poly_ratio"] == pytest.approx(1.0, abs=0.002)


def test_poly_ratio_catches_silent_or_doubled_resistor():
    assert noise.figures(run_texts(poly=2 * KT_C_1P_27C), 27)["poly_ratio"] == pytest.approx(2.0, abs=0.01)
    hot = noise.figures(run_texts(), 100)["poly_ratio"]
    assert hot == pytest.approx(math.sqrt(300.15 / 373.15), abs=0.002)


def test_follower_and_sampled_groups():
    result = noise.figures(run_texts(follower=4e-6, bias=3e-6, sampler=1e-6, source=2e-6), 27)
    assert result["follower_p_uv"] == pytest.approx(5.0)
    assert result["sampled_p_uv"] == pytest.approx(math.sqrt(5.0))
    assert result["held_diff_uv"] == pytest.approx(math.hypot(50.0, 5.0))
    swapped = noise.figures(run_texts(follower=1e-6, bias=2e-6, sampler=4e-6, source=3e-6), 27)
    assert swapped["follower_p_uv"] == pytest.approx(math.sqrt(5.0))
    assert swapped["sampled_p_uv"] == pytest.approx(5.0)


def test_silent_follower_fails():
    with pytest.raises(waves.MeasureError, match="no noise"):
        noise.figures(run_texts(follower=0.0, bias=0.0), 27)


def test_missing_run_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    with pytest.raises(waves.MeasureError, match="was not written"):
        noise.measure()
