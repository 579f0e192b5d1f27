#!/usr/bin/env python3
import json
import os
import re
import sys

CELLS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
PORTS = ["VDD", "VSS", "CLK", "PD", "SLEEP", "RAMP_EN"]
POWER = {"VPWR": "VDD", "VPB": "VDD", "VGND": "VSS", "VNB": "VSS"}


def kit_ports(path):
    ports = {}
    with open(path) as kit:
        for line in kit:
            words = line.split()
            if len(words) > 1 and words[0].lower() == ".subckt":
                ports[words[1]] = words[2:]
    return ports


def main(source, target):
    design = json.load(open(source))
    module = design["modules"]["seq"]
    kit = kit_ports(CELLS)

    # NET NAMES
    names = {}
    for name, port in module["ports"].items():
        if len(port["bits"]) != 1:
            sys.exit(f"port {name} is not one bit")
        names[port["bits"][0]] = name
    public = sorted(module["netnames"].items(), key=lambda item: item[1].get("hide_name", 0))
    for name, net in public:
        for index, bit in enumerate(net["bits"]):
            if isinstance(bit, int) and bit not in names:
                label = name if len(net["bits"]) == 1 else f"{name}_{index}"
                names[bit] = re.sub(r"[^A-Za-z0-9_]", "_", label.lstrip("\\$"))

    def net(bit):
        if bit == "0":
            return "VSS"
        if bit == "1":
            return "VDD"
        if bit in ("x", "z"):
            sys.exit("undriven or unknown bit in the mapped netlist")
        return names[bit]

    # INSTANCES
    lines = [".subckt seq " + " ".join(PORTS)]
    for index, (name, cell) in enumerate(sorted(module["cells"].items())):
        if cell["type"] not in kit:
            sys.exit(f"cell {cell['type']} is not in the kit")
        pins = []
        for pin in kit[cell["type"]]:
            if pin in POWER:
                pins.append(POWER[pin])
            else:
                pins.append(net(cell["connections"][pin][0]))
        # flops are named after their output, so benches can set their state with .ic
        label = net(cell["connections"]["Q"][0]) if "Q" in cell["connections"] else index
        lines.append(f"X{label} " + " ".join(pins) + f" {cell['type']}")
    lines.append(".ends seq")
    open(target, "w").write("\n".join(lines) + "\n")


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
