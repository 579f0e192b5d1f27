import math

import numpy as np
import pytest

import burst_post
from conftest import lo_line, write_raw

DECK = """* burst test deck
.param t_release=20n t_window=250n t_pd=350n
XM1 outp bb vss vss sky130_fd_pr__nfet_g5v0d10v5 W=10 L=0.5
XM2 bb bb vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15
.end
"""


def flat(time, level):
    return np.full_like(time, level)


def asleep(time):
    # high until PD release at 20 ns, high again 110 ns after PD rose at 350 ns
    return np.where((time < 20e-9) | (time > 460e-9), 1.8, 0.0)


def make_run(tmp_path, wanted=0.5, product=0.005, ramp_stop=120e-9, time=None, supply=None, current=None,
             sleep=asleep, start_gain=0.0, kick_p=None, kick_n=None, lo_rise=(0,) * 6, lo_fall=(0,) * 6,
             lo_lines=6, tones=()):
    tmp_path.mkdir(parents=True, exist_ok=True)
    (tmp_path / "run.sp").write_text(DECK)
    time = np.linspace(0, 500e-9, 250001) if time is None else time
    gain = np.clip((time - 60e-9) / (ramp_stop - 60e-9), start_gain, 1)
    gain = np.where(time > 350e-9, np.clip(1 - (time - 350e-9) / 100e-9, 0, 1), gain)
    differential = gain * (wanted * np.cos(2 * math.pi * 90e6 * time)
                           + product * np.cos(2 * math.pi * 30e6 * time)
                           + sum(level * np.cos(2 * math.pi * mhz * 1e6 * time) for mhz, level in tones))
    common = 1.8 + 0.0 * time
    outp = common + differential / 2 + (0 if kick_p is None else kick_p(time))
    outn = common - differential / 2 + (0 if kick_n is None else kick_n(time))
    choke = 13e-3 * gain
    write_raw(tmp_path / "burst.raw", {
        "time": time,
        "v(outp)": outp,
        "v(outn)": outn,
        "v(vdd)": flat(time, 1.8) if supply is None else supply(time),
        "i(vsupply)": flat(time, -25e-3) if current is None else current(time),
        "v(xdut.sleep)": sleep(time),
        "i(vchokep)": choke,
        "i(vchoken)": choke,
        "v(bb)": np.full_like(time, 0.7),
        "v(vss)": np.zeros_like(time),
        **{"v(xdut.lo%d)" % phase: lo_line(time, phase, lo_rise[phase], lo_fall[phase]) for phase in range(lo_lines)},
    })
    return tmp_path


def test_known_burst(tmp_path):
    figures, notes = burst_post.measure(str(make_run(tmp_path)))
    assert figures["wanted_dbm"] == pytest.approx(10 * math.log10(0.25 / 200 / 1e-3), abs=0.01)
    assert figures["worst_dbc"] == pytest.approx(-40.0, abs=0.05)
    assert figures["worst_product_mhz"] == pytest.approx(30)
    assert figures["power_mw"] == pytest.approx(45.0, rel=1e-3)
    # 1 dB below full 4.2 ns before the knee at 120 ns once the 33 ns window is centred, counted from 20 ns
    assert figures["wakeup_ns"] == pytest.approx(95.8, abs=1)
    # 13 mA in 60 ns through 1 uH
    assert figures["wake_didt_v"] == pytest.approx(0.217, rel=0.05)
    assert figures["pd_didt_v"] == pytest.approx(0.13, rel=0.05)
    assert figures["stress_5v0_v"] == pytest.approx(1.8 + 0.25 + 0.0025, abs=0.01)
    assert figures["stress_1v8_v"] == pytest.approx(0.7, abs=1e-6)
    assert any("xm1" in note for note in notes)


def test_sidebands_outside_the_window(tmp_path):
    # -14 dBc at 390 MHz and -20 dBc at 570 MHz, neither judged as the worst product
    figures, _ = burst_post.measure(str(make_run(tmp_path, tones=((390, 0.5 * 10 ** (-14 / 20)),
                                                                  (570, 0.05)))))
    assert figures["sideband5_dbc"] == pytest.approx(-14.0, abs=0.05)
    assert figures["sideband7_dbc"] == pytest.approx(-20.0, abs=0.05)
    assert figures["worst_dbc"] == pytest.approx(-40.0, abs=0.05)


def test_sidebands_not_swapped(tmp_path):
    figures, _ = burst_post.measure(str(make_run(tmp_path, tones=((390, 0.05), (570, 0.25)))))
    assert figures["sideband5_dbc"] == pytest.approx(-20.0, abs=0.05)
    assert figures["sideband7_dbc"] == pytest.approx(-6.0, abs=0.05)


def test_slower_wake_reads_longer(tmp_path):
    fast, _ = burst_post.measure(str(make_run(tmp_path / "a", ramp_stop=100e-9)))
    slow, _ = burst_post.measure(str(make_run(tmp_path / "b", ramp_stop=200e-9)))
    assert slow["wakeup_ns"] > fast["wakeup_ns"] + 80


def test_missing_raw_fails(tmp_path):
    (tmp_path / "run.sp").write_text(DECK)
    with pytest.raises(FileNotFoundError):
        burst_post.measure(str(tmp_path))


def test_missing_param_fails(tmp_path):
    make_run(tmp_path)
    (tmp_path / "run.sp").write_text(DECK.replace("t_window=250n ", ""))
    with pytest.raises(KeyError):
        burst_post.measure(str(tmp_path))


# POWER
def test_power_from_varying_current(tmp_path):
    # supply and current swing together at 10 MHz: 1.8 V x 25 mA + 0.1 V x 10 mA / 2 = 45.5 mW,
    # on a time grid ten times denser where the current is high
    coarse = np.arange(0, 500e-9, 20e-12)
    fine = np.arange(0, 500e-9, 2e-12)
    fine = fine[np.cos(2 * math.pi * 10e6 * fine) > 0.5]
    time = np.union1d(coarse, fine)

    def wave(t):
        return np.cos(2 * math.pi * 10e6 * t)

    run = make_run(tmp_path, time=time, supply=lambda t: 1.8 + 0.1 * wave(t),
                   current=lambda t: -(25e-3 + 10e-3 * wave(t)))
    figures, _ = burst_post.measure(str(run))
    assert figures["power_mw"] == pytest.approx(45.5, rel=2e-3)


def test_power_sign(tmp_path):
    # a supply that takes current in, as ngspice reports it, is positive power
    figures, _ = burst_post.measure(str(make_run(tmp_path, current=lambda t: flat(t, -10e-3))))
    assert figures["power_mw"] == pytest.approx(18.0, rel=1e-3)


# ASLEEP AT BOTH ENDS
def test_awake_at_release_fails(tmp_path):
    run = make_run(tmp_path, sleep=lambda t: np.where(t > 460e-9, 1.8, 0.0))
    with pytest.raises(ValueError, match="release"):
        burst_post.measure(str(run))


def test_no_sleep_at_the_end_fails(tmp_path):
    run = make_run(tmp_path, sleep=lambda t: np.where(t < 20e-9, 1.8, 0.0))
    with pytest.raises(ValueError, match="end"):
        burst_post.measure(str(run))


def test_sleep_during_the_burst_fails(tmp_path):
    run = make_run(tmp_path, sleep=lambda t: np.where((t < 20e-9) | (t > 200e-9), 1.8, 0.0))
    with pytest.raises(ValueError, match="during"):
        burst_post.measure(str(run))


def test_sleep_clears_through_the_pd_filter(tmp_path):
    # SLEEP falls 20 ns after release, inside the filter allowance; 40 ns is too late
    release = 20e-9
    passing = make_run(tmp_path / "a", sleep=lambda t: np.where((t < release + 20e-9) | (t > 460e-9), 1.8, 0.0))
    burst_post.measure(str(passing))
    late = make_run(tmp_path / "b", sleep=lambda t: np.where((t < release + 40e-9) | (t > 460e-9), 1.8, 0.0))
    with pytest.raises(ValueError, match="during"):
        burst_post.measure(str(late))


def test_output_on_at_release_fails(tmp_path):
    # full output before PD release: no wake-up to time, so the run must not pass as 0 ns
    with pytest.raises(ValueError, match="release"):
        burst_post.measure(str(make_run(tmp_path, start_gain=1.0)))


# DRAIN EXCURSION
def pulse(start, height):
    return lambda t: np.where((t > start) & (t < start + 2e-9), height, 0.0)


def test_excursion_beyond_the_envelope(tmp_path):
    # the burst envelope reaches 1.8 +- 0.2525 V (both tones peak at 300 ns); a 0.4 V kick on
    # OUTP after the ramp-down has ended pokes 0.1475 V out
    figures, _ = burst_post.measure(str(make_run(tmp_path / "a", kick_p=pulse(455e-9, 0.4))))
    assert figures["pd_excursion_v"] == pytest.approx(0.1475, abs=0.002)
    assert figures["wake_excursion_v"] == pytest.approx(0.0, abs=1e-6)
    # a dip on OUTN before the ramp-up, the other node and the other sign
    figures, _ = burst_post.measure(str(make_run(tmp_path / "b", kick_n=pulse(40e-9, -0.55))))
    assert figures["wake_excursion_v"] == pytest.approx(0.2975, abs=0.002)
    assert figures["pd_excursion_v"] == pytest.approx(0.0, abs=1e-6)


# LO EDGES
def test_lo_skew_and_duty_known_answer(tmp_path):
    # LO2 9 ps early on both edges (skew, no duty error), LO4 falling 4 ps late (duty error)
    run = make_run(tmp_path, lo_rise=(0, 0, -9e-12, 0, 0, 0), lo_fall=(0, 0, -9e-12, 0, 4e-12, 0))
    figures, notes = burst_post.measure(str(run))
    assert figures["lo_skew_ps"] == pytest.approx(9.0, abs=0.2)
    assert figures["lo_duty_ps"] == pytest.approx(4.0, abs=0.2)
    assert any("+4.0" in note and "-9.0" in note for note in notes)


def test_ideal_lo_reads_zero(tmp_path):
    figures, _ = burst_post.measure(str(make_run(tmp_path)))
    assert figures["lo_skew_ps"] == pytest.approx(0.0, abs=0.2)
    assert figures["lo_duty_ps"] == pytest.approx(0.0, abs=0.2)


@pytest.mark.parametrize("first, second", [(1, 4), (4, 1)])
def test_lo_worst_line_either_order(tmp_path, first, second):
    # a short high time of 12 ps on one line and a long one of 5 ps on another
    fall = [0.0] * 6
    fall[first], fall[second] = -12e-12, 5e-12
    figures, notes = burst_post.measure(str(make_run(tmp_path, lo_fall=fall)))
    assert figures["lo_duty_ps"] == pytest.approx(12.0, abs=0.2)
    assert figures["lo_skew_ps"] == pytest.approx(12.0, abs=0.2)
    assert any("-12.0" in note for note in notes)


def test_missing_lo_line_fails(tmp_path):
    with pytest.raises(KeyError, match="lo5"):
        burst_post.measure(str(make_run(tmp_path, lo_lines=5)))
