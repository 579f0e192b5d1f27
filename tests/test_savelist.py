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
