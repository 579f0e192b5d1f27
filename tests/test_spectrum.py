import math

import numpy as np
import pytest

import spectrum

PERIOD = 100e-9


def signal(time, parts):
    return sum(amplitude * np.cos(2 * math.pi * 10e6 * index * time + phase)
               for index, amplitude, phase in parts)


def nonuniform_time(start, stop):
    rng = np.random.default_rng(7)
    steps = rng.uniform(2e-12, 20e-12, size=int((stop - start) / 8e-12))
    return start + np.concatenate(([0], np.cumsum(steps)))


def test_known_amplitudes():
    time = nonuniform_time(0, 250e-9)
    value = signal(time, [(9, 0.3, 0.2), (3, 0.003, 1.0)]) + 0.001
    amplitudes = spectrum.bins(time, value, 120e-9, PERIOD, 34)
    assert abs(amplitudes[9]) == pytest.approx(0.3, rel=1e-3)
    assert abs(amplitudes[3]) == pytest.approx(0.003, rel=1e-2)
    assert amplitudes[0].real == pytest.approx(0.001, abs=1e-5)
    worst, index = spectrum.worst_product(amplitudes, 9)
    assert index == 3
    assert worst == pytest.approx(-40.0, abs=0.05)


def test_worst_in_both_orders():
    time = np.linspace(0, 100e-9, 20001)
    first = signal(time, [(9, 1.0, 0), (3, 0.01, 0), (15, 0.0178, 0)])
    second = signal(time, [(9, 1.0, 0), (3, 0.0178, 0), (15, 0.01, 0)])
    worst, index = spectrum.worst_product(spectrum.bins(time, first, 0, PERIOD, 34), 9)
    assert (index, round(worst)) == (15, -35)
    worst, index = spectrum.worst_product(spectrum.bins(time, second, 0, PERIOD, 34), 9)
    assert (index, round(worst)) == (3, -35)


def test_wanted_power():
    # 0.632 V peak across 100 ohm is 2 mW, 3.0 dBm
    assert spectrum.dbm(0.632, 100) == pytest.approx(3.0, abs=0.01)
    assert spectrum.dbm(2 * 0.632, 100) == pytest.approx(9.02, abs=0.01)


def test_window_outside_run_fails():
    time = np.linspace(0, 150e-9, 1001)
    with pytest.raises(ValueError):
        spectrum.bins(time, np.zeros_like(time), 100e-9, PERIOD, 34)


def test_empty_wanted_fails():
    with pytest.raises(ValueError):
        spectrum.worst_product(np.zeros(34, dtype=complex), 9)
    with pytest.raises(ValueError):
        spectrum.dbm(0.0, 100)


# DC BIN
def test_dc_counts_as_power():
    # a DC level carries twice the power of a sine of the same peak
    time = np.linspace(0, 100e-9, 20001)
    amplitudes = spectrum.bins(time, signal(time, [(9, 1.0, 0)]) + 0.01, 0, PERIOD, 34)
    worst, index = spectrum.worst_product(amplitudes, 9)
    assert index == 0
    assert worst == pytest.approx(-40 + 10 * math.log10(2), abs=0.02)
    # a negative offset is as bad as a positive one
    amplitudes = spectrum.bins(time, signal(time, [(9, 1.0, 0)]) - 0.01, 0, PERIOD, 34)
    assert spectrum.worst_product(amplitudes, 9)[0] == pytest.approx(-36.99, abs=0.02)


def test_dc_against_a_sine_in_both_orders():
    # 0.008 V of DC is -38.9 dBc, a 0.0105 V sine is -39.6 dBc
    time = np.linspace(0, 100e-9, 20001)
    first = signal(time, [(9, 1.0, 0), (5, 0.0105, 0)]) + 0.008
    assert spectrum.worst_product(spectrum.bins(time, first, 0, PERIOD, 34), 9)[1] == 0
    second = signal(time, [(9, 1.0, 0), (5, 0.0125, 0)]) + 0.008
    assert spectrum.worst_product(spectrum.bins(time, second, 0, PERIOD, 34), 9)[1] == 5


def test_garbled_waveform_fails():
    time = np.linspace(0, 100e-9, 2001)
    value = signal(time, [(9, 1.0, 0)])
    value[700] = np.nan
    with pytest.raises(ValueError):
        spectrum.bins(time, value, 0, PERIOD, 34)
    with pytest.raises(ValueError):
        spectrum.worst_product(np.zeros(34, dtype=complex) + 1, 0)


def test_level_of_one_bin():
    time = np.linspace(0, 100e-9, 40001)
    value = signal(time, [(9, 0.5, 0), (39, 0.1, 0.3), (57, 0.05, 1.1)])
    amplitudes = spectrum.bins(time, value, 0, PERIOD, 58)
    assert spectrum.level_dbc(amplitudes, 39, 9) == pytest.approx(-13.98, abs=0.02)
    assert spectrum.level_dbc(amplitudes, 57, 9) == pytest.approx(-20.0, abs=0.02)


def test_level_beyond_the_bins_fails():
    with pytest.raises(ValueError):
        spectrum.level_dbc(np.ones(34, dtype=complex), 39, 9)
    with pytest.raises(ValueError):
        spectrum.level_dbc(np.zeros(58, dtype=complex), 39, 9)
