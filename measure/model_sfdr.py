# ------------------------------------------------------------------------
# model_sfdr.py    coherent records and SFDR of the real-number model
# ------------------------------------------------------------------------

import pathlib
import subprocess

import numpy as np

from measure import characterise, spectrum, waves

ROOT    = pathlib.Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "model" / "cunning_hold_model.sv", ROOT / "model" / "cunning_hold_model_tb.sv"]
WARMUP  = 8
SAMPLES = 128
CYCLES  = 61

# nonlinear terms of each mechanism; a mechanism is off with its terms at zero
MECHANISMS = {
    "ron":         ["ron_1_ohm_per_v", "ron_2_ohm_per_v2"],
    "turnoff":     ["turnoff_1_ns_per_v", "turnoff_2_ns_per_v2", "turnoff_slope2_ns3_per_v2"],
    "pedestal":    ["pedestal_2_per_v", "pedestal_3_per_v2", "pedestal_slope2_ns2_per_v",
                    "pedestal_slope2_x_ns2_per_v2"],
    "follower":    ["follower_2_per_v", "follower_3_per_v2"],
    "compression": ["compression_per_v"],
}


def compile_model(folder):
    """Build the model and its record bench into folder, afresh for every run."""
    image = pathlib.Path(folder).resolve() / "cunning_hold_model.vvp"
    try:
        result = subprocess.run(["iverilog", "-g2012", "-o", str(image)] + [str(path) for path in SOURCES],
                                capture_output=True, text=True)
    except OSError as error:
        raise waves.MeasureError(f"cannot run iverilog: {error}") from None
    if result.returncode != 0 or not image.exists():
        raise waves.MeasureError(f"iverilog failed on the model: {result.stderr.strip()[:400]}")
    return image


def read_record(path, expected):
    """Held differential values, one a line after its time, exactly expected of them."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise waves.MeasureError(f"cannot read the model's record {path}: {error}") from None
    if table.shape != (expected, 2) or not np.all(np.isfinite(table)):
        raise waves.MeasureError(f"the model's record {path} holds {table.shape}, not {expected} rows of time and value")
    if np.any(np.diff(table[:, 0]) <= 0):
        raise waves.MeasureError(f"the model's record {path} is not in time order")
    return table[:, 1]


def run_record(image, parameters, folder, name, cycles=CYCLES, samples=SAMPLES, warmup=WARMUP):
    """The coherent record after the warm-up, from the model with the given parameter file."""
    folder = pathlib.Path(folder).resolve()
    output = folder / f"{name}.record"
    output.unlink(missing_ok=True)
    result = subprocess.run(["vvp", "-n", str(image), f"+params={pathlib.Path(parameters).resolve()}", f"+cycles={cycles}",
                             f"+samples={samples}", f"+warmup={warmup}", f"+out={output}"],
                            capture_output=True, text=True, cwd=folder)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        raise waves.MeasureError(f"the model run {name} failed: {(result.stdout + result.stderr).strip()[-400:]}")
    return read_record(output, warmup + samples + 1)[warmup:warmup + samples]


def linearised(parameters, keep=()):
    """The parameters with every mechanism's nonlinear terms at zero except those of keep."""
    unknown = set(keep) - set(MECHANISMS)
    if unknown:
        raise waves.MeasureError(f"no mechanism named {', '.join(sorted(unknown))}")
    variant = dict(parameters)
    for mechanism, names in MECHANISMS.items():
        if mechanism not in keep:
            for name in names:
                variant[name] = 0.0
    return variant


def sfdr(image, parameters, folder, name, generator, cycles=CYCLES, samples=SAMPLES):
    """SFDR in dB of the model with these parameters on a coherent record, the specification's by default."""
    path = pathlib.Path(folder) / f"{name}.params"
    characterise.write_parameters(path, parameters, generator)
    samples = run_record(image, path, folder, name, cycles, samples)
    return spectrum.sfdr_db(samples, cycles), samples


def mechanisms(image, parameters, folder, generator):
    """SFDR of the model with each mechanism alone, the others linearised."""
    figures = {}
    for mechanism in MECHANISMS:
        figures[mechanism], _ = sfdr(image, linearised(parameters, [mechanism]), folder,
                                     f"alone_{mechanism}", f"{generator}, {mechanism} alone")
    return figures
