# ------------------------------------------------------------------------
# report.py    crossing and mismatch tables for doc/corners.rst
# ------------------------------------------------------------------------
"""Write doc/corners.rst from the run folders of `make crossings` and `make mismatch`."""

import argparse
import csv
import datetime
import pathlib
import re
import sys
import tomllib

import numpy as np

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$")


class ReportError(Exception):
    """A run folder that does not hold what the report needs."""


# ---------------------------------------------------------------- reading runs
def values(folder):
    """[(row, where, value, unit, netlist)] of a run's values.csv."""
    path = pathlib.Path(folder) / "spec" / "values.csv"
    if not path.exists():
        raise ReportError(f"{path} is missing, so that run was not made or did not finish")
    with path.open() as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise ReportError(f"{path} holds no figure")
    return [(row["row"], row["where"], float(row["value"]), row["unit"], row["netlist"]) for row in rows]


def statuses(folder):
    """{row text: status} of a run's table.md."""
    path = pathlib.Path(folder) / "spec" / "table.md"
    if not path.exists():
        raise ReportError(f"{path} is missing")
    found = {}
    for line in path.read_text().splitlines()[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) >= 8:
            found[cells[0]] = (cells[1], cells[7])
    return found


def samples(folder, bench, names):
    """[{name: value}] of every sample's post.log, in sample order."""
    logs = sorted(pathlib.Path(folder).glob(f"spec/{bench}/*_sample_*/post.log"),
                  key=lambda path: int(path.parent.name.rsplit("_", 1)[1]))
    if not logs:
        raise ReportError(f"{folder} holds no sample of {bench}")
    found = []
    for log in logs:
        printed = {}
        for line in log.read_text().splitlines():
            match = FIGURE.match(line)
            if match:
                printed[match[1]] = float(match[2])
        missing = [name for name in names if name not in printed]
        if missing:
            raise ReportError(f"{log} does not print {', '.join(missing)}")
        found.append(printed)
    return found


# ---------------------------------------------------------------- tables
def list_table(header, rows, widths):
    lines = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(map(str, widths))}", ""]
    for row in [header, *rows]:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines + [""]


def abouts(config):
    """{row name: about text} of a configuration and everything it includes."""
    path = pathlib.Path(config)
    data = tomllib.loads(path.read_text())
    found = abouts(data["include"]) if "include" in data else {}
    found.update({spec["name"]: spec.get("about", spec["name"]) for spec in data.get("spec", [])})
    return found


LIMIT = re.compile(r"at (least|most) ([-+0-9.eE]+)")


def margin(value, limit):
    """Distance of a figure inside its limit text ("at least A, at most B"); negative outside."""
    bounds = LIMIT.findall(limit)
    if not bounds:
        raise ReportError(f"limit '{limit}' has neither 'at least' nor 'at most'")
    return min(value - float(bound) if kind == "least" else float(bound) - value for kind, bound in bounds)


def corner_of(where):
    """The corner of a values.csv place: 'ss_000C_1v71_rhi temp=0 vdd=1.89' or 'tt_027C_1v80, 3sigma'."""
    return where.split(",")[0].split()[0]


def crossing_table(folders, corners, config):
    """Rows of the crossing table: a row's worst figure at each corner, over its points there."""
    figures = [figure for folder in folders for figure in values(folder)]
    status = {}
    for folder in folders:
        status.update(statuses(folder))
    about = abouts(config)
    order = list(dict.fromkeys(row for row, *_ in figures))
    limits = {}
    for row in order:
        if about.get(row) not in status:
            raise ReportError(f"row {row} has no status in the runs' table.md")
        limits[row] = status[about[row]]
    grid = {}
    for row, where, value, *_ in figures:
        key = (row, corner_of(where))
        if key not in grid or margin(value, limits[row][0]) < margin(grid[key], limits[row][0]):
            grid[key] = value
    units = {row: unit for row, _, _, unit, _ in figures}
    netlists = sorted({netlist for *_, netlist in figures})
    rows = []
    for row in order:
        cells = [f"{grid[(row, corner)]:.4g}" if (row, corner) in grid else "not run" for corner in corners]
        limit, verdict = limits[row]
        rows.append([row, limit, units[row], *cells, verdict])
    return rows, netlists


def extracted_cells(config):
    """Names of the cells that a configuration and its includes simulate from their layout."""
    path = pathlib.Path(config)
    data = tomllib.loads(path.read_text())
    found = extracted_cells(data["include"]) if "include" in data else []
    return found + [cell["name"] for cell in data.get("cell", []) if "layout" in cell]


def mismatch_offset(folder):
    offsets = np.array([sample["offset_mv"] for sample in samples(folder, "offset", ["offset_mv"])])
    mean, sigma = float(np.mean(offsets)), float(np.std(offsets, ddof=1))
    return len(offsets), mean, sigma


def mismatch_sfdr(folder):
    found = samples(folder, "sfdr", ["sfdr_db", "spur_bin"])
    worst = min(found, key=lambda sample: sample["sfdr_db"])
    return len(found), worst["sfdr_db"], int(worst["spur_bin"]), float(np.median([s["sfdr_db"] for s in found]))


# ---------------------------------------------------------------- document
def revision(folder):
    """The revision a run was made at, as its make target wrote it beside the run folder."""
    path = pathlib.Path(f"{pathlib.Path(folder)}.revision")
    if not path.exists():
        raise ReportError(f"{path} is missing, so the run cannot be named")
    text = path.read_text().strip()
    if not text:
        raise ReportError(f"{path} is empty")
    return text


def write(args):
    corners = args.corners.split(",")
    rows, netlists = crossing_table(args.crossings, corners, args.config)
    count, mean, sigma = mismatch_offset(args.offset)
    sfdr_count, sfdr_low, spur_bin, sfdr_median = mismatch_sfdr(args.sfdr)
    def day(folder):
        return datetime.date.fromtimestamp((pathlib.Path(folder) / "spec" / "values.csv").stat().st_mtime).isoformat()

    made = f"on {day(args.crossings[0])} at revision {revision(pathlib.Path(args.crossings[0]).parent / 'crossings')}"
    mismatch_made = f"on {day(args.offset)} at revision {revision(pathlib.Path(args.offset).parent / 'mismatch')}"
    extracted = extracted_cells(args.config)
    drawn = (f"{' and '.join(extracted)} simulated from {'their' if len(extracted) > 1 else 'its'} "
             "extracted layout and the other blocks from their schematics" if extracted
             else "every block simulated from its schematic")

    text = [
        "..",
        "   Generated by runs/report.py (make corners-doc) from the run folders of",
        "   make crossings and make mismatch. Edit the generator, not this file.",
        "",
        "===================================",
        "cunning_hold crossings and mismatch",
        "===================================",
        "",
        "These runs are made outside CI, because they take longer than CI aims at.",
        "",
        "1 Crossings",
        "===========",
        "",
        f"The table below was made by ``make crossings`` {made}, with {drawn}. "
        f"signoff labels the netlists {' and '.join(netlists)}. Each figure is the bench's worst at "
        "that crossing over the points it runs there (supply and temperature points, ramps, the two "
        "ends of a mismatch spread), and the last column is the status signoff gave the row over "
        "these crossings. A row with its own corner in CI (power, droop) is run here at every "
        "crossing as well.",
        "",
        *list_table(["Row", "Limit", "Unit", *corners, "Status"], rows,
                    [14, 10, 6, *[10] * len(corners), 16]),
        "2 Mismatch",
        "==========",
        "",
        f"The table below was made by ``make mismatch`` {mismatch_made}, at tt_027C_1v80 with signoff's "
        "fixed seeds.",
        "",
        *list_table(["Run", "Samples", "Result"], [
            ["offset", count, f"mean {mean:.3f} mV, sigma {sigma:.3f} mV, mean - 3 sigma "
                              f"{mean - 3 * sigma:.3f} mV, mean + 3 sigma {mean + 3 * sigma:.3f} mV"],
            ["sfdr", sfdr_count, f"lowest {sfdr_low:.2f} dB with its largest spur in bin {spur_bin}, "
                                 f"median {sfdr_median:.2f} dB"],
        ], [10, 10, 60]),
    ]
    pathlib.Path(args.output).write_text("\n".join(text))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--crossings", required=True, action="append")
    parser.add_argument("--corners", required=True)
    parser.add_argument("--config", default="runs/crossings.toml")
    parser.add_argument("--offset", required=True)
    parser.add_argument("--sfdr", required=True)
    parser.add_argument("--output", default="doc/corners.rst")
    args = parser.parse_args()
    try:
        write(args)
    except (ReportError, OSError, KeyError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
