import numpy as np
import pytest

import trim


def test_equal_paths_stay_mid_scale():
    assert trim.choose_codes([1.0] * 6, 0.008) == [8] * 6


def test_known_codes():
    # 0.8 % a code: a path 1.6 % low needs two codes up, one 2.4 % high three down
    target = 1.0
    amplitudes = [target / 1.016, target / 0.976, target, target, target, target]
    scale = np.mean(np.abs(amplitudes))
    codes = trim.choose_codes(np.array(amplitudes) / scale * 0.37, 0.008)
    assert codes[0] == 10 and codes[1] == 5
    # the same paths in the other order
    codes = trim.choose_codes(np.array(amplitudes[::-1]) / scale * 0.37, 0.008)
    assert codes[5] == 10 and codes[4] == 5


def test_codes_clamp_at_the_ends():
    codes = trim.choose_codes([1.0, 1.5, 1.0, 1.0, 0.7, 1.0], 0.008)
    assert codes[1] == 0 and codes[4] == 15


def test_phase_does_not_change_codes():
    amplitudes = np.array([1.0, 1.02, 0.99, 1.0, 1.0, 0.99]) * np.exp(1j * np.arange(6))
    assert trim.choose_codes(amplitudes, 0.008) == trim.choose_codes(np.abs(amplitudes), 0.008)


def test_gain_per_code():
    assert trim.gain_per_code(1.0, 1.032) == pytest.approx(0.008)
    assert trim.gain_per_code(-1.0, 1.032j) == pytest.approx(0.008)


def test_bad_inputs_fail():
    with pytest.raises(ValueError):
        trim.choose_codes([1.0] * 5, 0.008)
    with pytest.raises(ValueError):
        trim.choose_codes([1.0, 0, 1, 1, 1, 1], 0.008)
    # a DAC that lowers the gain as the code rises is a wiring fault
    with pytest.raises(ValueError):
        trim.choose_codes([1.0] * 6, -0.008)
    with pytest.raises(ValueError):
        trim.choose_codes([1.0] * 6, float("nan"))


def test_enable_schedule():
    text = trim.enable_sources([(0, 120e-9), (120e-9, 240e-9), None, None, None, None])
    lines = text.splitlines()
    assert lines[0].startswith("Ven0 en0 0 pwl(0 {vdd} 1.2e-07 {vdd}")
    assert "1.2e-07 0 1.201e-07 {vdd}" in lines[1]
    assert lines[2] == "Ven2 en2 0 {vdd}"
