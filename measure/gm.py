# ------------------------------------------------------------------------
# gm.py    follower gm through the bias chain, over typical
# ------------------------------------------------------------------------

from measure import ngspice, waves

TYPICAL_HEADER = ".lib {pdk}/sky130A/libs.tech/combined/sky130.lib.spice tt\n.temp 27\n.param vdd=1.8\n"

# ---------------------------------------------------------------- bench text
BENCH = """\
vbias   vddb     0  {vdd}
vfol    vddf     0  {vdd}
vcm     cm       0  0.3
rholdp  cm       hold_p  50
rholdn  cm       hold_n  50
xfol    vddf 0 hold_p hold_n vbp vbpc outp outn  th_follower
cloadp  outp     0  200f
cloadn  outn     0  200f
"""

GM_DECK = """\
follower gm through the bias chain
.include {header}
.include {netlist}
{bench}
xbias   vddb 0 vbp vbpc itest  th_bias
.options reltol=1e-4
.control
op
let gm_p = @m.xfol.xfp.msky130_fd_pr__pfet_01v8_lvt[gm]
let gm_n = @m.xfol.xfn.msky130_fd_pr__pfet_01v8_lvt[gm]
let i_fol = -i(vfol)
let i_bias = -i(vbias)
print gm_p gm_n i_fol i_bias
.endc
.end
"""


# ---------------------------------------------------------------- measurement
def follower_gm(folder, name, header):
    text = GM_DECK.format(header=header, netlist=ngspice.environment("SIGNOFF_NETLIST"), bench=BENCH)
    values = ngspice.run_deck(folder, name, text)
    ngspice.live_follower(values, name)
    if "gm_p" not in values or "gm_n" not in values:
        raise waves.MeasureError(f"{name}: the follower gm was not printed")
    return (values["gm_p"] + values["gm_n"]) / 2, values


def measure():
    folder = ngspice.run_folder()
    typical = folder / "typical.lib"
    typical.write_text(TYPICAL_HEADER.format(pdk=ngspice.environment("PDK_ROOT")))

    gm, corner = follower_gm(folder, "gm_corner.sp", ngspice.environment("SIGNOFF_HEADER"))
    gm_typical, _ = follower_gm(folder, "gm_typical.sp", typical)
    return {"gm_ms":         gm * 1e3,
            "gm_typical_ms": gm_typical * 1e3,
            "gm_ratio":      gm / gm_typical,
            "follower_ua":   corner["i_fol"] / 2 * 1e6,
            "bias_ua":       corner["i_bias"] * 1e6}


if __name__ == "__main__":
    waves.main(measure)
