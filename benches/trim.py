import os
import re
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "model"))

import rawfile  # noqa: E402
import spectrum  # noqa: E402
import stress  # noqa: E402
import params as model_params  # noqa: E402
import predict as model_predict  # noqa: E402
import run as model_run  # noqa: E402
from burst_post import BASEBAND, BINS, WANTED_BIN  # noqa: E402
from stress import standard_cells  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PATHS = 6
MID_CODE = 8
# Code 4 against code 8 crosses the DAC's major carry, so a short or long MSB
# group shows in the gain per code. Code 12 gives the gain a code above mid-scale.
GAIN_STEP = -4
GAIN_STEP_UP = 4
BASEBAND_PERIOD = 1 / BASEBAND
# Each EN change turns the path's 10 MHz feedthrough by 60 degrees, and the chokes
# and the load settle from it with L/R of about 20 ns. After 20 ns the 90 MHz
# reading still moved by 1 to 2 % with the window's start, so 60 ns it is.
SETTLE = 60e-9
SLOT = SETTLE + 100e-9   # one path enabled; the last 100 ns are the window
# TRIM_AT_CORNER=1 (make model-params, not CI) runs the paths at the corner's own
# temperature and supply instead of 27 C and 1.8 V, for the model's parameters there.
AT_CORNER = os.environ.get("TRIM_AT_CORNER") == "1"
# Extra settling from the op point before the first slot. At a corner the run may
# sit at ss, -40 C, where the burst's wake-up takes 155 ns, so the first slot
# waits 100 ns more there.
FIRST = 160e-9 if AT_CORNER else 60e-9
TRIM_TEMP = 27
TRIM_VDD = 1.8
# With a 100 ps step limit one path's code moved at tt, so the trim keeps 50 ps.
MAX_STEP = 50e-12
# The trim decks carry no stress figure. Against reltol 1e-3 on the trim's corner
# burst at tt, 3e-3 moved the worst product by 0.14 dB and the wanted by 0.05 %,
# with 19 % fewer time points.
TOLERANCE = ".option reltol=3e-3"
CLOCK_PIN_FF = 1.788     # dfrtp_1 CLK pin, the kit's tt Liberty
GAIN_SLOT = PATHS        # path 0 alone again, at MID_CODE + GAIN_STEP, then at MID_CODE + GAIN_STEP_UP
# Every path on at half the baseband amplitude, for the model's gain scale and
# output nonlinearity. At full amplitude this would be the burst that the model
# is compared with.
SWING_SLOT = PATHS + 2
SWING_SCALE = 0.5


def choose_codes(amplitudes, gain_per_code, low=0, high=15, gain_per_code_up=None):
    """Code for each path that brings its gain nearest the mean of all paths at mid-scale.

    The gain a code below and above mid-scale may differ, since the pair runs
    nearer current limiting at the lower codes.
    """
    magnitudes = np.abs(np.asarray(amplitudes, dtype=complex))
    if magnitudes.size != PATHS or np.any(magnitudes <= 0):
        raise ValueError("need %d non-zero path amplitudes" % PATHS)
    if gain_per_code_up is None:
        gain_per_code_up = gain_per_code
    for step in (gain_per_code, gain_per_code_up):
        if not step > 0:
            raise ValueError("the DAC gain per code must be positive, got %r" % step)
    target = magnitudes.mean()
    codes = []
    for magnitude in magnitudes:
        error = target / magnitude - 1
        move = error / (gain_per_code_up if error > 0 else gain_per_code)
        codes.append(int(min(high, max(low, MID_CODE + int(round(move))))))
    return codes


def gain_per_code(amplitude_mid, amplitude_other, steps=GAIN_STEP):
    """Relative gain change a code, from the amplitudes at mid-scale and steps codes away."""
    return (abs(amplitude_other) / abs(amplitude_mid) - 1) / steps


def code_margin(codes, low=0, high=15):
    """Codes left between the chosen codes and the ends of the range."""
    return min(min(codes) - low, high - max(codes))


# LO0 and LO1 high, clock low: the ring and the drivers' retiming nodes start legal,
# so the op point is not metastable
LEGAL_RING = {"q1": 1, "q2": 1, "q3": 0, "q4": 0, "q5": 0, "q6": 0}
LEGAL_INNER = {("xff1", "a"): 0, ("xff2", "a"): 1, ("xff3", "a"): 1, ("xff4", "a"): 0, ("xff5", "a"): 0,
               ("xff6", "a"): 0, ("xdrv0", "x"): 0, ("xdrv1", "x"): 0, ("xdrv2", "x"): 1, ("xdrv3", "x"): 1,
               ("xdrv4", "x"): 1, ("xdrv5", "x"): 1}


def legal_lo(netlist_text):
    """The .ic lines of a legal LO start, with inner nodes named as the simulated logen names them.

    An extracted logen is flat, so a leaf's node xff1.a is the net xff1_a there.
    """
    body = re.search(r"^\.subckt\s+logen\b(.*?)^\.ends", netlist_text, re.S | re.M | re.I)
    if body is None:
        raise ValueError("the netlist holds no logen subcircuit")
    flat = not re.search(r"^x\S*\s.*\blodrv\s*$", body.group(1), re.M | re.I)
    values = {"xdut.xlogen.%s" % node: level for node, level in LEGAL_RING.items()}
    for (instance, node), level in LEGAL_INNER.items():
        name = "%s_%s" % (instance, node) if flat else "%s.%s" % (instance, node)
        if flat and not re.search(r"\b%s\b" % name, body.group(1)):
            raise ValueError("the extracted logen has no net %s" % name)
        values["xdut.xlogen.%s" % name] = level
    return "\n".join(".ic " + " ".join("v(%s)=%s" % (node, "{vdd}" if level else "0") for node, level in chunk)
                     for chunk in (list(values.items())[index:index + 6] for index in range(0, len(values), 6)))


SUPPLY = re.compile(r"(?<![\w.])vdd\s*=\s*(\{[^}]*\}|'[^']*'|[^\s{}']+)", re.I)


def header_without_conditions(text):
    """The corner header less its .temp line and its vdd parameter, which the trim deck sets itself."""
    kept = []
    for line in text.splitlines(keepends=True):
        if re.match(r"\s*\.temp\b", line, re.I):
            continue
        if re.match(r"\s*\.param\b", line, re.I) and SUPPLY.search(line):
            line = SUPPLY.sub("", line)
            if re.fullmatch(r"\s*\.param\s*", line, re.I):
                continue
        kept.append(line)
    return "".join(kept)


def kit_cells(netlist, used):
    """The kit cells that the sequencer uses and the bench netlist does not define itself.

    A kit cell listed with parasitics arrives extracted in the bench netlist, and the
    kit's own copy must then stay out of the deck.
    """
    defined, _ = stress.read_netlist(netlist)
    library, _ = stress.read_netlist(standard_cells())
    missing = [name for name in sorted(used) if name not in defined]
    for name in missing:
        if name not in library:
            raise ValueError("kit cell %s is not in the kit" % name)
    blocks = []
    current = None
    with open(standard_cells(), encoding="latin-1") as handle:
        for line in handle:
            words = line.split()
            if words and words[0].lower() == ".subckt":
                current = [] if words[1].lower() in missing else None
            if current is not None:
                current.append(line)
                if words and words[0].lower() == ".ends":
                    blocks.append("".join(current))
                    current = None
    return "".join(blocks)


def sequencer_cells():
    """Kit cells instantiated by the mapped sequencer."""
    subckts, _ = stress.read_netlist(os.path.join(ROOT, "build", "seq", "seq.spice"))
    return {line.split()[-1].lower() for line in subckts["seq"]["lines"] if line[0].lower() == "x"}


def idle_sequencer(path):
    """The mapped sequencer as it stands while PD is held low, for the trim decks.

    With PD low every flop is held in reset, so the line does nothing but load SCLK.
    The cells that drive SLEEP and RAMP_EN stay, each other flop leaves its clock
    pin as a capacitor, and a kept flop's D from a removed one is tied low, its
    value in reset.
    """
    subckts, _ = stress.read_netlist(path)
    if "seq" not in subckts:
        raise ValueError("%s holds no seq subcircuit" % path)
    kept, removed, outputs = [], 0, set()
    for line in subckts["seq"]["lines"]:
        words = line.split()
        if words[0][0].lower() != "x":
            raise ValueError("unexpected line in the mapped sequencer: %s" % line)
        cell = words[-1].lower()
        if words[-2] in ("SLEEP", "RAMP_EN"):
            kept.append(words)
            outputs.add(words[-2])
        elif cell == "sky130_fd_sc_hd__dfrtp_1" and words[1] == "CLK":
            removed += 1
        else:
            raise ValueError("cell %s is neither an output nor a delay flop" % words[0])
    if outputs != {"SLEEP", "RAMP_EN"}:
        raise ValueError("no cell drives %s" % ", ".join(sorted({"SLEEP", "RAMP_EN"} - outputs)))
    ports = {"VDD", "VSS", "CLK", "PD", "SLEEP", "RAMP_EN"}
    lines = [".subckt seq VDD VSS CLK PD SLEEP RAMP_EN"]
    for words in kept:
        nets = [net if net in ports else "VSS" for net in words[1:-1]]
        lines.append(" ".join([words[0]] + nets + [words[-1]]))
    lines.append("Cclock_pins CLK VSS %gf" % (removed * CLOCK_PIN_FF))
    lines.append(".ends seq")
    return "\n".join(lines) + "\n"


def fixture(sequencer=None):
    """The shared bench fixture with its includes resolved against the project root.

    A sequencer text, when given, takes the place of the mapped netlist's include.
    """
    text = open(os.path.join(ROOT, "benches", "fixture.spice")).read().replace("$ROOT", ROOT)
    if sequencer is None:
        return text
    include = ".include %s/build/seq/seq.spice\n" % ROOT
    if include not in text:
        raise ValueError("the fixture does not include the mapped sequencer")
    return text.replace(include, sequencer)


def code_sources(text, path, steps):
    """The fixture with path's trim bits stepping through steps, a list of (time, code)."""
    for bit in range(4):
        name = "Vtrim%d_%d trim%d_%d 0 " % (path, bit, path, bit)
        lines = [line for line in text.splitlines() if line.startswith(name)]
        if len(lines) != 1:
            raise ValueError("the fixture has no single source %s" % name.strip())
        level = lines[0][len(name):]
        points = ["0", level]
        for at, code in steps:
            points += ["%g" % at, level, "%g" % (at + 100e-12), "{%g*vdd}" % ((code >> bit) & 1)]
            level = "{%g*vdd}" % ((code >> bit) & 1)
        text = text.replace(lines[0], name + "pwl(%s)" % " ".join(points))
    return text


def baseband_step(text, at, scale):
    """The fixture with every baseband amplitude scaled by scale from time at."""
    pattern = re.compile(r"^Vbb(\d) bb\1_source 0 sin\(\{vcm\} \{abb\} 10meg 0 0 (\d+)\)$", re.M)
    found = pattern.findall(text)
    if sorted(path for path, _ in found) != [str(path) for path in range(PATHS)]:
        raise ValueError("the fixture's baseband sources are not the six expected sines")
    return pattern.sub(lambda match: "Bbb%s bb%s_source 0 V = {vcm} + {abb}*sin(2*pi*10e6*time + %s*pi/180)"
                       "*(time < %g ? 1 : %g)" % (match.group(1), match.group(1), match.group(2), at, scale), text)


def enable_sources(schedule):
    """One PWL source a path: schedule holds a (start, stop) window or a list of them, or None for always on."""
    lines = []
    for path in range(PATHS):
        windows = schedule[path]
        if windows is None:
            lines.append("Ven%d en%d_source 0 {vdd}" % (path, path))
            continue
        if isinstance(windows, tuple):
            windows = [windows]
        points = ["0", "0"] if windows[0][0] > 0 else ["0", "{vdd}"]
        for start, stop in windows:
            if start > 0:
                points += ["%g" % start, "0", "%g" % (start + 100e-12), "{vdd}"]
            points += ["%g" % stop, "{vdd}", "%g" % (stop + 100e-12), "0"]
        lines.append("Ven%d en%d_source 0 pwl(%s)" % (path, path, " ".join(points)))
    return "\n".join(lines)


def deck(header, netlist, kit, legal, temp, vdd, codes, schedule, control, bench=None):
    params = " ".join("trim%d=%d" % (path, code) for path, code in enumerate(codes))
    return "\n".join([
        "* wethex trim",
        header,
        ".temp %g" % temp,
        ".param vdd=%g" % vdd,
        ".param vcm=1.25 abb=0.125",
        ".param %s" % params,
        ".include %s" % netlist,
        kit,
        "Vpd pd_source 0 0",
        legal,
        enable_sources(schedule),
        fixture() if bench is None else bench,
        TOLERANCE,
        ".save v(outp) v(outn) " + " ".join("v(xdut.lo%d)" % path for path in range(PATHS)),
        ".control",
        "set num_threads=1",
        control,
        ".endc",
        ".end",
        "",
    ])


def transient(stop):
    return "tran 50p %gn 0 %gp" % (stop * 1e9, MAX_STEP * 1e12)


def simulate(directory, name, text):
    path = os.path.join(directory, name + ".sp")
    with open(path, "w") as handle:
        handle.write(text)
    with open(os.path.join(directory, name + ".log"), "w") as log:
        result = subprocess.run(["ngspice", "-b", path], cwd=directory, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise RuntimeError("ngspice failed on %s (see %s.log)" % (name, name))


def wanted(vectors, start):
    differential = rawfile.node(vectors, "outp") - rawfile.node(vectors, "outn")
    return spectrum.bins(vectors["time"], differential, start, BASEBAND_PERIOD, BINS)


def burst_figures(vectors, start):
    """Worst product of one baseband period from start, its bin, and the LO skew and duty error there."""
    worst, index = spectrum.worst_product(wanted(vectors, start), WANTED_BIN)
    lines = [rawfile.node(vectors, "xdut.lo%d" % path) for path in range(PATHS)]
    rises, falls = model_params.lo_offsets(vectors["time"], lines, start, start + BASEBAND_PERIOD)
    skew, duty = model_params.lo_budget(rises, falls)
    return worst, index, skew, duty


def corner_burst(directory, header, netlist, kit, legal, bench, temp, vdd, codes, name):
    """Figures of a burst at the corner with the given codes, as burst_figures gives them."""
    raw = "trim_%s.raw" % name
    control = "\n".join([transient(FIRST + SETTLE + BASEBAND_PERIOD), "write %s" % raw])
    simulate(directory, name, deck(header, netlist, kit, legal, temp, vdd, codes, [None] * PATHS, control, bench))
    return burst_figures(rawfile.read(os.path.join(directory, raw)), FIRST + SETTLE)


def window(slot):
    """Start of the 100 ns window in a slot of the paths run."""
    return FIRST + slot * SLOT + SETTLE


def model_parameters(paths):
    """The model's parameters from the trim run: the paths alone, the gain windows and the half-amplitude slot."""
    windows = model_params.trim_schedule(MID_CODE + GAIN_STEP_UP, FIRST, SLOT, SETTLE, gain_slot=GAIN_SLOT + 1)
    parameters = model_params.extract(paths, windows)
    return model_params.full_swing(parameters, paths, window(SWING_SLOT),
                                   amplitude=SWING_SCALE * model_params.DIFFERENTIAL_AMPLITUDE)


def model_worst(paths, codes, directory):
    """The model's worst product with the given codes; its parameters are also written to model.par."""
    parameters = model_parameters(paths)
    print(model_params.describe(parameters))
    model_run.write_parameters(os.path.join(directory, "model.par"), parameters)
    return model_predict.predict(parameters, codes)


def main():
    directory = os.environ["SIGNOFF_DIR"]
    with open(os.environ["SIGNOFF_HEADER"]) as handle:
        header = header_without_conditions(handle.read())
    netlist = os.environ["SIGNOFF_NETLIST"]
    kit = kit_cells(netlist, sequencer_cells())
    # ngspice keeps the first definition of a subcircuit, so a drawn logen in the
    # cells' netlist takes the place of the SPICE level that the fixture includes.
    with open(netlist) as handle:
        cells = handle.read()
    if not re.search(r"^\.subckt\s+logen\b", cells, re.M | re.I):
        with open(os.path.join(ROOT, "spice", "logen.spice")) as handle:
            cells = handle.read()
    legal = legal_lo(cells)
    corner_temp = float(os.environ["SIGNOFF_TEMP"])
    corner_vdd = float(os.environ["SIGNOFF_VDD"])

    bench = fixture(idle_sequencer(os.path.join(ROOT, "build", "seq", "seq.spice")))

    # TRIM AT 27 C AND 1.8 V
    # One path at a time, then path 0 again at two other codes for the DAC's gain,
    # then, where the model runs, every path at half amplitude for the model.
    # The model's parameters hold only at the paths run's own temperature and
    # supply, so a corner elsewhere ends the run before that slot.
    trim_temp, trim_vdd = (corner_temp, corner_vdd) if AT_CORNER else (TRIM_TEMP, TRIM_VDD)
    model_corner = corner_temp == trim_temp and corner_vdd == trim_vdd
    swing_start = FIRST + SWING_SLOT * SLOT
    stop = swing_start + SLOT if model_corner else swing_start
    swing = [(swing_start, stop)] if model_corner else []
    schedule = [[(FIRST + path * SLOT if path else 0, FIRST + (path + 1) * SLOT)] + swing for path in range(PATHS)]
    schedule[0] = [(0, FIRST + SLOT), (FIRST + GAIN_SLOT * SLOT, stop)]
    steps = [(FIRST + GAIN_SLOT * SLOT, MID_CODE + GAIN_STEP), (FIRST + (GAIN_SLOT + 1) * SLOT, MID_CODE + GAIN_STEP_UP)]
    stepped_bench = code_sources(bench, 0, steps + ([(swing_start, MID_CODE)] if model_corner else []))
    if model_corner:
        stepped_bench = baseband_step(stepped_bench, swing_start, SWING_SCALE)
    control = "\n".join([transient(stop), "write trim_paths.raw"])
    simulate(directory, "trim", deck(header, netlist, kit, legal, trim_temp, trim_vdd, [MID_CODE] * PATHS, schedule,
                                     control, stepped_bench))
    paths = rawfile.read(os.path.join(directory, "trim_paths.raw"))
    amplitudes = [wanted(paths, window(path))[WANTED_BIN] for path in range(PATHS)]
    lower = wanted(paths, window(GAIN_SLOT))[WANTED_BIN]
    higher = wanted(paths, window(GAIN_SLOT + 1))[WANTED_BIN]
    step = gain_per_code(amplitudes[0], lower)
    step_up = gain_per_code(amplitudes[0], higher, GAIN_STEP_UP)
    print("dac_step_pct = %.6g" % (100 * step))
    print("dac_step_up_pct = %.6g" % (100 * step_up))
    codes = choose_codes(amplitudes, step, gain_per_code_up=step_up)

    # BURST AT THE CORNER, CODES HELD
    worst, index, skew, duty = corner_burst(directory, header, netlist, kit, legal, bench, corner_temp, corner_vdd,
                                            codes, "burst")
    if os.environ.get("TRIM_BEFORE"):
        before = corner_burst(directory, header, netlist, kit, legal, bench, corner_temp, corner_vdd,
                              [MID_CODE] * PATHS, "before")[0]
        print("worst_before_dbc = %.6g" % before)

    # MODEL AGAINST TRANSISTORS
    # The model's parameters come from the paths run, so they hold at its temperature and supply.
    if model_corner:
        predicted, predicted_index = model_worst(paths, codes, directory)
        print("model_worst_dbc = %.6g" % predicted)
        print("model_worst_product_mhz = %g" % (predicted_index * 10))
        print("model_error_db = %.6g" % abs(predicted - worst))

    magnitudes = np.abs(amplitudes)
    print("path gain spread before trim %.3f %% (max/min)" % (100 * (magnitudes.max() / magnitudes.min() - 1)))
    for path, code in enumerate(codes):
        print("code%d = %d" % (path, code))
    print("code_margin = %d" % code_margin(codes))
    print("worst_product_mhz = %g" % (index * 10))
    print("worst_dbc = %.6g" % worst)
    # The corner burst's LO under this sample's mismatch, judged by no row
    print("lo_skew_ps = %.6g" % (1e12 * skew))
    print("lo_duty_ps = %.6g" % (1e12 * abs(duty)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
