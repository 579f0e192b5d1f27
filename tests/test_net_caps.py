import os
import subprocess
import sys

import pytest

LAYOUT = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "layout")
sys.path.insert(0, LAYOUT)

import net_caps
from merge_fingers import NetlistError

NETLIST = """* test
.subckt top LO0 LO1 VSS
X0 LO0 A VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
C0 LO0 VSS 20f
C1 LO1 LO0 5f
C2 VSS LO1
+ 1.5f
C3 LO1 LO1 9f
.ends
"""


def test_known_sums():
    caps = net_caps.net_caps(NETLIST, ["LO0", "LO1"])
    assert caps["LO0"] == pytest.approx(25.0)
    assert caps["LO1"] == pytest.approx(6.5)


def test_terminal_order_does_not_matter():
    swapped = NETLIST.replace("C0 LO0 VSS 20f", "C0 VSS LO0 20f").replace("C1 LO1 LO0 5f", "C1 LO0 LO1 5f")
    assert net_caps.net_caps(swapped, ["LO0", "LO1"]) == net_caps.net_caps(NETLIST, ["LO0", "LO1"])


def test_missing_net_fails():
    with pytest.raises(NetlistError):
        net_caps.net_caps(NETLIST, ["LO0", "LO2"])


def test_garbled_capacitor_fails():
    with pytest.raises(NetlistError):
        net_caps.net_caps(NETLIST.replace("20f", "twenty"), ["LO0"])
    with pytest.raises(NetlistError):
        net_caps.net_caps(NETLIST.replace("C0 LO0 VSS 20f", "C0 LO0 20f"), ["LO0"])


def test_command_line(tmp_path):
    path = tmp_path / "top.spice"
    path.write_text(NETLIST)
    script = os.path.join(LAYOUT, "net_caps.py")
    done = subprocess.run([sys.executable, script, str(path), "LO0"], capture_output=True, text=True)
    assert done.returncode == 0
    assert done.stdout.strip() == "LO0 25.00 fF"
    done = subprocess.run([sys.executable, script, str(tmp_path / "none.spice"), "LO0"], capture_output=True, text=True)
    assert done.returncode == 1
