import math

import numpy as np


def resample(time, value, start, length, samples):
    """Uniform samples of a piecewise-linear waveform over [start, start + length)."""
    if start < time[0] or start + length > time[-1] * (1 + 1e-12):
        raise ValueError("window %.4g..%.4g s lies outside the run (%.4g..%.4g s)"
                         % (start, start + length, time[0], time[-1]))
    grid = start + np.arange(samples) * (length / samples)
    return grid, np.interp(grid, time, value)


def bins(time, value, start, period, count, samples=8192):
    """Complex peak amplitudes of harmonics 0..count-1 of 1/period over one period.

    Bin 0 is the mean (DC), bin k the phasor of the k-th harmonic, so that
    value = sum Re(a_k exp(j 2 pi k t / period)).
    """
    if count > samples // 2:
        raise ValueError("too few samples for %d bins" % count)
    _, uniform = resample(time, value, start, period, samples)
    if not np.all(np.isfinite(uniform)):
        raise ValueError("the waveform holds values that are not finite")
    spectrum = np.fft.rfft(uniform) / samples
    amplitudes = spectrum[:count].copy()
    amplitudes[1:] *= 2
    return amplitudes


def worst_product(amplitudes, wanted):
    """Highest bin other than the wanted one, in dB of power below the wanted bin, and its index.

    Bin 0 holds a DC level, which carries twice the power of a sine of the same peak.
    """
    if wanted == 0:
        raise ValueError("the wanted bin cannot be DC")
    reference = abs(amplitudes[wanted])
    if not reference > 0:
        raise ValueError("the wanted bin is empty")
    worst_index = None
    worst = -math.inf
    for index, amplitude in enumerate(amplitudes):
        if index == wanted:
            continue
        peak = abs(amplitude) * (math.sqrt(2) if index == 0 else 1)
        level = 20 * math.log10(max(peak, 1e-30) / reference)
        if level > worst:
            worst, worst_index = level, index
    return worst, worst_index


def level_dbc(amplitudes, index, wanted):
    """Level of one bin in dB below the wanted bin."""
    reference = abs(amplitudes[wanted])
    if not reference > 0:
        raise ValueError("the wanted bin is empty")
    if index >= len(amplitudes):
        raise ValueError("bin %d lies beyond the %d bins taken" % (index, len(amplitudes)))
    return 20 * math.log10(max(abs(amplitudes[index]), 1e-30) / reference)


def dbm(peak_volts, load_ohms):
    """Power of a sine of the given peak voltage across a resistive load, in dBm."""
    power = peak_volts ** 2 / (2 * load_ohms)
    if power <= 0:
        raise ValueError("no power in the wanted bin")
    return 10 * math.log10(power / 1e-3)
