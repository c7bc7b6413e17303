# ------------------------------------------------------------------------
# transistor_sfdr.py    whole-circuit SFDR run for the agreement bench
# ------------------------------------------------------------------------

import pathlib

import numpy as np

from measure import ngspice, raw, sfdr, spectrum, waves

ROOT = pathlib.Path(__file__).resolve().parent.parent

# same stimulus and record as the sfdr bench
DECK = """\
whole-circuit SFDR at 61/128 of the clock, 1.0 Vppd
.include {header}
.include {netlist}
.include {root}/circuits/cunning_hold.spice
{harness}
vinp    sourcep   0  sin(0.3  0.25 47.65625meg)
vinn    sourcen   0  sin(0.3 -0.25 47.65625meg)
vtrack  track_on  0  0
vhold   hold_on   0  0
.options reltol=1e-4
.tran 50p 1363n
.control
save v(vdd) v(clk) v(outp) v(outn) v(xdut.hold_p) v(xdut.hold_n)
run
write transistor_sfdr.raw v(vdd) v(clk) v(outp) v(outn) v(xdut.hold_p) v(xdut.hold_n)
.endc
.end
"""


def harness():
    """The bench harness without its include of the top netlist, which the deck makes itself."""
    lines = (ROOT / "benches" / "harness.inc").read_text().splitlines()
    kept = [line for line in lines if not line.lower().startswith(".include")]
    if len(kept) != len(lines) - 1:
        raise waves.MeasureError("benches/harness.inc no longer has exactly one .include")
    return "\n".join(kept)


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
                       netlist=ngspice.environment("SIGNOFF_NETLIST"), root=ROOT, harness=harness())
    ngspice.run_deck(folder, "transistor_sfdr.sp", text)
    records = held_records(raw.read(folder / "transistor_sfdr.raw"))
    figures = {"transistor_sfdr_db": spectrum.sfdr_db(records["out"], sfdr.TONE),
               "transistor_spur_bin": spectrum.worst_spur_bin(records["out"], sfdr.TONE),
               "transistor_hold_sfdr_db": spectrum.sfdr_db(records["hold"], sfdr.TONE)}
    np.savetxt(folder / "transistor_record.txt", np.column_stack([records["out"], records["hold"]]))
    return figures


if __name__ == "__main__":
    waves.main(lambda: run(ngspice.run_folder()))
