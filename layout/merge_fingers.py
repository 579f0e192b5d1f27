"""Merge the per-finger transistors of a Magic extraction into one device each."""

import sys

SUMMED = ("w", "ad", "as", "pd", "ps")
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}
MAX_WIDTH = 1000.0  # the kit's model bins stop at 1000 um of total width


SCALE = (("meg", 1e6), ("t", 1e12), ("g", 1e9), ("k", 1e3), ("m", 1e-3), ("u", 1e-6), ("n", 1e-9),
         ("p", 1e-12), ("f", 1e-15), ("a", 1e-18))


class NetlistError(Exception):
    pass


def number(text):
    lowered = text.lower()
    for suffix, scale in SCALE:
        if lowered.endswith(suffix):
            return float(lowered[: -len(suffix)]) * scale
    return float(lowered)


def parameters(words, line):
    values = {}
    for word in words:
        if "=" not in word:
            raise NetlistError(f"unreadable parameter {word!r} in: {line}")
        name, value = word.split("=", 1)
        try:
            values[name.lower()] = number(value)
        except ValueError:
            raise NetlistError(f"unreadable value {word!r} in: {line}") from None
    return values


def capacitor(words, line):
    """The two nets and the value of a capacitor line."""
    if len(words) != 4:
        raise NetlistError(f"unreadable capacitor: {line}")
    try:
        return words[1], words[2], number(words[3])
    except ValueError:
        raise NetlistError(f"unreadable capacitor: {line}") from None


def joined_lines(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+"):
            if not lines:
                raise NetlistError("continuation line before any element")
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.strip())
    return lines


def merge(text):
    header = None
    devices = {}
    others = []
    capacitors = {}
    ended = False
    for line in joined_lines(text):
        if not line or line.startswith("*"):
            continue
        words = line.split()
        first = words[0].lower()
        if first == ".subckt":
            header = line
        elif first == ".ends":
            ended = True
        elif first.startswith("c"):
            a, b, value = capacitor(words, line)
            pair = tuple(sorted((a, b)))
            if pair[0] != pair[1]:
                capacitors[pair] = capacitors.get(pair, 0.0) + value
        elif first.startswith("x"):
            model_index = next((i for i, word in enumerate(words) if "sky130_fd_pr__" in word), None)
            if model_index is None:
                raise NetlistError(f"element without a kit model: {line}")
            model = words[model_index]
            if "fet" in model:
                if model_index != 5:
                    raise NetlistError(f"transistor without four terminals: {line}")
                drain, gate, source, body = words[1:5]
                values = parameters(words[6:], line)
                if "w" not in values or "l" not in values:
                    raise NetlistError(f"transistor without w and l: {line}")
                # shorted devices (edge dummies) carry no current and are dropped
                if drain == source == gate == body:
                    continue
                # alternate fingers swap drain and source on their shared strips
                ends = tuple(sorted((drain, source)))
                key = (model, gate, body, ends, values["l"])
                entry = devices.setdefault(key, {name: 0.0 for name in SUMMED} | {"nf": 0})
                # areas follow the net, so a swapped finger adds its source area to the drain
                for name in SUMMED:
                    target = name if drain == ends[0] else SWAPPED.get(name, name)
                    entry[target] += values.get(name, 0.0)
                entry["nf"] += 1
            else:
                others.append(words[1:])
        else:
            raise NetlistError(f"unknown element: {line}")
    if header is None or not ended:
        raise NetlistError("no complete .subckt in the netlist")

    out = ["* merged fingers of the Magic extraction", header]
    index = 0
    for (model, gate, body, ends, length), entry in sorted(devices.items()):
        drain, source = ends
        parts = max(1, min(entry["nf"], -int(-entry["w"] // MAX_WIDTH)))
        for part in range(parts):
            fingers = entry["nf"] // parts + (1 if part < entry["nf"] % parts else 0)
            share = fingers / entry["nf"]
            out.append(
                f"X{index} {drain} {gate} {source} {body} {model} w={entry['w'] * share:.6g} l={length:.6g} "
                f"nf={fingers} ad={entry['ad'] * share:.6g} as={entry['as'] * share:.6g} "
                f"pd={entry['pd'] * share:.6g} ps={entry['ps'] * share:.6g}"
            )
            index += 1
    for index, words in enumerate(others):
        out.append(f"XP{index} " + " ".join(words))
    for index, ((a, b), value) in enumerate(sorted(capacitors.items())):
        out.append(f"C{index} {a} {b} {value:.6g}")
    out.append(".ends")
    return "\n".join(out) + "\n"


def main(argv):
    if len(argv) != 3:
        print("usage: merge_fingers.py EXTRACTED MERGED", file=sys.stderr)
        return 2
    try:
        with open(argv[1]) as handle:
            text = handle.read()
        merged = merge(text)
    except (OSError, NetlistError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    with open(argv[2], "w") as handle:
        handle.write(merged)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
