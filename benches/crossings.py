import os
import re
import subprocess
import sys
import tempfile

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import kit  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# CROSSINGS
# name: (devices, resistors and capacitors, supply, temperature)
CROSSINGS = {
    "slow_cold": ("ss", "high", 1.62, -40),
    "fast_hot_low_supply": ("ff", "low", 1.62, 85),
    "slow_devices_fast_passives": ("ss", "low", 1.62, -40),
    "fast_devices_slow_passives": ("ff", "high", 1.98, 85),
}

# BLOCK DECKS
# The shortest bench of each block that stays a schematic, with the cells that a
# sign-off deck leaves to signoff.
DECKS = {
    "bias_ramp": ("benches/blocks/bias_ramp.sp", []),
    "startup": ("benches/startup.sp", ["build/xschem/bias.spice"]),
    "logen": ("benches/blocks/logen.sp", []),
    "seq": ("benches/blocks/seq.sp", []),
    "core": ("benches/core.sp", ["build/extracted/core_merged.spice"]),
}

PAIR = re.compile(r"([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)(?=\s|$)")
PREFIX = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s+[A-Za-z_]")


def header(devices, passives, supply, temperature):
    """The kit's corner models with the crossing's own devices, resistors and capacitors."""
    if not os.environ.get("PDK_ROOT"):
        raise SystemExit("PDK_ROOT is not set")
    lines = kit.model_lines("%s_%s" % (devices, passives), os.environ["PDK_ROOT"])
    lines.append(".param vdd=%g" % supply)
    lines.append(".temp %g" % temperature)
    return "\n".join(lines) + "\n"


def adapt(deck_path, cells, crossing):
    """The deck with its own corner lines replaced by the crossing's, and its paths made absolute."""
    deck_dir = os.path.dirname(os.path.join(ROOT, deck_path))
    text = open(os.path.join(ROOT, deck_path)).read()
    lines = text.splitlines()
    kept = [lines[0]]
    for line in lines[1:]:
        if re.match(r"\s*\.lib\b", line, re.I) or re.match(r"\s*\.temp\b", line, re.I):
            continue
        if re.match(r"\s*\.param\b", line, re.I):
            kept_parameters = re.sub(r"\bvdd\s*=\s*\S+", "", line, flags=re.I).split()[1:]
            if not kept_parameters:
                continue
            line = ".param " + " ".join(kept_parameters)
        line = os.path.expandvars(line.replace("$ROOT", ROOT))
        include = re.match(r"(\s*\.include\s+)(\S+)", line, re.I)
        if include and not os.path.isabs(include.group(2)):
            base = deck_dir if include.group(2).startswith("..") else ROOT
            line = include.group(1) + os.path.normpath(os.path.join(base, include.group(2)))
        kept.append(line)
    kept.insert(1, header(*CROSSINGS[crossing]) + "".join(".include %s\n" % os.path.join(ROOT, cell) for cell in cells))
    return "\n".join(kept) + "\n"


def figures(log):
    """Every "name = value" of the log; a line that opens with a bare word (lo0 rise_ps = ...) prefixes its names."""
    found = {}
    for line in log.splitlines():
        pairs = PAIR.findall(line)
        if not pairs or not re.match(r"^\s*[A-Za-z_][A-Za-z0-9_]*(\s+[A-Za-z_][A-Za-z0-9_]*)?\s*=", line):
            continue
        prefix = PREFIX.match(line)
        for name, value in pairs:
            if name in ("at", "from", "to"):
                continue
            found[(prefix.group(1) + "." if prefix else "") + name] = float(value)
    return found


def run(block, crossing):
    with tempfile.TemporaryDirectory() as folder:
        deck = os.path.join(folder, "run.sp")
        with open(deck, "w") as handle:
            handle.write(adapt(*DECKS[block], crossing))
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    if result.returncode != 0 or re.search(r"^\s*error", log, re.I | re.M):
        raise RuntimeError("%s at %s failed:\n%s" % (block, crossing, log[-2000:]))
    found = figures(log)
    if not found:
        raise RuntimeError("%s at %s printed no figure" % (block, crossing))
    return found


def main(blocks, crossings):
    for block in blocks:
        for crossing in crossings:
            found = run(block, crossing)
            print("%s %s: %s" % (block, crossing, ", ".join("%s=%.4g" % item for item in sorted(found.items()))))


if __name__ == "__main__":
    chosen = sys.argv[1:] or list(DECKS)
    main(chosen, list(CROSSINGS))
