import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))

import crossings  # noqa: E402


def test_figures_single_and_prefixed():
    log = "\n".join([
        "Doing analysis at TEMP = 27.000000",
        "iref_ua = 8.19",
        "full_ua  =  2.05e+02",
        "rate_down = -2.09e+03 at= 4.6e-07",
        "lo3 rise_ps = 191 fall_ps = 123.5 duty_error_ps = -5.6",
    ])
    found = crossings.figures(log)
    assert found == {"iref_ua": 8.19, "full_ua": 205.0, "rate_down": -2090.0,
                     "lo3.rise_ps": 191.0, "lo3.fall_ps": 123.5, "lo3.duty_error_ps": -5.6}


def test_header_takes_each_crossing_apart():
    slow = crossings.header(*crossings.CROSSINGS["slow_devices_fast_passives"])
    fast = crossings.header(*crossings.CROSSINGS["fast_devices_slow_passives"])
    assert "parameters_fet_ss.spice" in slow and "parameters_res_low.spice" in slow and "res_low__cap_low.spice" in slow
    assert "parameters_fet_ff.spice" in fast and "parameters_res_high.spice" in fast and "res_high__cap_high.spice" in fast
    assert ".param vdd=1.62" in slow and ".temp -40" in slow
    assert ".param vdd=1.98" in fast and ".temp 85" in fast
    hot = crossings.header(*crossings.CROSSINGS["fast_hot_low_supply"])
    assert ".param vdd=1.62" in hot and ".temp 85" in hot and "parameters_fet_ff.spice" in hot


def test_adapt_replaces_corner_lines_only(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "ROOT", str(tmp_path))
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "deck.sp").write_text(
        "* title\n.lib /kit/sky130.lib.spice tt\n.param vdd=1.8 vcm=1.25\n.temp 27\n.include build/x.spice\nV1 a 0 {vdd}\n")
    text = crossings.adapt("benches/deck.sp", [], "slow_cold")
    lines = text.splitlines()
    assert lines[0] == "* title"
    assert ".lib /kit/sky130.lib.spice tt" not in text and ".temp 27" not in text
    assert ".param vcm=1.25" in text and "vdd=1.8" not in text
    assert ".include %s" % os.path.join(str(tmp_path), "build", "x.spice") in text
    assert ".param vdd=1.62" in text and ".temp -40" in text


def test_missing_deck_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "ROOT", str(tmp_path))
    with pytest.raises(FileNotFoundError):
        crossings.adapt("benches/none.sp", [], "slow_cold")


def test_run_without_figures_fails(monkeypatch):
    class Result:
        returncode = 0
        stdout = "Circuit: nothing printed\n"
        stderr = ""
    monkeypatch.setattr(crossings.subprocess, "run", lambda *args, **kwargs: Result())
    monkeypatch.setattr(crossings, "adapt", lambda *args: "* empty\n")
    with pytest.raises(RuntimeError):
        crossings.run("startup", "slow_cold")
