import os
import sys

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
PASSIVES = {"nom": "typical", "low": "low", "high": "high"}
# passives that go with each process at the specification's corners
DEFAULT_PASSIVES = {"tt": "nom", "ss": "high", "ff": "low", "sf": "nom", "fs": "nom"}
SECTIONS = ("models_global", "models_fet", "models_bjt", "models_diodes", "models_resistors", "models_capacitors")


def model_lines(name, kit):
    """The kit's model includes for one corner: a process, optionally with _nom, _low or _high passives."""
    process, _, passives = name.partition("_")
    passives = passives or DEFAULT_PASSIVES.get(process, "")
    if process not in PROCESSES or passives not in PASSIVES:
        raise ValueError("unknown corner %r, expected a process of %s with _nom, _low or _high"
                         % (name, "/".join(PROCESSES)))
    combined = os.path.join(kit, "sky130A", "libs.tech", "combined")
    rescap = "res_%s__cap_%s" % (PASSIVES[passives], PASSIVES[passives])
    files = ["continuous/parameters_fet_%s.spice" % process,
             "continuous/parameters_res_%s.spice" % passives,
             "continuous/parameters_cap_%s.spice" % passives]
    files += ["continuous/%s.spice" % section for section in SECTIONS]
    files += ["corners/%s.spice" % process, "corners/%s/specialized_cells.spice" % process,
              "rescap/%s.spice" % rescap, "rescap/%s__lin.spice" % rescap]
    lines = [".param MC_MM_SWITCH=0 MC_PR_SWITCH=0",
             ".param corner_factor=1 process_mc_factor=1 mismatch_factor=1"]
    for relative in files:
        path = os.path.join(combined, relative)
        if not os.path.exists(path):
            raise FileNotFoundError("the kit has no %s" % path)
        lines.append(".include %s" % path)
    return lines


def main(name, target):
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        raise SystemExit("PDK_ROOT is not set")
    lines = model_lines(name, kit)
    with open(target, "w") as handle:
        handle.write("* models of corner %s\n" % name + "\n".join(lines) + "\n")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: kit.py CORNER TARGET")
    main(sys.argv[1], sys.argv[2])
