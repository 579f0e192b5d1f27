import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import rawfile  # noqa: E402



def standard_cells():
    """The kit's standard-cell netlists, under $PDK_ROOT."""
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        raise RuntimeError("PDK_ROOT is not set")
    return os.path.join(kit, "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")


# device classes by kit model name
CLASSES = (
    ("g5v0d10v5", "5v0"),
    ("01v8", "1v8"),
)
MOS_TERMINALS = ("d", "g", "s", "b")


def _logical_lines(path):
    lines = []
    with open(path, encoding="latin-1") as handle:
        for raw in handle:
            text = raw.rstrip("\n")
            stripped = text.strip()
            if not stripped or stripped.startswith("*"):
                continue
            if stripped.startswith("+"):
                if not lines:
                    raise ValueError("%s starts with a continuation line" % path)
                lines[-1] += " " + stripped[1:]
            else:
                lines.append(stripped)
    return lines


def read_netlist(path, root=None):
    """Subcircuit definitions and top-level instance lines, following .include."""
    subckts = {}
    top = []
    seen = set()

    def visit(name, base):
        full = name if os.path.isabs(name) else os.path.join(base, name)
        # block decks name their includes from the project root, where they are run
        if not os.path.isabs(name) and not os.path.exists(full) and os.path.exists(name):
            full = name
        full = os.path.normpath(os.path.abspath(full))
        if full in seen:
            return
        if not os.path.exists(full):
            raise FileNotFoundError("netlist file %s is missing" % full)
        seen.add(full)
        current = None
        in_control = False
        for line in _logical_lines(full):
            word = line.split()[0].lower()
            if word == ".control":
                in_control = True
                continue
            if word == ".endc":
                in_control = False
                continue
            if in_control:
                continue
            if word in (".include", ".inc"):
                target = line.split(None, 1)[1].strip().strip("'\"")
                if root is not None:
                    target = target.replace("$ROOT", root)
                if "/pdk/" in target or "sky130_fd_pr" in target:
                    continue
                visit(target, os.path.dirname(full))
                continue
            if word == ".lib":
                continue
            if word == ".subckt":
                fields = line.split()
                ports = [field for field in fields[2:] if "=" not in field]
                current = {"ports": [p.lower() for p in ports], "lines": []}
                subckts[fields[1].lower()] = current
                continue
            if word == ".ends":
                current = None
                continue
            if word.startswith("."):
                continue
            (current["lines"] if current is not None else top).append(line)

    visit(os.path.abspath(path), "")
    return subckts, top


def _instance(line):
    bare = re.sub(r"'[^']*'|\{[^}]*\}", "", line)
    fields = []
    for field in bare.split():
        if "=" in field:
            break
        fields.append(field.lower())
    if len(fields) < 3:
        raise ValueError("cannot read instance line: %s" % line[:80])
    return fields[0], fields[1:-1], fields[-1]


def devices(subckts, top):
    """Flattened transistors: (name, class, model, {terminal: node}) for every 1.8 V and 5 V device."""
    found = []

    def walk(lines, prefix, mapping):
        for line in lines:
            first = line[0].lower()
            if first not in "xm":
                continue
            name, nodes, model = _instance(line)
            local = [mapping.get(node, node if node in ("0", "gnd") else prefix + node)
                     for node in nodes]
            if model in subckts:
                definition = subckts[model]
                if len(definition["ports"]) != len(local):
                    raise ValueError("%s%s: %d nodes for %s with %d ports"
                                     % (prefix, name, len(local), model, len(definition["ports"])))
                inner = dict(zip(definition["ports"], local))
                walk(definition["lines"], prefix + name + ".", inner)
                continue
            if not model.startswith("sky130_fd_pr__"):
                raise ValueError("%s%s: no subcircuit %s" % (prefix, name, model))
            for key, kind in CLASSES:
                if key in model:
                    if len(local) != 4:
                        raise ValueError("%s%s: a transistor needs 4 nodes" % (prefix, name))
                    found.append((prefix + name, kind, model, dict(zip(MOS_TERMINALS, local))))
                    break

    walk(top, "", {})
    return found


def device_peaks(vectors, found, kind, start=None):
    """Each device's own worst terminal pair, as (volts, device, pair, time), in netlist order.

    Pairs of nodes shared by several devices are computed once.
    """
    time = vectors["time"]
    mask = slice(None) if start is None else time >= start
    cache = {}
    peaks = []
    for name, device_kind, _, terminals in found:
        if device_kind != kind:
            continue
        names = list(terminals)
        best = None
        for first in range(len(names)):
            for second in range(first + 1, len(names)):
                a = terminals[names[first]]
                b = terminals[names[second]]
                if a == b:
                    continue
                key = (a, b) if a < b else (b, a)
                if key not in cache:
                    difference = np.abs(rawfile.node(vectors, key[0])[mask] - rawfile.node(vectors, key[1])[mask])
                    index = int(np.argmax(difference))
                    cache[key] = (float(difference[index]), float(time[mask][index]))
                volts, at = cache[key]
                if best is None or volts > best[0]:
                    best = (volts, name, names[first] + names[second], at)
        if best is not None:
            peaks.append(best)
    if not peaks:
        raise ValueError("no %s device in the netlist" % kind)
    return peaks


def worst(vectors, found, kind, start=None):
    """Largest voltage across any terminal pair of the devices of one class, as (volts, device, pair, time)."""
    best = None
    for peak in device_peaks(vectors, found, kind, start):
        if best is None or peak[0] > best[0]:
            best = peak
    return best


def ranked(vectors, found, kind, count, start=None):
    """The count devices with the largest voltage on any terminal pair, largest first.

    Each entry is (volts, device, pair, time) for that device's own worst pair.
    """
    return sorted(device_peaks(vectors, found, kind, start), key=lambda entry: -entry[0])[:count]


SPICE_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
               "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(text):
    match = re.fullmatch(r"\s*([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?[a-z]*\s*", text.lower())
    if not match:
        raise ValueError("not a SPICE number: %r" % text)
    return float(match.group(1)) * SPICE_SCALE.get(match.group(2) or "", 1.0)


def deck_params(path):
    """Numeric .param values of a deck (the last assignment wins)."""
    params = {}
    for line in _logical_lines(path):
        if line.lower().startswith(".param"):
            for name, value in re.findall(r"(\w+)\s*=\s*([^\s{}']+)", line[6:]):
                try:
                    params[name.lower()] = spice_number(value)
                except ValueError:
                    continue
    return params


def main(arguments):
    """Largest terminal voltages of the 1.8 V devices of a deck, from its raw file."""
    if len(arguments) not in (2, 3):
        print("usage: stress.py DECK RAW [COUNT]", file=sys.stderr)
        return 2
    deck, raw = arguments[:2]
    count = int(arguments[2]) if len(arguments) == 3 else 10
    vectors = rawfile.read(raw)
    found = devices(*read_netlist(deck))
    for volts, name, pair, at in ranked(vectors, found, "1v8", count):
        print("%s %s %.4f V at %.3f ns" % (name, pair, volts, at * 1e9))
    volts, name, pair, at = worst(vectors, found, "1v8")
    print("stress_1v8_v = %.4f" % volts)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
