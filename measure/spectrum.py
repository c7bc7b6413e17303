# ------------------------------------------------------------------------
# spectrum.py    SFDR of a coherent record
# ------------------------------------------------------------------------

import numpy as np

from measure import waves


def power_spectrum(record):
    """One-sided mean-square power of each bin of a coherent record, DC removed."""
    record = np.asarray(record, dtype=float)
    spectrum = 2 * np.abs(np.fft.rfft(record - record.mean())) ** 2 / len(record) ** 2
    spectrum[0] = 0.0
    if len(record) % 2 == 0:
        spectrum[-1] /= 2
    return spectrum


def sfdr_db(record, tone_bin):
    """Tone power over the largest other bin, in dB. The tone must be the largest."""
    spectrum = power_spectrum(record)
    if len(record) < 16:
        raise waves.MeasureError(f"a record of {len(record)} samples is too short")
    if int(np.argmax(spectrum)) != tone_bin:
        raise waves.MeasureError(f"the largest bin is {int(np.argmax(spectrum))}, not the tone's {tone_bin}")
    spurs = np.delete(spectrum, [0, tone_bin])
    worst = spurs.max()
    if worst <= 0:
        raise waves.MeasureError("the record has no spur at all, which no simulation gives")
    return 10 * np.log10(spectrum[tone_bin] / worst)


def worst_spur_bin(record, tone_bin):
    spectrum = power_spectrum(record)
    spectrum[tone_bin] = 0.0
    return int(np.argmax(spectrum))
