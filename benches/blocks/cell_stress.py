#!/usr/bin/env python3
import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import rawfile  # noqa: E402
import stress  # noqa: E402

EXTRACTED = os.path.join(ROOT, "build", "extracted")
WORK = os.path.join(ROOT, "build", "blocks", "cell_stress")
PDK = os.environ.get("PDK_ROOT", "/opt/pdk")
USAGE = ("usage: cell_stress.py RAIL CELL [CELL ...], from the project root, after\n"
         "signoff extract signoff/wethex.toml sky130_fd_sc_hd__CELL for each cell and for inv_2")
PINS = {"VGND": "0", "VNB": "0", "VPB": "rail", "VPWR": "rail", "CLK": "clk", "CLK_N": "clk",
        "GATE": "clk", "GATE_N": "clk", "D": "d", "RESET_B": "reset", "SET_B": "reset", "DE": "rail",
        "Q": "q", "Q_N": "qn"}

DECK = """* {cell} terminal voltages, clocked at 80 MHz with a reset pulse
.param rail={rail}
.temp 85
.option method=gear reltol=3e-3 vntol=1e-5 abstol=1e-10 klu
.lib {pdk}/sky130A/libs.tech/combined/sky130.lib.spice ff
.include {netlist}
.include {driver}
vrail rail 0 {{rail}}
vclock clock_source 0 pulse(0 {{rail}} 2n 150p 150p 6.1n 12.5n)
vdata data_source 0 pulse(0 {{rail}} 5n 150p 150p 12.35n 25n)
vreset reset_source 0 pwl(0 {{rail}} 60n {{rail}} 60.15n 0 70n 0 70.15n {{rail}})
* kit inverters give every input a kit cell's edge
xc1 clock_source 0 0 rail rail clock_b sky130_fd_sc_hd__inv_2
xc2 clock_b 0 0 rail rail clk sky130_fd_sc_hd__inv_2
xd1 data_source 0 0 rail rail data_b sky130_fd_sc_hd__inv_2
xd2 data_b 0 0 rail rail d sky130_fd_sc_hd__inv_2
xr1 reset_source 0 0 rail rail reset_b sky130_fd_sc_hd__inv_2
xr2 reset_b 0 0 rail rail reset sky130_fd_sc_hd__inv_2
xdut {nodes} sky130_fd_sc_hd__{cell}
cq q 0 5f
.tran 10p 100n
.control
set num_threads=1
run
write {raw}
.endc
.end
"""


def cell_ports(netlist, cell):
    with open(netlist) as handle:
        for line in handle:
            words = line.split()
            if len(words) > 2 and words[0].lower() == ".subckt" and words[1] == "sky130_fd_sc_hd__" + cell:
                return words[2:]
    raise ValueError("no subcircuit %s in %s" % (cell, netlist))


def run(rail, cell):
    """Worst pair of one cell at ff, 85 C, clocked at 80 MHz with a reset pulse."""
    netlist = os.path.join(EXTRACTED, "sky130_fd_sc_hd__%s.spice" % cell)
    driver = os.path.join(EXTRACTED, "sky130_fd_sc_hd__inv_2.spice")
    for path in (netlist, driver):
        if not os.path.exists(path):
            raise FileNotFoundError("%s is missing: run signoff extract for it" % path)
    nodes = " ".join(PINS[port] for port in cell_ports(netlist, cell))
    os.makedirs(WORK, exist_ok=True)
    deck = os.path.join(WORK, "%s.sp" % cell)
    raw = os.path.join(WORK, "%s.raw" % cell)
    with open(deck, "w") as handle:
        handle.write(DECK.format(cell=cell, rail=rail, pdk=PDK, netlist=netlist, driver=driver,
                                 nodes=nodes, raw=raw))
    subprocess.run(["ngspice", "-b", deck], stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL, check=True)
    vectors = rawfile.read(raw)
    found = [device for device in stress.devices(*stress.read_netlist(deck)) if device[0].startswith("xdut.")]
    volts, name, pair, at = stress.ranked(vectors, found, "1v8", 1)[0]
    os.remove(raw)
    return volts, name, pair, at


def main(arguments):
    if len(arguments) < 2:
        print(USAGE, file=sys.stderr)
        return 2
    rail = float(arguments[0])
    for cell in arguments[1:]:
        volts, name, pair, at = run(rail, cell)
        print("%s at %.2f V: %.4f V, %s %s at %.2f ns" % (cell, rail, volts, name, pair, at * 1e9))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
