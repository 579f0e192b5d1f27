import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "model"))

import run  # noqa: E402
import spectrum  # noqa: E402

WINDOW = 100e-9
START = 290e-9
STOP = START + WINDOW + 5e-9
GAIN = 41.6e-3
LO_PERIOD = 12.5e-9
DIFFERENTIAL = 0.25


def bins(parameters=None, count=64, **options):
    time, out = run.simulate(parameters, stop=STOP, start=START - 5e-9, **options)
    return spectrum.bins(time, out, START, WINDOW, count)


def level(amplitudes, index, wanted=9):
    return 20 * math.log10(abs(amplitudes[index]) / abs(amplitudes[wanted]))


def load(frequency, resistance=100.0, choke=1e-6):
    omega = 2 * math.pi * frequency
    return 1 / (1 / resistance + 1 / (1j * omega * 2 * choke))


# IDEAL PATHS
def test_ideal_sidebands():
    amplitudes = bins()
    assert level(amplitudes, 39) == pytest.approx(20 * math.log10(1 / 5), abs=0.1)
    assert level(amplitudes, 57) == pytest.approx(20 * math.log10(1 / 7), abs=0.1)
    for index in range(64):
        if index not in (9, 39, 57):
            assert level(amplitudes, index) < -60, index * 10
    fundamental = 2 / math.pi * math.sin(math.pi / 3)
    expected = 6 * abs(load(90e6)) / 2 * GAIN * DIFFERENTIAL * fundamental / 2
    assert abs(amplitudes[9]) == pytest.approx(expected, rel=0.005)


def test_gain_error_on_one_path_sets_the_image():
    gains = [GAIN * 1.1] + [GAIN] * 5
    amplitudes = bins({"gain": gains})
    assert level(amplitudes, 7) == pytest.approx(20 * math.log10(0.1 / 6.1), abs=0.2)


# ONE PATH
def one_path(parameters=None, codes=(8,) * 6, amplitude=None):
    extra = ["+amplitude=%g" % amplitude] if amplitude else []
    return bins(parameters, count=16, enables=0x01, codes=codes, extra=extra)


def test_edges_move_the_pulse_the_right_way():
    offset = 200e-12
    ideal = one_path()[9]
    late_rise = one_path({"rise": [offset, 0, 0, 0, 0, 0]})[9]
    late_fall = one_path({"fall": [offset, 0, 0, 0, 0, 0]})[9]
    shift = -2 * math.pi / LO_PERIOD * offset / 2
    assert np.angle(late_rise / ideal) == pytest.approx(shift, rel=0.05)
    assert np.angle(late_fall / ideal) == pytest.approx(shift, rel=0.05)
    narrower = math.sin(math.pi * (1 / 3 - offset / LO_PERIOD)) / math.sin(math.pi / 3)
    wider = math.sin(math.pi * (1 / 3 + offset / LO_PERIOD)) / math.sin(math.pi / 3)
    assert abs(late_rise / ideal) == pytest.approx(narrower, rel=0.001)
    assert abs(late_fall / ideal) == pytest.approx(wider, rel=0.001)


def test_dac_step_per_code():
    mid = one_path({"dac_step": 0.01})[9]
    raised = one_path({"dac_step": 0.01}, codes=(12, 8, 8, 8, 8, 8))[9]
    lowered = one_path({"dac_step": 0.01}, codes=(0, 8, 8, 8, 8, 8))[9]
    assert abs(raised / mid) == pytest.approx(1.04, rel=1e-4)
    assert abs(lowered / mid) == pytest.approx(0.92, rel=1e-4)


def test_third_order_compression():
    coefficient = 1.0
    amplitudes = one_path({"compression": [coefficient] * 6})
    x = coefficient * DIFFERENTIAL ** 2 / 4
    expected = x / (1 - 3 * x) * abs(load(110e6) / load(90e6))
    assert abs(amplitudes[11] / amplitudes[9]) == pytest.approx(expected, rel=0.01)


# GARBLED INPUT
@pytest.mark.parametrize("text", ["gian0 0.04\n", "gain0 abc\n", "gain9 0.04\n", "gain0\n", "# nothing\n",
                                  "lo_delay -1e-9\n"])
def test_garbled_parameter_file_fails(tmp_path, text):
    path = tmp_path / "bad.par"
    path.write_text(text)
    with pytest.raises(run.ModelError):
        run.simulate(stop=50e-9, extra=["+params=%s" % path])


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(run.ModelError):
        run.simulate(stop=50e-9, extra=["+params=%s" % (tmp_path / "none.par")])
