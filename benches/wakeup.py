import math

import numpy as np


def envelope(time, value, frequency, window, start, stop, step=5e-12):
    """Peak amplitude of one frequency in a sliding window centred on each returned time.

    A window of a third of the baseband period holds whole cycles of twice the
    wanted frequency and of every offset that is a multiple of 30 MHz.
    """
    if stop - start < window:
        raise ValueError("the span is shorter than one window")
    if start < time[0] or stop > time[-1] * (1 + 1e-12):
        raise ValueError("span %.4g..%.4g s lies outside the run" % (start, stop))
    grid = np.arange(start, stop, step)
    uniform = np.interp(grid, time, value)
    product = uniform * np.exp(-2j * math.pi * frequency * grid)
    running = np.concatenate(([0], np.cumsum(product)))
    width = int(round(window / step))
    sums = running[width:] - running[:-width]
    centres = grid[: len(sums)] + (width - 1) * step / 2
    return centres, 2 * np.abs(sums) / width


def settling_time(centres, amplitude, final, release, limit_db=1.0):
    """Time from release until the amplitude stays within limit_db of final for good."""
    if final <= 0:
        raise ValueError("final amplitude must be positive")
    after = centres >= release
    if not np.any(after):
        raise ValueError("no envelope sample after the release")
    level = 20 * np.log10(np.maximum(amplitude[after], 1e-30) / final)
    outside = np.abs(level) > limit_db
    if outside[-1]:
        raise ValueError("the amplitude never settles within %.3g dB" % limit_db)
    if not np.any(outside):
        return 0.0
    last = np.nonzero(outside)[0][-1]
    return centres[after][last + 1] - release
