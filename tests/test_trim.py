import os
import re

import numpy as np
import pytest

import trim
from conftest import lo_line

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "extracted")

# a corner header as signoff writes it for a mismatch sample at ss
HEADER = """* run at ss, 1.62 V, -40 C, res high, cap high
.param MC_MM_SWITCH=1
.param MC_PR_SWITCH=0
.include /kit/continuous/parameters_fet_ss.spice
.option seed=2
.temp -40
.param vdd=1.62
.param vddio=3.3 vdd_ring=1.2
"""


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


def test_steps_below_and_above_mid_scale():
    # 2 % a code below mid-scale and 1 % above: a path 2 % low moves two codes up,
    # a path 2 % high one code down
    amplitudes = np.array([1 / 1.02, 1 / 0.98, 1.0, 1.0, 1.0, 1.0])
    amplitudes = amplitudes / np.mean(amplitudes)
    codes = trim.choose_codes(amplitudes, 0.02, gain_per_code_up=0.01)
    assert codes[0] == 10 and codes[1] == 7
    codes = trim.choose_codes(amplitudes[::-1], 0.02, gain_per_code_up=0.01)
    assert codes[5] == 10 and codes[4] == 7
    with pytest.raises(ValueError):
        trim.choose_codes(amplitudes, 0.02, gain_per_code_up=0.0)


def test_codes_clamp_at_the_ends():
    codes = trim.choose_codes([1.0, 1.5, 1.0, 1.0, 0.7, 1.0], 0.008)
    assert codes[1] == 0 and codes[4] == 15


def test_phase_does_not_change_codes():
    amplitudes = np.array([1.0, 1.02, 0.99, 1.0, 1.0, 0.99]) * np.exp(1j * np.arange(6))
    assert trim.choose_codes(amplitudes, 0.008) == trim.choose_codes(np.abs(amplitudes), 0.008)


def test_gain_per_code():
    assert trim.gain_per_code(1.0, 1.032, 4) == pytest.approx(0.008)
    assert trim.gain_per_code(-1.0, 1.032j, 4) == pytest.approx(0.008)
    # four codes down from mid-scale, as the trim measures it
    assert trim.gain_per_code(1.0, 0.968) == pytest.approx(0.008)
    # a DAC whose MSB carries no more than the next bit has no gain across the carry
    assert trim.gain_per_code(1.0, 1.0) == 0


def test_code_margin():
    assert trim.code_margin([8] * 6) == 7
    assert trim.code_margin([5, 8, 8, 8, 8, 11]) == 4
    assert trim.code_margin([11, 8, 8, 8, 8, 2]) == 2
    assert trim.code_margin([2, 8, 8, 8, 8, 14]) == 1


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
    assert lines[0].startswith("Ven0 en0_source 0 pwl(0 {vdd} 1.2e-07 {vdd}")
    assert "1.2e-07 0 1.201e-07 {vdd}" in lines[1]
    assert lines[2] == "Ven2 en2_source 0 {vdd}"


# HEADER AND DECK
def test_header_drops_only_temperature_and_supply():
    assert trim.header_without_conditions(HEADER) == HEADER.replace(".temp -40\n", "").replace(
        ".param vdd=1.62\n", "")
    # a supply among other parameters leaves the others on the line
    kept = trim.header_without_conditions(".param corner_x=2 vdd=1.62 vddio=3.3\n.temp 85\n")
    assert kept.split() == [".param", "corner_x=2", "vddio=3.3"]
    assert trim.header_without_conditions(".param vdd = {1.62}\n") == ""


def test_trim_deck_runs_at_27_c_and_1v8():
    text = trim.deck(trim.header_without_conditions(HEADER), "cells.spice", "", "", 27, 1.8, [8] * 6,
                     [None] * 6, "run")
    assert re.findall(r"^\.temp\s+(\S+)", text, re.M) == ["27"]
    assert re.findall(r"(?<![\w.])vdd\s*=\s*([^\s{}']+)", text) == ["1.8"]
    for line in (".param MC_MM_SWITCH=1", ".option seed=2", ".param vddio=3.3 vdd_ring=1.2",
                 ".include /kit/continuous/parameters_fet_ss.spice"):
        assert line in text.splitlines()
    # the corner's own conditions in the other order
    text = trim.deck(trim.header_without_conditions(HEADER.replace("-40", "85").replace("1.62", "1.98")),
                     "cells.spice", "", "", 85, 1.98, [8] * 6, [None] * 6, "run")
    assert re.findall(r"^\.temp\s+(\S+)", text, re.M) == ["85"]
    assert re.findall(r"(?<![\w.])vdd\s*=\s*([^\s{}']+)", text) == ["1.98"]


def test_control_pins_match_the_burst_bench():
    # PD and EN reach the macro through the fixture's source resistors on both benches
    text = trim.deck("", "cells.spice", "", "", 27, 1.8, [8] * 6, [(0, 120e-9)] + [None] * 5, "run")
    burst = open(os.path.join(ROOT, "benches", "burst.sp")).read()
    for pin in ["pd"] + ["en%d" % path for path in range(6)]:
        assert re.search(r"^V%s %s_source 0 " % (pin, pin), text, re.M | re.I)
        assert re.search(r"^V%s %s_source 0 " % (pin, pin), burst, re.M | re.I)
        assert not re.search(r"^V\w+ %s 0 " % pin, text, re.M | re.I)
        assert re.search(r"^R%s %s_source %s 100$" % (pin, pin, pin), text, re.M | re.I)


# KIT CELLS
def test_kit_cells_leave_out_extracted_ones(monkeypatch, tmp_path):
    kit = tmp_path / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "spice"
    kit.mkdir(parents=True)
    (kit / "sky130_fd_sc_hd.spice").write_text(open(os.path.join(CASES, "kit.spice")).read())
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    used = {"sky130_fd_sc_hd__nand2_1", "sky130_fd_sc_hd__inv_1"}
    # the bench netlist holds the extracted nand2, so only the kit's inverter is added
    text = trim.kit_cells(os.path.join(CASES, "extracted", "sky130_fd_sc_hd__nand2_1.spice"), used)
    assert re.findall(r"^\.subckt (\S+)", text, re.M) == ["sky130_fd_sc_hd__inv_1"]
    text = trim.kit_cells(os.path.join(CASES, "stage.spice"), used)
    assert sorted(re.findall(r"^\.subckt (\S+)", text, re.M)) == ["sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__nand2_1"]
    with pytest.raises(ValueError):
        trim.kit_cells(os.path.join(CASES, "stage.spice"), {"sky130_fd_sc_hd__nokit_1"})
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(RuntimeError):
        trim.kit_cells(os.path.join(CASES, "stage.spice"), used)


# TRIM-MODE SEQUENCER
SEQ = os.path.join(ROOT, "tests", "cases", "seq", "seq_three.spice")


def test_idle_sequencer_keeps_the_output_cells(tmp_path):
    text = trim.idle_sequencer(SEQ)
    lines = text.splitlines()
    assert lines[0] == ".subckt seq VDD VSS CLK PD SLEEP RAMP_EN"
    assert "X0 PD VSS VSS VDD VDD RAMP_EN sky130_fd_sc_hd__clkinv_1" in lines
    # the last flop's D came from a removed flop and sits at its reset value
    assert "XSLEEP CLK VSS PD VSS VSS VDD VDD SLEEP sky130_fd_sc_hd__dfrtp_1" in lines
    # two removed flops leave two clock pins
    assert "Cclock_pins CLK VSS 3.576f" in lines
    assert lines[-1] == ".ends seq"


def test_idle_sequencer_refuses_other_netlists(tmp_path):
    source = open(SEQ).read()
    cases = {
        "no_sleep.spice": source.replace("XSLEEP CLK delay_1 PD VSS VSS VDD VDD SLEEP", "XSLEEP CLK delay_1 PD VSS VSS VDD VDD q2"),
        "other_cell.spice": source.replace("delay_1 sky130_fd_sc_hd__dfrtp_1", "delay_1 sky130_fd_sc_hd__dfxtp_1"),
        "no_seq.spice": source.replace("seq", "sequencer"),
        "device.spice": source.replace("X0 PD", "M0 PD"),
    }
    for name, text in cases.items():
        path = tmp_path / name
        path.write_text(text)
        with pytest.raises(ValueError):
            trim.idle_sequencer(str(path))
    with pytest.raises(FileNotFoundError):
        trim.idle_sequencer(str(tmp_path / "missing.spice"))


def test_fixture_takes_the_idle_sequencer():
    text = trim.fixture(".subckt seq VDD VSS CLK PD SLEEP RAMP_EN\n.ends seq\n")
    assert "build/seq/seq.spice" not in text
    assert text.count(".subckt seq ") == 1
    assert "build/seq/seq.spice" in trim.fixture()


def test_code_step_on_one_path():
    text = trim.code_sources(trim.fixture(), 0, [(1e-6, 4), (2e-6, 12)])
    steps = {line.split()[0]: line for line in text.splitlines() if line.startswith("Vtrim")}
    # code 4 is bit 2 alone, code 12 bits 2 and 3
    for bit, (first, second) in enumerate([(0, 0), (0, 0), (1, 1), (0, 1)]):
        start = "{vdd*(floor(trim0/%d)-2*floor(trim0/%d))}" % (2 ** bit, 2 ** (bit + 1))
        assert steps["Vtrim0_%d" % bit] == (
            "Vtrim0_%d trim0_%d 0 pwl(0 %s 1e-06 %s 1.0001e-06 {%d*vdd} 2e-06 {%d*vdd} 2.0001e-06 {%d*vdd})"
            % (bit, bit, start, start, first, first, second))
    # the other paths keep their parameters
    assert steps["Vtrim1_2"] == "Vtrim1_2 trim1_2 0 {vdd*(floor(trim1/4)-2*floor(trim1/8))}"
    with pytest.raises(ValueError):
        trim.code_sources("", 0, [(1e-6, 4)])


def test_enable_schedule_with_two_windows():
    text = trim.enable_sources([[(0, 1e-7), (5e-7, 6e-7)], [(1e-7, 2e-7)], None, None, None, None])
    lines = text.splitlines()
    assert lines[0] == "Ven0 en0_source 0 pwl(0 {vdd} 1e-07 {vdd} 1.001e-07 0 5e-07 0 5.001e-07 {vdd} 6e-07 {vdd} 6.001e-07 0)"
    assert lines[1] == "Ven1 en1_source 0 pwl(0 0 1e-07 0 1.001e-07 {vdd} 2e-07 {vdd} 2.001e-07 0)"


def test_baseband_step_halves_every_path():
    text = trim.baseband_step(trim.fixture(), 1.34e-6, 0.5)
    sources = [line for line in text.splitlines() if line.startswith(("Vbb", "Bbb"))]
    assert len(sources) == 6 and all(line.startswith("Bbb") for line in sources)
    assert sources[0] == "Bbb0 bb0_source 0 V = {vcm} + {abb}*sin(2*pi*10e6*time + 90*pi/180)*(time < 1.34e-06 ? 1 : 0.5)"
    assert sources[5].startswith("Bbb5 bb5_source 0 V = {vcm} + {abb}*sin(2*pi*10e6*time + 390*pi/180)")
    # the 100 ohm source resistors stay
    assert "Rbb3 bb3_source bb3 100" in text
    with pytest.raises(ValueError):
        trim.baseband_step(trim.fixture().replace("Vbb4 bb4_source", "Vbb4 bb4_src"), 1e-6, 0.5)


def burst_vectors(rise=(0,) * 6, fall=(0,) * 6, product=0.005):
    time = np.linspace(0, 300e-9, 150001)
    differential = 0.5 * np.cos(2 * np.pi * 90e6 * time) + product * np.cos(2 * np.pi * 50e6 * time)
    vectors = {"time": time, "v(outp)": 1.8 + differential / 2, "v(outn)": 1.8 - differential / 2}
    for path in range(6):
        vectors["v(xdut.lo%d)" % path] = lo_line(time, path, rise[path], fall[path])
    return vectors


def test_burst_figures_known_answer():
    worst, index, skew, duty = trim.burst_figures(burst_vectors(rise=(0, 0, 12e-12, 0, 0, 0)), 150e-9)
    assert index == 5
    assert worst == pytest.approx(-40.0, abs=0.05)
    assert skew == pytest.approx(12e-12, abs=1e-12)
    assert duty == pytest.approx(-12e-12, abs=1e-12)


@pytest.mark.parametrize("first, second", [(3e-12, 9e-12), (9e-12, 3e-12)])
def test_burst_figures_take_the_worst_line(first, second):
    _, _, skew, _ = trim.burst_figures(burst_vectors(fall=(0, first, 0, 0, second, 0)), 150e-9)
    assert skew == pytest.approx(9e-12, abs=1e-12)


def test_burst_figures_need_every_lo_line():
    vectors = burst_vectors()
    del vectors["v(xdut.lo3)"]
    with pytest.raises(KeyError):
        trim.burst_figures(vectors, 150e-9)


SCHEMATIC_LOGEN = """.subckt logen VDD VSS CLK SLEEP LO0 LO1 LO2 LO3 LO4 LO5 SCLK VDDO
xff1 VDD VSS gclk d1s q1 flop
xdrv0 VDDO VSS gclk gclkb q6 sleepb LO0 lodrv
.ends
"""


def extracted_logen(drop=None):
    nets = ["xff%d_a" % stage for stage in range(1, 7)] + ["xdrv%d_x" % driver for driver in range(6)]
    lines = ["X%d %s q1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15" % (index, net)
             for index, net in enumerate(nets) if net != drop]
    return ".subckt logen VDD VSS CLK SLEEP LO0 LO1 LO2 LO3 LO4 LO5 SCLK VDDO\n" + "\n".join(lines) + "\n.ends\n"


def legal_values(text):
    return dict(re.findall(r"v\((\S+?)\)=(\S+)", text))


def test_legal_lo_on_the_schematic():
    values = legal_values(trim.legal_lo(SCHEMATIC_LOGEN))
    assert values["xdut.xlogen.q1"] == "{vdd}" and values["xdut.xlogen.q3"] == "0"
    assert values["xdut.xlogen.xff2.a"] == "{vdd}" and values["xdut.xlogen.xff1.a"] == "0"
    assert values["xdut.xlogen.xdrv2.x"] == "{vdd}" and values["xdut.xlogen.xdrv1.x"] == "0"
    assert len(values) == 18


def test_legal_lo_on_the_extraction():
    values = legal_values(trim.legal_lo(extracted_logen()))
    assert values["xdut.xlogen.xff2_a"] == "{vdd}" and values["xdut.xlogen.xff1_a"] == "0"
    assert values["xdut.xlogen.xdrv5_x"] == "{vdd}" and values["xdut.xlogen.xdrv0_x"] == "0"
    assert not any("." in name.split("xlogen.")[1] for name in values)


def test_legal_lo_fails_without_its_nets():
    with pytest.raises(ValueError):
        trim.legal_lo(extracted_logen(drop="xdrv3_x"))
    with pytest.raises(ValueError):
        trim.legal_lo(".subckt core A B\n.ends\n")
