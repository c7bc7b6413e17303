# ------------------------------------------------------------------------
# ngspice.py    running ngspice decks from command benches
# ------------------------------------------------------------------------

import os
import pathlib
import re
import subprocess

from measure import waves

ROOT           = pathlib.Path(__file__).resolve().parent.parent
FOLLOWER_FLOOR = 300e-6
SPICEINIT      = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"

def environment(name):
    value = os.environ.get(name)
    if not value:
        raise waves.MeasureError(f"{name} is not set")
    return value


def run_folder():
    folder = pathlib.Path(environment("SIGNOFF_DIR"))
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit = folder / ".spiceinit"
    if not spiceinit.exists():
        spiceinit.write_text(SPICEINIT)
    return folder


def run_deck(folder, name, text):
    """Run one deck in folder and return its printed 'name = value' pairs."""
    path = folder / name
    path.write_text(text)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    (folder / (path.stem + ".log")).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise waves.MeasureError(f"ngspice failed on {name} with code {result.returncode}")
    values = {}
    for line in result.stdout.splitlines():
        match = re.match(r"^\s*([\w.()\[\]@]+)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if match:
            values[match.group(1).lower()] = float(match.group(2))
    return values


def live_follower(values, deck):
    """Follower current of a run, which must be far above the dead state."""
    current = values.get("i_fol")
    if current is None or current < FOLLOWER_FLOOR:
        raise waves.MeasureError(f"{deck}: follower current {current} A is below {FOLLOWER_FLOOR} A, so the bias is dead")
    return current


def bench_harness():
    """benches/harness.inc without its include of the top netlist, for decks that include it themselves."""
    lines = (ROOT / "benches" / "harness.inc").read_text().splitlines()
    kept = [line for line in lines if not line.lower().startswith(".include")]
    if len(kept) != len(lines) - 1:
        raise waves.MeasureError("benches/harness.inc no longer has exactly one .include")
    return "\n".join(kept)
