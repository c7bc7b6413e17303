# ------------------------------------------------------------------------
# test_stress.py    device flattening and peak terminal voltage
# ------------------------------------------------------------------------

import pathlib

import numpy as np
import pytest

from measure import raw, stress, waves

CASE = pathlib.Path(__file__).parent / "cases" / "stress_deck.sp"


def listed():
    found, top = stress.subcircuits(stress.read_netlist(CASE))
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
