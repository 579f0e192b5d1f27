import math

import numpy as np
import pytest

import wakeup

FREQUENCY = 90e6


def burst(time, rise_start, rise_stop, fall=None):
    gain = np.clip((time - rise_start) / (rise_stop - rise_start), 0, 1)
    if fall is not None:
        gain = np.where(time > fall, np.clip(1 - (time - fall) / 20e-9, 0, 1), gain)
    return 0.5 * gain * np.cos(2 * math.pi * FREQUENCY * time)


WINDOW = 100e-9 / 3


def expected_settling(rise_start, rise_stop, release):
    # a centred average of a clipped ramp meets 1 - (h - u)**2 / (4 h R) = -1 dB at u past the knee
    half = WINDOW / 2
    length = rise_stop - rise_start
    shortfall = 1 - 10 ** (-1 / 20)
    u = half - math.sqrt(shortfall * 4 * half * length)
    return rise_stop + u - release


def test_linear_ramp():
    time = np.linspace(0, 400e-9, 200001)
    value = burst(time, 50e-9, 100e-9)
    centres, amplitude = wakeup.envelope(time, value, FREQUENCY, WINDOW, 0, 400e-9)
    settled = wakeup.settling_time(centres, amplitude, 0.5, 20e-9)
    assert settled == pytest.approx(expected_settling(50e-9, 100e-9, 20e-9), abs=1.5e-9)
    assert 75e-9 < settled < 80e-9


def test_later_ramp_gives_later_time():
    time = np.linspace(0, 400e-9, 200001)
    early = wakeup.envelope(time, burst(time, 30e-9, 60e-9), FREQUENCY, WINDOW, 0, 400e-9)
    late = wakeup.envelope(time, burst(time, 120e-9, 150e-9), FREQUENCY, WINDOW, 0, 400e-9)
    assert wakeup.settling_time(*early, 0.5, 20e-9) < wakeup.settling_time(*late, 0.5, 20e-9) - 80e-9


def test_never_settles_fails():
    time = np.linspace(0, 400e-9, 200001)
    centres, amplitude = wakeup.envelope(time, burst(time, 50e-9, 100e-9, fall=300e-9),
                                         FREQUENCY, WINDOW, 0, 400e-9)
    with pytest.raises(ValueError):
        wakeup.settling_time(centres, amplitude, 0.5, 20e-9)
    # a final value off by a factor of two never agrees either
    centres, amplitude = wakeup.envelope(time, burst(time, 50e-9, 100e-9), FREQUENCY, WINDOW, 0, 400e-9)
    with pytest.raises(ValueError):
        wakeup.settling_time(centres, amplitude, 1.0, 20e-9)


def test_span_outside_run_fails():
    time = np.linspace(0, 100e-9, 1001)
    with pytest.raises(ValueError):
        wakeup.envelope(time, np.zeros_like(time), FREQUENCY, WINDOW, 0, 200e-9)


def test_on_at_release_fails():
    # the output already at full amplitude when PD is released gives no wake-up to time
    time = np.linspace(0, 400e-9, 200001)
    centres, amplitude = wakeup.envelope(time, burst(time, 0, 1e-9), FREQUENCY, WINDOW, 0, 400e-9)
    with pytest.raises(ValueError):
        wakeup.settling_time(centres, amplitude, 0.5, 100e-9)
    # 0.5 dB low at release is still on
    centres, amplitude = wakeup.envelope(time, 0.944 * burst(time, 0, 1e-9), FREQUENCY, WINDOW, 0, 400e-9)
    with pytest.raises(ValueError):
        wakeup.settling_time(centres, amplitude, 0.5, 100e-9)
    # 3 dB high at release is not off either
    value = np.where(time < 150e-9, 1.41, 1.0) * burst(time, 0, 1e-9)
    centres, amplitude = wakeup.envelope(time, value, FREQUENCY, WINDOW, 0, 400e-9)
    with pytest.raises(ValueError):
        wakeup.settling_time(centres, amplitude, 0.5, 100e-9)


def test_half_on_at_release_is_timed():
    # 6 dB low at release counts as off, and the time runs to the end of the ramp
    time = np.linspace(0, 400e-9, 200001)
    value = np.maximum(0.5, np.clip((time - 50e-9) / 50e-9, 0, 1)) * burst(time, 0, 1e-9)
    centres, amplitude = wakeup.envelope(time, value, FREQUENCY, WINDOW, 0, 400e-9)
    assert 55e-9 < wakeup.settling_time(centres, amplitude, 0.5, 20e-9) < 80e-9


def test_overshoot_counts_until_it_settles():
    # a ramp that reaches full amplitude at 100 ns and overshoots by 3 dB until 200 ns
    time = np.linspace(0, 400e-9, 200001)
    value = burst(time, 50e-9, 100e-9) * np.where((time > 100e-9) & (time < 200e-9), 1.41, 1.0)
    centres, amplitude = wakeup.envelope(time, value, FREQUENCY, WINDOW, 0, 400e-9)
    settled = wakeup.settling_time(centres, amplitude, 0.5, 20e-9)
    # the centred window falls to +1 dB once 70 % of it lies past the step at 200 ns,
    # 6.7 ns after the step
    assert settled == pytest.approx(206.7e-9 - 20e-9, abs=2e-9)
    # without the overshoot the same ramp settles near 77 ns
    centres, amplitude = wakeup.envelope(time, burst(time, 50e-9, 100e-9), FREQUENCY, WINDOW, 0, 400e-9)
    assert wakeup.settling_time(centres, amplitude, 0.5, 20e-9) < 80e-9


def test_release_outside_envelope_fails():
    time = np.linspace(0, 400e-9, 200001)
    centres, amplitude = wakeup.envelope(time, burst(time, 50e-9, 100e-9), FREQUENCY, WINDOW, 50e-9, 400e-9)
    with pytest.raises(ValueError):
        wakeup.settling_time(centres, amplitude, 0.5, 20e-9)
    with pytest.raises(ValueError):
        wakeup.settling_time(centres, amplitude, float("nan"), 100e-9)
