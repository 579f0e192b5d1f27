import cmath
import math
import os
import sys
from collections import namedtuple

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))

import spectrum  # noqa: E402

PATHS = 6
MID_CODE = 8
CLOCK_PERIOD = 1 / 480e6
LO_PERIOD = 6 * CLOCK_PERIOD
BASEBAND = 10e6
WINDOW = 1 / BASEBAND
BINS = 34
WANTED_BIN = 9          # fLO + fBB
THIRD_BIN = 11          # fLO + 3 fBB
DIFFERENTIAL_AMPLITUDE = 0.25   # BB[k] - BB[k+3], peak

# The load of the bench fixture and the core's damper. The output capacitance is
# not extracted and stays zero.
LOAD = {"load_resistance": 100.0, "choke_inductance": 1e-6, "damper_resistance": 1000.0, "load_capacitance": 0.0}

Window = namedtuple("Window", "start path code")


def trim_schedule(gain_code, first=60e-9, slot=160e-9, settle=60e-9, gain_slot=PATHS):
    """Windows of a trim run: paths 0 to 5 alone at mid-scale, and path 0 alone at gain_code in gain_slot."""
    windows = [Window(first + path * slot + settle, path, MID_CODE) for path in range(PATHS)]
    windows.append(Window(first + gain_slot * slot + settle, 0, gain_code))
    return windows


def load_impedance(parameters, frequency):
    """Differential impedance across the outputs, as the model builds it."""
    omega = 2 * math.pi * frequency
    admittance = 1 / parameters["load_resistance"] + 1 / (1j * omega * 2 * parameters["choke_inductance"])
    if parameters.get("damper_resistance", 0) > 0:
        admittance += 1 / (2 * parameters["damper_resistance"])
    admittance += 1j * omega * parameters.get("load_capacitance", 0) / 2
    return 1 / admittance


def fundamental(width):
    """Peak of the LO's first harmonic for a unit pulse of the given width."""
    return 2 / math.pi * math.sin(math.pi * width / LO_PERIOD)


def crossings(time, value, level, start, stop):
    """Rising and falling crossings of level inside [start, stop), interpolated."""
    inside = (time >= start) & (time < stop)
    t = time[inside]
    v = value[inside] - level
    if t.size < 2:
        raise ValueError("no samples in %.4g..%.4g s" % (start, stop))
    changes = np.nonzero((v[:-1] < 0) != (v[1:] < 0))[0]
    times = t[changes] - v[changes] * (t[changes + 1] - t[changes]) / (v[changes + 1] - v[changes])
    rising = v[changes + 1] > v[changes]
    return times[rising], times[~rising]


def circular_mean(times, period):
    if len(times) == 0:
        raise ValueError("no crossings to average")
    return cmath.phase(np.mean(np.exp(2j * math.pi * np.asarray(times) / period))) / (2 * math.pi) * period


def wrap(offset, period):
    return (offset + period / 2) % period - period / 2


def lo_offsets(time, lines, start, stop):
    """Rising and falling edge offsets of each LO line from its ideal place, against LO0's rising edge.

    Each line is taken at half its own high level. Line k ideally rises k clock
    periods after LO0 and falls two clock periods after it rises.
    """
    if len(lines) != PATHS:
        raise ValueError("need %d LO lines" % PATHS)
    rises, falls = [], []
    for phase, line in enumerate(lines):
        inside = line[(time >= start) & (time < stop)]
        if inside.size == 0:
            raise ValueError("LO%d has no samples in the window" % phase)
        middle = (inside.max() + inside.min()) / 2
        if not inside.max() - inside.min() > 0.5:
            raise ValueError("LO%d does not swing in the window" % phase)
        high = np.median(inside[inside > middle])
        if not high > 0.5:
            raise ValueError("LO%d never goes high in the window" % phase)
        rising, falling = crossings(time, line, high / 2, start, stop)
        if len(rising) < 2 or len(falling) < 2:
            raise ValueError("LO%d does not toggle in the window" % phase)
        rises.append(circular_mean(rising - phase * CLOCK_PERIOD, LO_PERIOD))
        falls.append(circular_mean(falling - (phase + 2) * CLOCK_PERIOD, LO_PERIOD))
    reference = rises[0]
    return ([wrap(rise - reference, LO_PERIOD) for rise in rises],
            [wrap(fall - reference, LO_PERIOD) for fall in falls])


def lo_budget(rises, falls):
    """Largest edge skew and the duty error of largest magnitude, from the offsets of lo_offsets.

    A line's skew is its rising edge against LO0's rising edge and its falling
    edge against LO0's falling edge, beyond the clock periods between them. Its
    duty error is how much longer than two clock periods it stays high.
    """
    if len(rises) != PATHS or len(falls) != PATHS:
        raise ValueError("need the edges of %d LO lines" % PATHS)
    skews = [abs(rise - rises[0]) for rise in rises] + [abs(fall - falls[0]) for fall in falls]
    duties = [fall - rise for rise, fall in zip(rises, falls)]
    return max(skews), max(duties, key=abs)


def settled_bins(time, output, start, parameters, count=BINS):
    """Bins of one window less the decay that the chokes leave after an enable change.

    In steady state the chokes hold the differential output at 0 V on average,
    so the window's mean is taken as the remainder of a decay with the load's own
    time constant (two chokes over the resistors), which is then taken out of
    every bin.
    """
    amplitudes = spectrum.bins(time, output, start, WINDOW, count)
    conductance = 1 / parameters["load_resistance"]
    if parameters.get("damper_resistance", 0) > 0:
        conductance += 1 / (2 * parameters["damper_resistance"])
    tau = 2 * parameters["choke_inductance"] * conductance
    remaining = 1 - math.exp(-WINDOW / tau)
    initial = amplitudes[0].real / (tau / WINDOW * remaining)
    harmonics = np.arange(count)
    decay = 2 * initial / WINDOW * remaining / (1 / tau + 2j * math.pi * harmonics / WINDOW)
    decay[0] = amplitudes[0].real
    return amplitudes - decay


def absolute(amplitudes, start):
    """Bin phasors of a window referred to time zero."""
    return np.array([amplitude * cmath.exp(-2j * math.pi * index * BASEBAND * start)
                     for index, amplitude in enumerate(amplitudes)])


def signals(vectors):
    try:
        return (vectors["time"], vectors["v(outp)"] - vectors["v(outn)"],
                [vectors["v(xdut.lo%d)" % phase] for phase in range(PATHS)])
    except KeyError as error:
        raise ValueError("the run lacks vector %s" % error) from error


def extract(vectors, windows, load=None, amplitude=DIFFERENTIAL_AMPLITUDE, gain_vectors=None):
    """Model parameters from one trim run.

    vectors holds time, v(outp), v(outn) and v(xdut.lo0) to v(xdut.lo5);
    windows lists one mid-scale window for every path and one window of path 0
    at another code, which is read from gain_vectors when that run is separate.
    """
    parameters = dict(LOAD if load is None else load)
    time, output, lines = signals(vectors)
    gain_time, gain_output, gain_lines = signals(vectors if gain_vectors is None else gain_vectors)

    # WINDOWS
    mid = {}
    other = []
    for window in windows:
        if not 0 <= window.path < PATHS or not 0 <= window.code <= 15:
            raise ValueError("bad window %r" % (window,))
        if window.code == MID_CODE:
            if window.path in mid:
                raise ValueError("two mid-scale windows for path %d" % window.path)
            mid[window.path] = window
        else:
            other.append(window)
    if sorted(mid) != list(range(PATHS)):
        raise ValueError("mid-scale windows missing for paths %s" % sorted(set(range(PATHS)) - set(mid)))
    if len(other) != 1 or other[0].path != 0:
        raise ValueError("need exactly one window of path 0 away from mid-scale")

    phasors = {path: absolute(settled_bins(time, output, window.start, parameters), window.start)
               for path, window in mid.items()}
    raised = absolute(settled_bins(gain_time, gain_output, other[0].start, parameters), other[0].start)

    # DAC STEP
    step = (abs(raised[WANTED_BIN]) / abs(phasors[0][WANTED_BIN]) - 1) / (other[0].code - MID_CODE)
    if not 0 < step < 0.1:
        raise ValueError("DAC step of %.4g a code is not a gain step" % step)
    parameters["dac_step"] = step

    # LO EDGES
    offsets = [lo_offsets(time, lines, window.start, window.start + WINDOW) for window in mid.values()]
    offsets.append(lo_offsets(gain_time, gain_lines, other[0].start, other[0].start + WINDOW))
    rise = np.mean([rises for rises, _ in offsets], axis=0)
    fall = np.mean([falls for _, falls in offsets], axis=0)
    parameters["rise"] = list(rise)
    parameters["fall"] = list(fall)

    # COMPRESSION
    # The fLO + 3 fBB product over the wanted one is -x / (1 - 3x), x = c A^2 / 4, once the
    # load and the baseband phase of the path (60k degrees, cosine) are taken out.
    ratio_load = load_impedance(parameters, WANTED_BIN * BASEBAND) / load_impedance(parameters, THIRD_BIN * BASEBAND)
    compression = []
    for path in range(PATHS):
        ratio = (phasors[path][THIRD_BIN] / phasors[path][WANTED_BIN] * ratio_load
                 * cmath.exp(-2j * math.radians(60 * path)))
        x = -ratio.real / (1 - 3 * ratio.real)
        compression.append(4 * x / amplitude ** 2)
    parameters["compression"] = compression

    # GAIN AND DELAY
    # Gain from the wanted amplitude; the delay is what the wanted phase asks for beyond the LO edges.
    impedance = abs(load_impedance(parameters, WANTED_BIN * BASEBAND))
    gains, delays = [], []
    for path in range(PATHS):
        width = 2 * CLOCK_PERIOD + fall[path] - rise[path]
        x = compression[path] * amplitude ** 2 / 4
        per_gain = impedance / 2 * amplitude * (1 - 3 * x) * fundamental(width) / 2
        gains.append(abs(phasors[path][WANTED_BIN]) / per_gain)
        turn = cmath.phase(phasors[path][WANTED_BIN] / phasors[0][WANTED_BIN])
        centre = (rise[path] + fall[path] - rise[0] - fall[0]) / 2
        delays.append(-turn / (2 * math.pi / LO_PERIOD) - centre)
    parameters["gain"] = gains
    parameters["delay"] = delays
    return parameters


def describe(parameters):
    lines = []
    for name in ("gain", "compression", "rise", "fall", "delay"):
        lines.append("%-12s %s" % (name, " ".join("%.5g" % value for value in parameters[name])))
    lines.append("%-12s %.5g" % ("dac_step", parameters["dac_step"]))
    if "output_cubic" in parameters:
        lines.append("%-12s %.5g" % ("output_cubic", parameters["output_cubic"]))
    return "\n".join(lines)


def output_cubic(vectors, start):
    """Drain charge nonlinearity k (out += k d(v^3)/dt) from one window with every path on.

    k is fitted so that the term reproduces the window's 270 MHz bin (the wanted
    sideband's third harmonic) from the window's own output, which counts every
    product of v^3 that lands there. Only the part in quadrature, which a charge
    gives, is kept.
    """
    try:
        output = vectors["v(outp)"] - vectors["v(outn)"]
    except KeyError as error:
        raise ValueError("the run lacks vector %s" % error) from error
    index = 3 * WANTED_BIN
    samples = 8192
    _, uniform = spectrum.resample(vectors["time"], output, start, WINDOW, samples)
    measured = spectrum.bins(vectors["time"], output, start, WINDOW, index + 1)[index]
    cubed = 2 * np.fft.rfft(uniform ** 3)[index] / samples
    if not abs(cubed) > 0:
        raise ValueError("the window holds no output")
    omega = 2 * math.pi * index * BASEBAND
    return (measured / (1j * omega * cubed)).real


def wanted_phasor(parameters, codes, amplitude=DIFFERENTIAL_AMPLITUDE):
    """The model's wanted sideband with every path on, from its equations, up to a common phase."""
    impedance = abs(load_impedance(parameters, WANTED_BIN * BASEBAND))
    total = 0
    for path in range(PATHS):
        width = 2 * CLOCK_PERIOD + parameters["fall"][path] - parameters["rise"][path]
        x = parameters["compression"][path] * amplitude ** 2 / 4
        centre = (parameters["rise"][path] + parameters["fall"][path]) / 2 + parameters["delay"][path]
        total += (impedance / 2 * parameters["gain"][path] * (1 + parameters["dac_step"] * (codes[path] - MID_CODE))
                  * amplitude * (1 - 3 * x) * fundamental(width) / 2
                  * cmath.exp(-2j * math.pi / LO_PERIOD * centre))
    return total


def full_swing(parameters, vectors, start, codes=(MID_CODE,) * PATHS, amplitude=DIFFERENTIAL_AMPLITUDE):
    """Parameters with the path gains scaled to a run with every path on, and its drain nonlinearity.

    A path alone in trim mode does not give the gain that it has in a burst, so
    the trim run sets only the ratios between the paths. amplitude is the
    differential baseband peak of that run.
    """
    try:
        output = vectors["v(outp)"] - vectors["v(outn)"]
    except KeyError as error:
        raise ValueError("the run lacks vector %s" % error) from error
    measured = abs(spectrum.bins(vectors["time"], output, start, WINDOW, WANTED_BIN + 1)[WANTED_BIN])
    scale = measured / abs(wanted_phasor(parameters, codes, amplitude))
    scaled = dict(parameters)
    scaled["gain"] = [gain * scale for gain in parameters["gain"]]
    scaled["output_cubic"] = output_cubic(vectors, start)
    return scaled
