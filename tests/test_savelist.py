import os

import pytest

import savelist
import stress

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases", "extracted")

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


def test_missing_library_fails(tmp_path, monkeypatch):
    (tmp_path / "fixture.spice").write_text(FIXTURE)
    (tmp_path / "top.spice").write_text(TOP)
    monkeypatch.setattr(savelist, "ROOT", str(tmp_path))
    with pytest.raises(FileNotFoundError, match="none.spice"):
        savelist.terminal_nodes(str(tmp_path / "fixture.spice"), [str(tmp_path / "none.spice")])


def test_missing_fixture_fails(tmp_path, monkeypatch):
    (tmp_path / "cells.spice").write_text(LIBRARY)
    monkeypatch.setattr(savelist, "ROOT", str(tmp_path))
    with pytest.raises(FileNotFoundError, match="fixture.spice"):
        savelist.terminal_nodes(str(tmp_path / "fixture.spice"), [str(tmp_path / "cells.spice")])


# EXTRACTED CELLS
def simulated(monkeypatch):
    monkeypatch.setattr(savelist, "ROOT", CASES)
    cells = savelist.cell_netlists(os.path.join(CASES, "wethex.toml"), CASES, extracted="extracted")
    netlists = [netlist for _, netlist, _ in cells]
    return cells, savelist.terminal_nodes(os.path.join(CASES, "fixture.spice"),
                                          [os.path.join(CASES, "kit.spice")], netlists)


def test_cells_take_their_simulated_netlist(monkeypatch):
    cells, _ = simulated(monkeypatch)
    found = {name: (os.path.relpath(netlist, CASES), extract) for name, netlist, extract in cells}
    assert found == {
        "stage": ("stage.spice", False),
        "core": (os.path.join("extracted", "core.spice"), True),
        "sky130_fd_sc_hd__nand2_1": (os.path.join("extracted", "sky130_fd_sc_hd__nand2_1.spice"), True),
    }


def test_extracted_names_are_saved(monkeypatch):
    _, nodes = simulated(monkeypatch)
    # the core's x1/n and the kit cell's a_113_47# as extraction writes them
    assert "xdut.xcore.x1_n" in nodes
    assert "xdut.xgate.a_113_47" in nodes
    assert not any("#" in node or node.startswith("xdut.xcore.x1.") for node in nodes)
    assert nodes == sorted(["in", "out", "vdd", "xdut.mid", "xdut.xcore.x1_n", "xdut.xgate.a_113_47"])


def test_schematic_names_when_nothing_is_extracted(tmp_path, monkeypatch):
    config = tmp_path / "schematic.toml"
    config.write_text(
        '[[cell]]\nname = "stage"\nschematic = "stage.spice"\n'
        '[[cell]]\nname = "core"\nschematic = "core.spice"\nlayout = ""\n')
    monkeypatch.setattr(savelist, "ROOT", CASES)
    cells = savelist.cell_netlists(str(config), CASES)
    nodes = savelist.terminal_nodes(os.path.join(CASES, "fixture.spice"), [os.path.join(CASES, "kit.spice")],
                                    [netlist for _, netlist, _ in cells])
    assert "xdut.xcore.n" in nodes and "xdut.xgate.a_113_47#" in nodes


def test_stress_list_reads_the_extracted_devices(monkeypatch):
    cells, _ = simulated(monkeypatch)
    subckts, _ = stress.read_netlist(os.path.join(CASES, "kit.spice"))
    own, top = stress.read_netlist(os.path.join(CASES, "fixture.spice"), root=CASES)
    subckts.update(own)
    for _, netlist, _ in cells:
        subckts.update(stress.read_netlist(netlist)[0])
    found = {name: terminals for name, _, _, terminals in stress.devices(subckts, top)}
    assert found["xdut.xcore.x1"] == {"d": "xdut.xcore.x1_n", "g": "in", "s": "0", "b": "0"}
    assert found["xdut.xgate.x1"]["d"] == "xdut.xgate.a_113_47"
    assert len(found) == 8


def test_missing_extraction_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(savelist, "ROOT", CASES)
    cells = savelist.cell_netlists(os.path.join(CASES, "wethex.toml"), CASES, extracted=str(tmp_path))
    with pytest.raises(FileNotFoundError):
        savelist.terminal_nodes(os.path.join(CASES, "fixture.spice"), [os.path.join(CASES, "kit.spice")],
                                [netlist for _, netlist, _ in cells])


def test_garbled_config_fails(tmp_path):
    config = tmp_path / "bad.toml"
    config.write_text('[[cell]]\nname = "stage"\n')
    with pytest.raises(ValueError):
        savelist.cell_netlists(str(config), str(tmp_path))
    config.write_text('[[cell]\nname = "stage"\n')
    with pytest.raises(ValueError):
        savelist.cell_netlists(str(config), str(tmp_path))
    config.write_text('include = "missing.toml"\n')
    with pytest.raises(FileNotFoundError):
        savelist.cell_netlists(str(config), str(tmp_path))
