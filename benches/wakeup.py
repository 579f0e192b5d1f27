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
    """Time from release until the amplitude stays within limit_db of final for good.

    The output must be more than limit_db below final at release, otherwise
    there is no wake-up to time and the measurement fails.
    """
    if not final > 0:
        raise ValueError("final amplitude must be positive")
    if not centres[0] <= release <= centres[-1]:
        raise ValueError("the release at %.4g s lies outside the envelope" % release)
    at_release = 20 * np.log10(max(float(np.interp(release, centres, amplitude)), 1e-30) / final)
    if at_release >= -limit_db:
        raise ValueError("the output is already %.2f dB from final at release, not off" % at_release)
    after = centres >= release
    level = 20 * np.log10(np.maximum(amplitude[after], 1e-30) / final)
    outside = np.abs(level) > limit_db
    if outside[-1]:
        raise ValueError("the amplitude never settles within %.3g dB" % limit_db)
    if not np.any(outside):
        return centres[after][0] - release
    last = np.nonzero(outside)[0][-1]
    return centres[after][last + 1] - release
