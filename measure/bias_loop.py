# ------------------------------------------------------------------------
# bias_loop.py    loop gain of the constant-gm reference
# ------------------------------------------------------------------------

import re

import numpy as np

from measure import gm, ngspice, raw, waves

BROKEN_DEVICE = "xnb"
DRIVEN_NET    = "vn"
LOAD_NET      = "vnx"

# ---------------------------------------------------------------- deck text
LOOP_DECK = """\
loop gain of the constant-gm reference
.include {header}
.include {netlist}
{opened}
{bench}
xbias   vddb 0 vbp vbpc itest {driven} {load}  th_bias_open
vinj    {load} {driven}  dc 0  ac 1
iinj    0 {load}  dc 0  ac 0
.options reltol=1e-4
.control
op
let i_fol = -i(vfol)
print i_fol
ac dec 40 1k 10g
write loop_voltage.raw frequency v({driven}) v({load})
alter @vinj[acmag]=0
alter @iinj[acmag]=1
ac dec 40 1k 10g
write loop_current.raw frequency i(vinj)
.endc
.end
"""


# ---------------------------------------------------------------- loop breaking
def subcircuit(netlist, name):
    """Text of one subcircuit, from its .subckt line to its .ends line."""
    match = re.search(rf"^\.subckt\s+{name}\b.*?^\.ends\b[^\n]*", netlist, re.S | re.M | re.I)
    if not match:
        raise waves.MeasureError(f"the netlist holds no subcircuit {name}")
    return match.group(0)


def open_loop(text):
    """A copy of th_bias whose xnb gate is a new port, with vn brought out beside it."""
    lines = text.splitlines()
    header = lines[0].split()
    lines[0] = " ".join([".subckt", "th_bias_open"] + header[2:] + [DRIVEN_NET, LOAD_NET])
    found = 0
    for index, line in enumerate(lines):
        words = line.split()
        if words and words[0].lower() == BROKEN_DEVICE:
            if len(words) < 5 or words[2].lower() != DRIVEN_NET:
                raise waves.MeasureError(f"{BROKEN_DEVICE} has no gate on {DRIVEN_NET}: {line.strip()}")
            words[2] = LOAD_NET
            lines[index] = " ".join(words)
            found += 1
    if found != 1:
        raise waves.MeasureError(f"expected one {BROKEN_DEVICE} in th_bias, found {found}")
    lines[-1] = ".ends th_bias_open"
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------- loop gain
def loop_gain(voltage_sent, voltage_returned, current_through):
    """Middlebrook's loop gain from a voltage and a current injection.

    The voltage source sits between the returned (driving) node and the sent
    (load) node, and the unit current is injected into the sent node.
    """
    tv = -voltage_returned / voltage_sent
    ti = current_through / (1 - current_through)
    return (tv * ti - 1) / (tv + ti + 2)


def peak_db(frequency, gain):
    """(peak of 20 log10 |gain|, its frequency)."""
    if len(frequency) == 0 or len(frequency) != len(gain):
        raise waves.MeasureError("the loop gain is empty or misaligned")
    magnitude = 20 * np.log10(np.abs(gain))
    index = int(np.argmax(magnitude))
    return float(magnitude[index]), float(frequency[index])


def measure():
    folder = ngspice.run_folder()
    netlist = open(ngspice.environment("SIGNOFF_NETLIST")).read()
    opened = open_loop(subcircuit(netlist, "th_bias"))
    text = LOOP_DECK.format(header=ngspice.environment("SIGNOFF_HEADER"), netlist=ngspice.environment("SIGNOFF_NETLIST"),
                            opened=opened, bench=gm.BENCH, driven=DRIVEN_NET, load=LOAD_NET)
    values = ngspice.run_deck(folder, "loop.sp", text)
    ngspice.live_follower(values, "loop.sp")

    voltage = raw.read(folder / "loop_voltage.raw")
    current = raw.read(folder / "loop_current.raw")
    frequency = voltage["frequency"].real
    if not np.allclose(frequency, current["frequency"].real):
        raise waves.MeasureError("the two injections ran on different frequencies")
    gain = loop_gain(voltage[f"v({LOAD_NET})"], voltage[f"v({DRIVEN_NET})"], current["i(vinj)"])
    peak, at = peak_db(frequency, gain)
    return {"loop_gain_db": peak,
            "peak_hz":      at,
            "dc_gain_db":   float(20 * np.log10(abs(gain[0])))}


if __name__ == "__main__":
    waves.main(measure)
