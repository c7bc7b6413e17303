# ------------------------------------------------------------------------
# stress.py    terminal stress and junction bias of every device
# ------------------------------------------------------------------------

import itertools
import re
import sys

import numpy as np

from measure import raw, waves

DEVICE = re.compile(r"sky130_fd_pr__\w+", re.I)
CELL = re.compile(r"sky130_fd_sc_\w+", re.I)


def logical_lines(text):
    """Lines with continuations joined, comments and control blocks dropped."""
    lines, control = [], False
    for line in text.split("\n"):
        line = re.split(r"\s[$;]", line)[0].rstrip()
        word = line.strip().lower()
        if word.startswith(".control"):
            control = True
        if control:
            control = not word.startswith(".endc")
            continue
        if not word or word.startswith("*"):
            continue
        if word.startswith("+") and lines:
            lines[-1] += " " + line.strip()[1:]
        else:
            lines.append(line.strip())
    return lines


def read_netlist(path, seen=()):
    """Logical lines of a deck with its project includes read in (the kit's are left out)."""
    text = path.read_text(errors="replace")
    lines = []
    for line in logical_lines(text):
        match = re.match(r"""\.inc\w*\s+['"]?([^'"\s]+)""", line, re.I)
        if match:
            other = (path.parent / match[1]).resolve()
            if not str(match[1]).startswith("/") and other not in seen and other.exists():
                lines += read_netlist(other, (*seen, other))
            continue
        lines.append(line)
    return lines


def subcircuits(lines):
    """({name: (ports, body)}, top-level lines)."""
    found, top, current = {}, [], None
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            ports = [word for word in words[2:] if "=" not in word and word.lower() != "params:"]
            current = (words[1].lower(), [port.lower() for port in ports], [])
        elif keyword == ".ends":
            found[current[0]] = (current[1], current[2])
            current = None
        elif current:
            current[2].append(line)
        else:
            top.append(line)
    return found, top


def instance(line):
    """(name, nodes, subcircuit) of an x line."""
    words = re.sub(r"\s*=\s*", "=", line).split()
    plain = [word for word in words if "=" not in word]
    return plain[0].lower(), [node.lower() for node in plain[1:-1]], plain[-1].lower()


def devices(found, lines, path="", nets=None):
    """Every kit device as (instance path, model, [nets]), flattened.

    Kit standard cells are left out. Their netlists carry no junction areas,
    so a floating node inside a flip-flop can be pushed past the rail in
    simulation where silicon clamps it.
    """
    nets = nets or {}

    def net(node):
        if node in ("0", "gnd"):
            return "0"
        return nets.get(node, f"{path}{node}")

    for line in lines:
        if line[0].lower() != "x":
            continue
        name, nodes, model = instance(line)
        if DEVICE.fullmatch(model):
            yield f"{path}{name}", model, [net(node) for node in nodes]
        elif CELL.fullmatch(model):
            continue
        elif model in found:
            ports, body = found[model]
            if len(ports) != len(nodes):
                raise waves.MeasureError(f"{path}{name} gives {len(nodes)} nodes to {model}, which has {len(ports)} ports")
            inner = dict(zip(ports, map(net, nodes)))
            yield from devices(found, body, f"{path}{name}.", inner)
        else:
            raise waves.MeasureError(f"{path}{name} instantiates {model}, which is neither a cell nor a kit device")


def peak_stress(plot, listed):
    """(peak volts, device, terminal pair) over every device and pair of its terminals."""
    zero = np.zeros_like(plot["time"])

    def voltage(node):
        return zero if node == "0" else plot[f"v({node})"]

    worst = (0.0, "", ())
    for name, model, nodes in listed:
        for (i, a), (j, b) in itertools.combinations(enumerate(nodes), 2):
            if a == b:
                continue
            value = float(np.max(np.abs(voltage(a) - voltage(b))))
            if value > worst[0]:
                worst = (value, f"{name} ({model})", (i, j))
    return worst


def junctions(model, nodes):
    """(label, anode, cathode) of every junction of one kit device.

    vss is the only substrate tie, so the substrate is the global ground.
    """
    kind = model.lower().removeprefix("sky130_fd_pr__")
    if kind.startswith(("nfet_", "pfet_")):
        if len(nodes) != 4:
            raise waves.MeasureError(f"{model} has {len(nodes)} nodes, not drain, gate, source and bulk")
        drain, _, source, bulk = nodes
        if kind.startswith("nfet_"):
            return [("drain", bulk, drain), ("source", bulk, source)]
        return [("drain", drain, bulk), ("source", source, bulk), ("well", "0", bulk)]
    if kind.startswith("res_"):
        if len(nodes) != 3:
            raise waves.MeasureError(f"{model} has {len(nodes)} nodes, not two ends and a body")
        return [("well", "0", nodes[2])]
    if kind.startswith("cap_mim_"):
        return []
    raise waves.MeasureError(f"{model} has no known junctions")


def junction_forward(plot, listed):
    """(largest forward bias in volts, device, junction, time) over every junction.

    A run in which every junction stays reversed or at zero gives 0.
    """
    time = plot["time"]
    zero = np.zeros_like(time)

    def voltage(node):
        return zero if node == "0" else plot[f"v({node})"]

    worst = (0.0, "", "", float(time[0]))
    for name, model, nodes in listed:
        for label, anode, cathode in junctions(model, nodes):
            if anode == cathode:
                continue
            bias = voltage(anode) - voltage(cathode)
            index = int(np.argmax(bias))
            if bias[index] > worst[0]:
                worst = (float(bias[index]), f"{name} ({model})", label, float(time[index]))
    return worst


def measure():
    found, top = subcircuits(read_netlist(waves.run_file("run.sp")))
    listed = list(devices(found, top))
    if not listed:
        raise waves.MeasureError("the deck holds no kit device")
    plot = raw.read(waves.run_file("stress.raw"))
    value, name, pair = peak_stress(plot, listed)
    print(f"worst device: {name}, terminals {pair[0]} and {pair[1]}, of {len(listed)} devices", file=sys.stderr)
    forward, where, junction, instant = junction_forward(plot, listed)
    print(f"most forward junction: {where or 'none'} {junction}, at {instant * 1e9:.3f} ns", file=sys.stderr)
    return {"stress_v": value, "junction_forward_v": forward}


if __name__ == "__main__":
    waves.main(measure)
