import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "model"))

import params  # noqa: E402
import predict  # noqa: E402
import run  # noqa: E402
from conftest import lo_line  # noqa: E402

LO_DELAY = 150e-12   # the delay that conftest.lo_line puts between a clock edge and the LO edge
TRUE = dict(params.LOAD)
TRUE.update({
    "gain": [0.0416, 0.0420, 0.0412, 0.0418, 0.0414, 0.0419],
    "compression": [1.0, 0.8, 1.2, 1.0, 0.9, 1.1],
    "rise": [0.0, 20e-12, -10e-12, 5e-12, 0.0, -15e-12],
    "fall": [-8e-12, 6e-12, 0.0, -12e-12, 10e-12, 3e-12],
    "delay": [0.0, 4e-12, -6e-12, 0.0, 8e-12, -3e-12],
    "dac_step": 0.01,
    "lo_delay": LO_DELAY,
})


def trim_vectors(parameters, gain_code=12):
    slot, first = 160e-9, 60e-9
    schedule = [(0.0, 0x01, [8] * 6)]
    schedule += [(first + path * slot, 1 << path, [8] * 6) for path in range(1, 6)]
    schedule.append((first + 6 * slot, 0x01, [gain_code] + [8] * 5))
    time, out = run.simulate_schedule(schedule, parameters, stop=first + 7 * slot + 1e-9)
    vectors = {"time": time, "v(outp)": out / 2, "v(outn)": -out / 2}
    for phase in range(6):
        vectors["v(xdut.lo%d)" % phase] = lo_line(time, phase, parameters["rise"][phase], parameters["fall"][phase])
    return vectors


@pytest.fixture(scope="module")
def synthetic():
    return trim_vectors(TRUE)


# ROUND TRIP
def test_extract_recovers_the_parameters(synthetic):
    found = params.extract(synthetic, params.trim_schedule(12))
    assert found["dac_step"] == pytest.approx(TRUE["dac_step"], rel=0.01)
    for path in range(6):
        assert found["rise"][path] == pytest.approx(TRUE["rise"][path], abs=0.2e-12)
        assert found["fall"][path] == pytest.approx(TRUE["fall"][path], abs=0.2e-12)
        assert found["delay"][path] == pytest.approx(TRUE["delay"][path], abs=0.8e-12)
        assert found["gain"][path] == pytest.approx(TRUE["gain"][path], rel=0.002)
        assert found["compression"][path] == pytest.approx(TRUE["compression"][path], rel=0.05)


def test_swapped_edges_are_told_apart():
    time = np.arange(0, 200e-9, 10e-12)
    lines = [lo_line(time, phase, 30e-12 if phase == 2 else 0.0, 0.0) for phase in range(6)]
    rises, falls = params.lo_offsets(time, lines, 50e-9, 150e-9)
    assert rises[2] == pytest.approx(30e-12, abs=0.1e-12)
    assert falls[2] == pytest.approx(0.0, abs=0.1e-12)
    lines[2] = lo_line(time, 2, 0.0, 30e-12)
    rises, falls = params.lo_offsets(time, lines, 50e-9, 150e-9)
    assert rises[2] == pytest.approx(0.0, abs=0.1e-12)
    assert falls[2] == pytest.approx(30e-12, abs=0.1e-12)


@pytest.mark.parametrize("late", [2, 5])
def test_lo_budget_known_answer_either_line(late):
    rises = [0.0] * 6
    falls = [0.0] * 6
    rises[late] = 7e-12          # rises late: skew 7 ps, high 7 ps short
    falls[7 - late] = 3e-12      # falls late: skew 3 ps, high 3 ps long
    skew, duty = params.lo_budget(rises, falls)
    assert skew == pytest.approx(7e-12)
    assert duty == pytest.approx(-7e-12)


def test_lo_budget_against_lo0():
    # LO0 itself falls 5 ps early: every other falling edge is 5 ps late against it
    skew, duty = params.lo_budget([0.0] * 6, [-5e-12] + [0.0] * 5)
    assert skew == pytest.approx(5e-12)
    assert duty == pytest.approx(-5e-12)


def test_lo_budget_needs_six_lines():
    with pytest.raises(ValueError):
        params.lo_budget([0.0] * 5, [0.0] * 5)


def test_crossings_in_time_order():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    value = np.array([0.0, 2.0, 0.0, 2.0, 0.0])
    rising, falling = params.crossings(time, value, 1.0, 0.0, 5.0)
    assert list(rising) == [0.5, 2.5]
    assert list(falling) == [1.5, 3.5]


# DRAIN NONLINEARITY
def test_output_cubic_known_answer():
    time = np.arange(0, 200e-9, 5e-12)
    omega = 2 * math.pi * 90e6
    linear = 0.8 * np.cos(omega * time) + 0.1 * np.cos(2 * math.pi * 390e6 * time + 1.0)
    k = -2.5e-11
    out = linear + k * np.gradient(linear ** 3, time)
    vectors = {"time": time, "v(outp)": out / 2, "v(outn)": -out / 2}
    assert params.output_cubic(vectors, 50e-9) == pytest.approx(k, rel=0.02)


def test_full_swing_scales_to_the_run(synthetic):
    found = params.extract(synthetic, params.trim_schedule(12))
    time, out = run.simulate(TRUE, stop=305e-9, start=195e-9)
    burst = {"time": time, "v(outp)": out, "v(outn)": -out}   # twice the model's output
    scaled = params.full_swing(found, burst, 200e-9)
    for path in range(6):
        assert scaled["gain"][path] == pytest.approx(2 * TRUE["gain"][path], rel=0.005)
    assert scaled["output_cubic"] == pytest.approx(0.0, abs=1e-13)


# PREDICTION
def test_prediction_picks_the_larger_product_either_way():
    base = dict(params.LOAD)
    base["gain"] = [0.0416 * 1.1] + [0.0416] * 5
    image, index = predict.predict(base, [8] * 6)
    assert index == 7
    assert image == pytest.approx(20 * math.log10(0.1 / 6.1), abs=0.3)
    base["output_cubic"] = -2.5e-10
    third, index = predict.predict(base, [8] * 6)
    assert index == 27
    assert third > image + 3
    base["gain"] = [0.0416] * 6
    base["output_cubic"] = -2.5e-12
    alone, index = predict.predict(base, [8] * 6)
    assert index == 27
    assert alone == pytest.approx(third - 40, abs=0.5)


def test_trim_codes_reach_the_prediction():
    base = dict(params.LOAD)
    base["gain"] = [0.0416 * 1.04] + [0.0416] * 5
    base["dac_step"] = 0.01
    untrimmed, _ = predict.predict(base, [8] * 6)
    trimmed, _ = predict.predict(base, [4] + [8] * 5)
    assert trimmed < untrimmed - 20


# GARBLED INPUT
def test_missing_vector_fails(synthetic):
    vectors = dict(synthetic)
    del vectors["v(xdut.lo3)"]
    with pytest.raises(ValueError):
        params.extract(vectors, params.trim_schedule(12))


@pytest.mark.parametrize("windows", [
    params.trim_schedule(12)[1:],
    params.trim_schedule(12)[:6],
    params.trim_schedule(12) + [params.Window(100e-9, 2, 8)],
    params.trim_schedule(12)[:6] + [params.Window(1080e-9, 2, 12)],
    params.trim_schedule(4),
])
def test_bad_schedule_fails(synthetic, windows):
    with pytest.raises(ValueError):
        params.extract(synthetic, windows)


def test_flat_lo_fails(synthetic):
    vectors = dict(synthetic)
    vectors["v(xdut.lo0)"] = np.zeros_like(vectors["time"])
    with pytest.raises(ValueError):
        params.extract(vectors, params.trim_schedule(12))


def test_gain_window_from_a_separate_run(synthetic):
    windows = params.trim_schedule(12)
    separate = {name: values for name, values in synthetic.items()}
    moved = params.Window(windows[-1].start, 0, 12)
    together = params.extract(synthetic, windows)
    apart = params.extract(synthetic, windows[:6] + [moved], gain_vectors=separate)
    assert apart["dac_step"] == pytest.approx(together["dac_step"], rel=1e-9)
    blank = dict(synthetic)
    blank["v(outp)"] = blank["v(outn)"] = synthetic["v(outp)"] * 0
    with pytest.raises(ValueError):
        params.extract(synthetic, windows, gain_vectors=blank)


@pytest.mark.parametrize("initial", [5e-3, -5e-3])
def test_settled_bins_remove_the_choke_decay(initial):
    time = np.arange(0, 300e-9, 10e-12)
    conductance = 1 / 100 + 1 / 2000
    tau = 2 * 1e-6 * conductance
    wave = 0.1 * np.cos(2 * math.pi * 90e6 * time + 0.3)
    decayed = wave + initial * np.exp(-(time - 100e-9) / tau)
    plain = params.settled_bins(time, wave, 150e-9, params.LOAD)
    settled = params.settled_bins(time, decayed, 150e-9, params.LOAD)
    assert abs(settled[9] - plain[9]) < 1e-6
    assert abs(settled[1] - plain[1]) < 1e-6
    assert abs(settled[9]) == pytest.approx(0.1, rel=1e-4)


def test_schedule_gain_slot():
    # the trim bench puts path 0 at code 12 in the eighth slot
    windows = params.trim_schedule(12, gain_slot=7)
    assert windows[-1] == params.Window(60e-9 + 7 * 160e-9 + 60e-9, 0, 12)
    assert windows[:6] == params.trim_schedule(12)[:6]
