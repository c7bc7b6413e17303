# ------------------------------------------------------------------------
# transistor_sfdr.py    whole-circuit tone runs at 61/128 and 7/64
# ------------------------------------------------------------------------

import pathlib
import re

import numpy as np

from measure import ngspice, raw, sfdr, spectrum, waves

ROOT = pathlib.Path(__file__).resolve().parent.parent

# tone bins and record lengths
# The low tone takes a 64-sample record, which halves its run. Its third
# harmonic lands in bin 21 and its fifth in bin 29, apart from every other
# low-order product.
TONES   = {"high": sfdr.TONE, "low": 7}
RECORDS = {"high": sfdr.RECORD, "low": 64}
RECORD  = sfdr.RECORD
PERIOD  = 10e-9
FIRST_FALL = 7.05e-9

# The start state of th_clock is flushed by three falling edges, so the
# fourth samples. Both records after 3 warm-up holds lie within 0.004 dB of
# those after 4 at tt_027C_1v80.
WARMUP = 3

# Maximum steps. The high tone takes the sfdr bench's own 100 ps, and the
# low tone the same. At 500 ps, about four track time constants of the
# redrawn switch at ff_000C_1v89_rlo, the integration error in track put the
# hold node's third harmonic 7 dB above that of a 50 ps run.
STEP = {"high": "100p", "low": "100p"}

LOW_STIMULUS = """\
* 7/64 of the clock, 1.0 Vppd
vinp    sourcep   0  sin(0.3  0.25 10.9375meg)
vinn    sourcen   0  sin(0.3 -0.25 10.9375meg)
vtrack  track_on  0  0
vhold   hold_on   0  0
.tran {step} {stop}n"""

DECK = """\
whole-circuit tone at {tone}/{record} of the clock, 1.0 Vppd
.include {header}
.include {netlist}
.include {root}/circuits/cunning_hold.spice
{harness}
{stimulus}
.options reltol=1e-4
.control
save {vectors}
run
write {name}.raw {vectors}
.endc
.end
"""
VECTORS = "v(vdd) v(clk) v(sourcep) v(sourcen) v(xdut.hold_p) v(xdut.hold_n)"
OUTPUTS = "v(outp) v(outn)"
SOURCES = ("vinp", "vinn", "vtrack", "vhold")


def stimulus(path=ROOT / "benches" / "sfdr.sp"):
    """The tone, mode sources and .tran line of the sfdr bench."""
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    sources = [line for line in lines if line.split()[0].lower() in SOURCES]
    analysis = [line for line in lines if line.lower().startswith(".tran")]
    if sorted(line.split()[0].lower() for line in sources) != sorted(SOURCES) or len(analysis) != 1:
        raise waves.MeasureError(f"{path.name} no longer has one each of {', '.join(SOURCES)} and one .tran")
    return "\n".join(sources + analysis)


def stop_ns(holds):
    """End of a run that holds exactly this many samples after its first falling edge."""
    return round((FIRST_FALL + holds * PERIOD) * 1e9, 3)


def tone_stimulus(tone, holds):
    """Sources and analysis of one tone, stopped after the given number of holds.

    The high tone takes the sfdr bench's own sources, so the two benches
    drive one tone.
    """
    if tone == "low":
        return LOW_STIMULUS.format(step=STEP[tone], stop=stop_ns(holds))
    text = stimulus()
    if not re.match(r"^\.tran\s+\S+\s+\S+\s*$", text.splitlines()[-1], re.IGNORECASE):
        raise waves.MeasureError(f"the sfdr bench's analysis line is not .tran STEP STOP: {text.splitlines()[-1]!r}")
    return "\n".join(text.splitlines()[:-1] + [f".tran {STEP[tone]} {stop_ns(holds)}n"])


def run(folder, tone, holds=None, outputs=True):
    """One tone through the whole circuit; returns its plot."""
    if tone not in TONES:
        raise waves.MeasureError(f"no tone named {tone}")
    holds = WARMUP + RECORDS[tone] if holds is None else holds
    name = f"tone_{tone}"
    vectors = VECTORS + (" " + OUTPUTS if outputs else "")
    text = DECK.format(tone=TONES[tone], record=RECORDS[tone], header=ngspice.environment("SIGNOFF_HEADER"),
                       netlist=ngspice.environment("SIGNOFF_NETLIST"), root=ROOT,
                       harness=ngspice.bench_harness(), stimulus=tone_stimulus(tone, holds),
                       vectors=vectors, name=name)
    ngspice.run_deck(folder, f"{name}.sp", text)
    return raw.read(folder / f"{name}.raw")


def held_records(plot, warmup=WARMUP, record=RECORD):
    """Coherent records of the differential output and hold node at the end of each hold."""
    vdd = waves.supply(plot)
    records = {}
    for name, signal in (("out", plot["v(outp)"] - plot["v(outn)"]),
                         ("hold", plot["v(xdut.hold_p)"] - plot["v(xdut.hold_n)"])):
        _, held = waves.held_samples(plot["time"], plot["v(clk)"], vdd, signal)
        if len(held) < warmup + record:
            raise waves.MeasureError(f"{len(held)} hold phases, short of {warmup + record}")
        records[name] = held[warmup:warmup + record]
    return records


def figures(folder, tone, plot):
    """SFDR of the output and the hold node, and the output's worst spur bin."""
    records = held_records(plot, record=RECORDS[tone])
    cycles = TONES[tone]
    np.savetxt(folder / f"transistor_{tone}_record.txt", np.column_stack([records["out"], records["hold"]]))
    return {"sfdr_db":      spectrum.sfdr_db(records["out"], cycles),
            "spur_bin":     spectrum.worst_spur_bin(records["out"], cycles),
            "hold_sfdr_db": spectrum.sfdr_db(records["hold"], cycles)}


if __name__ == "__main__":
    def main():
        folder = ngspice.run_folder()
        results = {}
        for tone in TONES:
            results.update({f"{tone}_{name}": value for name, value in figures(folder, tone, run(folder, tone)).items()})
        return results

    waves.main(main)
