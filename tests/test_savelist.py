import pytest

import savelist

LIBRARY = """.subckt inv A Y VDD VSS
XM1 Y A VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=2 ad='int((nf+1)/2) * W/nf * 0.29'
XM2 Y A VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1
.ends
"""

FIXTURE = """* fixture
Vsupply vdd 0 1.8
.include $ROOT/top.spice
xdut in out vdd 0 wethex
"""

TOP = """.subckt wethex A Y VDD VSS
x1 A mid VDD VSS inv
x2 mid Y VDD VSS inv
.ends
"""


def test_terminals(tmp_path, monkeypatch):
    (tmp_path / "cells.spice").write_text(LIBRARY)
    (tmp_path / "fixture.spice").write_text(FIXTURE)
    (tmp_path / "top.spice").write_text(TOP)
    monkeypatch.setattr(savelist, "ROOT", str(tmp_path))
    nodes = savelist.terminal_nodes(str(tmp_path / "fixture.spice"), [str(tmp_path / "cells.spice")])
    assert nodes == ["in", "out", "vdd", "xdut.mid"]


def test_unknown_cell_fails(tmp_path, monkeypatch):
    (tmp_path / "fixture.spice").write_text(FIXTURE)
    (tmp_path / "top.spice").write_text(TOP)
    monkeypatch.setattr(savelist, "ROOT", str(tmp_path))
    with pytest.raises(ValueError):
        savelist.terminal_nodes(str(tmp_path / "fixture.spice"), [])


def test_missing_library_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        savelist.terminal_nodes(str(tmp_path / "fixture.spice"), [str(tmp_path / "none.spice")])


FLOP = """.subckt sky130_fd_sc_hd__dfrtp_1 CLK D RESET_B VGND VNB VPB VPWR Q
X0 a_1283_21 a_1108_47 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
X1 Q a_1283_21 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
"""

SEQUENCER = """.subckt seq VDD VSS CLK PD SLEEP RAMP_EN
X0 PD VSS VSS VDD VDD RAMP_EN sky130_fd_sc_hd__clkinv_1
Xdelay_0 CLK VDD PD VSS VSS VDD VDD delay_0 sky130_fd_sc_hd__dfrtp_1
XSLEEP CLK delay_0 PD VSS VSS VDD VDD SLEEP sky130_fd_sc_hd__dfrtp_1
.ends seq
"""


def test_asleep_sets_every_flop(tmp_path):
    (tmp_path / "flop.spice").write_text(FLOP)
    (tmp_path / "seq.spice").write_text(SEQUENCER)
    lines = savelist.asleep(str(tmp_path / "seq.spice"), [str(tmp_path / "flop.spice")])
    assert lines == [".ic v(xdut.xseq.xdelay_0.a_1108_47)={vdd} v(xdut.xseq.xdelay_0.a_1283_21)=0",
                     ".ic v(xdut.xseq.xsleep.a_1108_47)={vdd} v(xdut.xseq.xsleep.a_1283_21)=0"]


def test_asleep_fails_on_renamed_nodes(tmp_path):
    (tmp_path / "flop.spice").write_text(FLOP.replace("a_1108_47", "a_1108_47#"))
    (tmp_path / "seq.spice").write_text(SEQUENCER)
    with pytest.raises(ValueError):
        savelist.asleep(str(tmp_path / "seq.spice"), [str(tmp_path / "flop.spice")])
    with pytest.raises(ValueError):
        savelist.asleep(str(tmp_path / "seq.spice"), [])
