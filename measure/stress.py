# ------------------------------------------------------------------------
# stress.py    peak voltage across the terminals of every device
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


def measure():
    found, top = subcircuits(read_netlist(waves.run_file("run.sp")))
    listed = list(devices(found, top))
    if not listed:
        raise waves.MeasureError("the deck holds no kit device")
    value, name, pair = peak_stress(raw.read(waves.run_file("stress.raw")), listed)
    print(f"worst device: {name}, terminals {pair[0]} and {pair[1]}, of {len(listed)} devices", file=sys.stderr)
    return {"stress_v": value}


if __name__ == "__main__":
    waves.main(measure)
