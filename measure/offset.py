# ------------------------------------------------------------------------
# offset.py    differential offset with zero input
# ------------------------------------------------------------------------

import numpy as np

from measure import function, raw, waves

SAMPLES = 2


def measure():
    plot = raw.read(waves.run_file("offset.raw"))
    vdd = waves.supply(plot)
    sampled, held = function.transfer(plot["time"], plot["v(clk)"], vdd, plot["v(inp)"], plot["v(inn)"],
                                      plot["v(outp)"], plot["v(outn)"], least=SAMPLES)
    return {"offset_mv": float(np.mean(held - sampled)) * 1e3}


if __name__ == "__main__":
    waves.main(measure)
