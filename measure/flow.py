# ------------------------------------------------------------------------
# flow.py    slack and violations of the routed th_ctrl
# ------------------------------------------------------------------------

import pathlib
import re
import sys
import xml.etree.ElementTree as ElementTree

from measure import waves

CORNERS   = ("slow", "fast")
PERIOD_NS = 20.0
STAGE     = pathlib.Path("sky130hd") / "th_ctrl" / "base"

TIMING_COUNTS = ("setup_violations", "hold_violations", "slew_violations",
                 "capacitance_violations", "fanout_violations")
TIMING_KEYS   = ("rc_scale", "period_ns", "endpoints", "setup_slack_ns", "hold_slack_ns",
                 *TIMING_COUNTS, "antenna_violations")

ROUTE_LINE = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
FIGURE     = re.compile(r"^(\w+) = (\S+)$")


def timing(path):
    """Figures that flow/timing.tcl printed for one corner."""
    if not path.is_file():
        raise waves.MeasureError(f"{path} is missing")
    figures = {}
    for line in path.read_text(errors="replace").splitlines():
        match = FIGURE.match(line.strip())
        if match and match.group(1) in TIMING_KEYS:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise waves.MeasureError(f"{path}: {line.strip()!r} is not a number")
    missing = [key for key in TIMING_KEYS if key not in figures]
    if missing:
        raise waves.MeasureError(f"{path} lacks {', '.join(missing)}")
    # OpenSTA gives an unconstrained path a slack of about 1e30.
    for key in ("setup_slack_ns", "hold_slack_ns"):
        if not abs(figures[key]) <= PERIOD_NS:
            raise waves.MeasureError(f"{path}: {key} = {figures[key]} is no slack of a timed path")
    if figures["endpoints"] < 1:
        raise waves.MeasureError(f"{path} times no endpoint")
    if figures["period_ns"] > PERIOD_NS * (1 + 1e-9):
        raise waves.MeasureError(f"{path} times tck at {figures['period_ns']} ns, slower than 50 MHz")
    return figures


def route_violations(path):
    """Violations left by the detailed router, from the last count in its log."""
    if not path.is_file():
        raise waves.MeasureError(f"{path} is missing")
    counts = ROUTE_LINE.findall(path.read_text(errors="replace"))
    if not counts:
        raise waves.MeasureError(f"{path} holds no violation count of the detailed router")
    return int(counts[-1])


def drc_violations(path):
    """Items in KLayout's DRC report database."""
    if not path.is_file():
        raise waves.MeasureError(f"{path} is missing")
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise waves.MeasureError(f"{path} cannot be read: {error}")
    if root.tag != "report-database" or root.find("categories") is None or root.find("items") is None:
        raise waves.MeasureError(f"{path} is not a finished DRC report")
    if not root.findall("categories/category"):
        raise waves.MeasureError(f"{path} lists no rule, so the deck did not run")
    return len(root.findall("items/item"))


def netlist_failures(path):
    """Failed checks of the logic bench run on the routed netlist."""
    if not path.is_file():
        raise waves.MeasureError(f"{path} is missing")
    counts = re.findall(r"^failures = (\d+)$", path.read_text(errors="replace"), re.MULTILINE)
    if len(counts) != 1:
        raise waves.MeasureError(f"{path} holds {len(counts)} failure counts, not one")
    return int(counts[0])


def lvs_mismatch(path):
    """1 if Netgen found the extracted layout and the routed netlist unequal, else 0."""
    if not path.is_file():
        raise waves.MeasureError(f"{path} is missing")
    text = path.read_text(errors="replace")
    results = re.findall(r"^Final result: (.+)$", text, re.MULTILINE)
    if not results:
        raise waves.MeasureError(f"{path} holds no final result")
    # Netgen reports property errors apart from the final result.
    if results[-1].strip() == "Circuits match uniquely." and "property error" not in text.lower():
        return 0
    return 1


def measure(work):
    work = pathlib.Path(work)
    corners = {corner: timing(work / f"timing_{corner}.log") for corner in CORNERS}
    if not corners["slow"]["rc_scale"] > 1 > corners["fast"]["rc_scale"]:
        raise waves.MeasureError("the slow corner must be timed with raised RC and the fast one with lowered RC")
    route = route_violations(work / "logs" / STAGE / "5_2_route.log")
    drc = drc_violations(work / "reports" / STAGE / "6_drc.lyrdb")
    netlist = netlist_failures(work / "netlist.log")
    lvs = lvs_mismatch(work / "lvs" / "lvs_report.txt")

    # The antenna check reads the layout alone, so one corner's count is taken.
    timing_count = sum(corners[corner][key] for corner in CORNERS for key in TIMING_COUNTS)
    antenna = corners["slow"]["antenna_violations"]
    for corner, figures in corners.items():
        print(f"# {corner}: setup {figures['setup_slack_ns']:.3f} ns, hold {figures['hold_slack_ns']:.3f} ns, "
              + ", ".join(f"{key} {figures[key]:.0f}" for key in TIMING_COUNTS))
    print(f"# detailed router {route}, KLayout DRC {drc}, antenna {antenna:.0f}, LVS mismatch {lvs}")

    return {"setup_slack_ns":   min(figures["setup_slack_ns"] for figures in corners.values()),
            "hold_slack_ns":    min(figures["hold_slack_ns"] for figures in corners.values()),
            "violations":       timing_count + antenna + route + drc,
            "lvs_mismatch":     lvs,
            "netlist_failures": netlist}


def main(arguments):
    if len(arguments) != 1:
        print("usage: python3 -m measure.flow WORK", file=sys.stderr)
        sys.exit(2)
    try:
        waves.report(measure(arguments[0]))
    except waves.MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main(sys.argv[1:])
