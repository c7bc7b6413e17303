# ------------------------------------------------------------------------
# test_stress.py    device flattening, terminal stress, junction bias
# ------------------------------------------------------------------------

import pathlib

import numpy as np
import pytest

from measure import raw, stress, waves

CASES = pathlib.Path(__file__).parent / "cases"
CASE = CASES / "stress_deck.sp"
JUNCTION_CASE = CASES / "junction_deck.sp"


def listed(case=CASE):
    found, top = stress.subcircuits(stress.read_netlist(case))
    return list(stress.devices(found, top))


def test_flattening_maps_ports_and_skips_cells():
    names = {name: nodes for name, _, nodes in listed()}
    assert names == {"xtop.xi1.xm1": ["n1", "n2", "0", "0"], "xtop.xi2.xm1": ["n2", "n1", "n2", "n2"],
                     "xtop.xcap": ["n1", "0"]}


@pytest.mark.parametrize("n1, n2, worst", [(1.0, 2.5, 2.5), (2.5, 1.0, 2.5), (-1.2, 0.5, 1.7), (0.5, -1.2, 1.7)])
def test_peak_in_either_order(n1, n2, worst):
    time = np.linspace(0, 1e-9, 5)
    plot = raw.Plot("tran", {"time": time, "v(n1)": n1 * time / 1e-9, "v(n2)": n2 * time / 1e-9})
    value, name, _ = stress.peak_stress(plot, listed())
    assert value == pytest.approx(worst)


def test_unknown_subcircuit_fails():
    lines = ["xa n1 n2 mystery_block"]
    with pytest.raises(waves.MeasureError, match="mystery_block"):
        list(stress.devices({}, lines))


def test_missing_node_fails():
    plot = raw.Plot("tran", {"time": np.zeros(2), "v(n1)": np.zeros(2)})
    with pytest.raises(raw.RawError):
        stress.peak_stress(plot, listed())


# ------------------------------------------------------------------------ junction bias

TIME = np.linspace(0, 4e-9, 5)
SHAPE = np.array([0.0, 0.5, 1.0, 0.5, 0.0])

# every junction reversed: nfet diffusions above the substrate, pfet
# diffusions below a well that sits above the substrate
REVERSED = {"a": 0.5, "b": 0.5, "c": 1.0, "e": 1.0, "well": 1.8, "body": 1.8}


def junction_plot(**levels):
    """Nodes at their REVERSED level, except those given, which move from
    their REVERSED level at the ends to the given level at 2 ns."""
    vectors = {"time": TIME, "v(vdd)": np.full(5, 1.8), "v(xtop.g)": np.zeros(5)}
    for node, level in REVERSED.items():
        target = levels.get(node, level)
        vectors[f"v({node})"] = level + (target - level) * SHAPE
    return raw.Plot("tran", vectors)


def test_junction_devices_map_vss_to_substrate():
    names = {name: (model, nodes) for name, model, nodes in listed(JUNCTION_CASE)}
    assert names == {
        "xtop.xn": ("sky130_fd_pr__nfet_01v8", ["a", "xtop.g", "b", "0"]),
        "xtop.xp": ("sky130_fd_pr__pfet_01v8", ["c", "xtop.g", "e", "well"]),
        "xtop.xr": ("sky130_fd_pr__res_high_po", ["a", "c", "body"]),
        "xtop.xc": ("sky130_fd_pr__cap_mim_m3_1", ["c", "0"]),
    }


def test_all_reversed_reads_zero():
    value, name, _, _ = stress.junction_forward(junction_plot(), listed(JUNCTION_CASE))
    assert value == 0.0 and name == ""


@pytest.mark.parametrize("levels, worst, device, junction", [
    ({"a": -0.4, "b": -0.1}, 0.4, "xtop.xn", "drain"),
    ({"a": -0.1, "b": -0.4}, 0.4, "xtop.xn", "source"),
    ({"c": 1.6, "e": 1.3, "well": 1.0}, 0.6, "xtop.xp", "drain"),
    ({"c": 1.3, "e": 1.6, "well": 1.0}, 0.6, "xtop.xp", "source"),
    ({"a": -0.7, "c": 1.2, "well": 1.0}, 0.7, "xtop.xn", "drain"),
    ({"a": -0.2, "c": 1.5, "well": 1.0}, 0.5, "xtop.xp", "drain"),
    ({"c": -0.5, "e": -0.5, "well": -0.35}, 0.35, "xtop.xp", "well"),
    ({"body": -0.25}, 0.25, "xtop.xr", "well"),
])
def test_known_forward_bias(levels, worst, device, junction):
    value, name, label, instant = stress.junction_forward(junction_plot(**levels), listed(JUNCTION_CASE))
    assert value == pytest.approx(worst)
    assert name.startswith(device + " ") and label == junction
    assert instant == pytest.approx(2e-9)


def test_reverse_bias_is_not_read_as_forward():
    levels = {"a": 1.5, "b": 1.5, "c": 0.0, "e": 0.0, "well": 1.8}
    value, _, _, _ = stress.junction_forward(junction_plot(**levels), listed(JUNCTION_CASE))
    assert value == 0.0


def test_junction_missing_node_fails():
    plot = junction_plot()
    del plot.vectors["v(well)"]
    with pytest.raises(raw.RawError, match="well"):
        stress.junction_forward(plot, listed(JUNCTION_CASE))


def test_device_without_known_junctions_fails():
    with pytest.raises(waves.MeasureError, match="diode"):
        stress.junction_forward(junction_plot(), [("xd", "sky130_fd_pr__diode_pw2nd_05v5", ["a", "0"])])


def test_mosfet_without_bulk_fails():
    with pytest.raises(waves.MeasureError, match="bulk"):
        stress.junction_forward(junction_plot(), [("xm", "sky130_fd_pr__nfet_01v8", ["a", "xtop.g", "b"])])
