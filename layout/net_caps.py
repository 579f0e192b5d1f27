"""Total extracted capacitance on named nets of a netlist, in fF."""

import sys

from merge_fingers import NetlistError, capacitor, joined_lines


def net_caps(text, nets):
    totals = {net: 0.0 for net in nets}
    found = set()
    for line in joined_lines(text):
        words = line.split()
        if not words or not words[0].lower().startswith("c"):
            continue
        a, b, value = capacitor(words, line)
        if a == b:
            continue
        for net in (a, b):
            if net in totals:
                totals[net] += value
                found.add(net)
    missing = [net for net in nets if net not in found]
    if missing:
        raise NetlistError("no capacitor on " + ", ".join(missing))
    return {net: value * 1e15 for net, value in totals.items()}


def main(argv):
    if len(argv) < 3:
        print("usage: net_caps.py NETLIST NET [NET ...]", file=sys.stderr)
        return 2
    try:
        with open(argv[1]) as handle:
            caps = net_caps(handle.read(), argv[2:])
    except (OSError, NetlistError) as error:
        print(f"net_caps: {error}", file=sys.stderr)
        return 1
    for net, value in caps.items():
        print(f"{net} {value:.2f} fF")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
