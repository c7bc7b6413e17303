# ------------------------------------------------------------------------
# noise.py    integrated .noise totals and their sources
# ------------------------------------------------------------------------

import math
import os
import re

from measure import waves

BOLTZMANN  = 1.380649e-23
CELSIUS    = 273.15
POLY_CAP   = 1e-12
CLOSURE    = 0.01

# hold runs come first, since each output's held estimate uses its side's
RUNS = {"hold_p": "hold_p.noise", "hold_n": "hold_n.noise", "hold_diff": "hold_diff.noise",
        "out_p": "out_p.noise", "out_n": "out_n.noise", "out_diff": "out_diff.noise"}

# device totals, leaving out their parts (.id, .1overf, _thermal ...)
MOSFET   = re.compile(r"^onoise_total\.m\.(?P<path>[\w.]+)\.msky130_fd_pr__\w+$")
RESISTOR = re.compile(r"^onoise_total_r\.(?P<path>[\w.]+)\.(rbody|rhead)$")
SOURCE   = re.compile(r"^onoise_total_(?P<path>r[a-z0-9]+)$")
LINE     = re.compile(r"^\s*(?P<name>\S+)\s*=\s*(?P<value>\S+)\s*$")


# ---------------------------------------------------------------- reading
def parse(text, name="noise file"):
    """(total, {device path: integrated rms}) of one run's printed noise2 plot."""
    total, devices = None, {}
    for line in text.splitlines():
        if not line.strip():
            continue
        match = LINE.match(line)
        if not match:
            raise waves.MeasureError(f"{name}: unparsed line {line!r}")
        key = match.group("name")
        try:
            value = float(match.group("value"))
        except ValueError:
            raise waves.MeasureError(f"{name}: {key} is not a number") from None
        if not math.isfinite(value) or value < 0:
            raise waves.MeasureError(f"{name}: {key} = {value} is not a noise level")
        if key == "onoise_total":
            total = value
            continue
        for pattern in (MOSFET, RESISTOR, SOURCE):
            found = pattern.match(key)
            if found:
                path = found.group("path")
                devices[path] = math.hypot(devices.get(path, 0.0), value)
                break
    if total is None:
        raise waves.MeasureError(f"{name}: no onoise_total")
    if not devices:
        raise waves.MeasureError(f"{name}: no device contributions")
    summed = math.sqrt(sum(value ** 2 for value in devices.values()))
    if abs(summed - total) > CLOSURE * total:
        raise waves.MeasureError(f"{name}: the devices sum to {summed:.4g} V against a total of {total:.4g} V")
    return total, devices


def block_of(path):
    """Top-level instance that a device sits in, or 'source' for the bench's own resistors."""
    head = path.split(".")[0]
    return head if head.startswith("x") else "source"


def by_block(devices):
    blocks = {}
    for path, value in devices.items():
        block = block_of(path)
        blocks[block] = math.hypot(blocks.get(block, 0.0), value)
    return blocks


def kt_over_c(temp_c, capacitance):
    return math.sqrt(BOLTZMANN * (temp_c + CELSIUS) / capacitance)


# ---------------------------------------------------------------- figures
def figures(texts, temp_c):
    """Figures in uV from the run files' texts, keyed as RUNS plus 'poly'."""
    result = {}
    poly_total, poly_devices = parse(texts["poly"], "poly")
    poly_resistor = sum(value for path, value in poly_devices.items() if path.startswith("xrpoly"))
    result["poly_ratio"] = poly_resistor / kt_over_c(temp_c, POLY_CAP)

    for run in RUNS:
        total, devices = parse(texts[run], run)
        blocks = by_block(devices)
        result[f"{run}_uv"] = total * 1e6
        if run.startswith("out"):
            follower = math.hypot(blocks.get("xfollower", 0.0), blocks.get("xbias", 0.0))
            sampled = math.hypot(blocks.get("xsampler", 0.0), blocks.get("source", 0.0))
            if follower == 0.0 or sampled == 0.0:
                raise waves.MeasureError(f"{run}: the follower or the sampler makes no noise")
            side = run[len("out_"):]
            result[f"follower_{side}_uv"] = follower * 1e6
            result[f"sampled_{side}_uv"] = sampled * 1e6
            hold = result[f"hold_{side}_uv"]
            result[f"held_{side}_uv"] = math.hypot(hold, follower * 1e6)
            if run == "out_p":
                resistor = sum(value for path, value in devices.items() if path.startswith("xbias.xra"))
                result["bias_resistor_uv"] = resistor * 1e6
    return result


def measure():
    temp = os.environ.get("SIGNOFF_TEMP")
    if temp is None:
        raise waves.MeasureError("SIGNOFF_TEMP is not set")
    files = dict(RUNS, poly="poly.noise")
    texts = {}
    for run, name in files.items():
        path = waves.run_file(name)
        if not path.exists():
            raise waves.MeasureError(f"{name} was not written")
        texts[run] = path.read_text()
    return figures(texts, float(temp))


if __name__ == "__main__":
    waves.main(measure)
