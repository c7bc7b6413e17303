# ------------------------------------------------------------------------
# transistor_sfdr.py    whole-circuit SFDR run for the agreement bench
# ------------------------------------------------------------------------

import pathlib

import numpy as np

from measure import ngspice, raw, sfdr, spectrum, waves

ROOT = pathlib.Path(__file__).resolve().parent.parent

# the sfdr bench's own sources and analysis, with the hold nodes saved too
DECK = """\
whole-circuit SFDR at 61/128 of the clock, 1.0 Vppd
.include {header}
.include {netlist}
.include {root}/circuits/cunning_hold.spice
{harness}
{stimulus}
.options reltol=1e-4
.control
save v(vdd) v(clk) v(outp) v(outn) v(xdut.hold_p) v(xdut.hold_n)
run
write transistor_sfdr.raw v(vdd) v(clk) v(outp) v(outn) v(xdut.hold_p) v(xdut.hold_n)
.endc
.end
"""
SOURCES = ("vinp", "vinn", "vtrack", "vhold")


def stimulus(path=ROOT / "benches" / "sfdr.sp"):
    """The tone, mode sources and .tran line of the sfdr bench, so both benches run one record."""
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    sources = [line for line in lines if line.split()[0].lower() in SOURCES]
    analysis = [line for line in lines if line.lower().startswith(".tran")]
    if sorted(line.split()[0].lower() for line in sources) != sorted(SOURCES) or len(analysis) != 1:
        raise waves.MeasureError(f"{path.name} no longer has one each of {', '.join(SOURCES)} and one .tran")
    return "\n".join(sources + analysis)


def held_records(plot):
    """Coherent records of the differential output and hold node at the end of each hold."""
    vdd = waves.supply(plot)
    records = {}
    for name, signal in (("out", plot["v(outp)"] - plot["v(outn)"]),
                         ("hold", plot["v(xdut.hold_p)"] - plot["v(xdut.hold_n)"])):
        _, held = waves.held_samples(plot["time"], plot["v(clk)"], vdd, signal)
        if len(held) < sfdr.WARMUP + sfdr.RECORD:
            raise waves.MeasureError(f"{len(held)} hold phases, short of {sfdr.WARMUP + sfdr.RECORD}")
        records[name] = held[sfdr.WARMUP:sfdr.WARMUP + sfdr.RECORD]
    return records


def run(folder):
    text = DECK.format(header=ngspice.environment("SIGNOFF_HEADER"),
                       netlist=ngspice.environment("SIGNOFF_NETLIST"), root=ROOT,
                       harness=ngspice.bench_harness(), stimulus=stimulus())
    ngspice.run_deck(folder, "transistor_sfdr.sp", text)
    records = held_records(raw.read(folder / "transistor_sfdr.raw"))
    figures = {"transistor_sfdr_db": spectrum.sfdr_db(records["out"], sfdr.TONE),
               "transistor_spur_bin": spectrum.worst_spur_bin(records["out"], sfdr.TONE),
               "transistor_hold_sfdr_db": spectrum.sfdr_db(records["hold"], sfdr.TONE)}
    np.savetxt(folder / "transistor_record.txt", np.column_stack([records["out"], records["hold"]]))
    return figures


if __name__ == "__main__":
    waves.main(lambda: run(ngspice.run_folder()))
