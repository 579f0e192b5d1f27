import argparse
import math
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))

import params  # noqa: E402
import predict  # noqa: E402
import run  # noqa: E402
import spectrum  # noqa: E402
from trim import choose_codes  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DOCUMENT = os.path.join(ROOT, "doc", "model.rst")
SAMPLES = [os.path.join(ROOT, "model", "params", "tt_sample%d.par" % sample) for sample in (1, 2)]
FIFTH, SEVENTH = 39, 57      # 5fLO - fBB and 7fLO + fBB


def record(name, command, text):
    """Put text between the '.. begin name' and '.. end name' comments of doc/model.rst."""
    with open(DOCUMENT) as handle:
        document = handle.read()
    pattern = re.compile(r"(\.\. begin %s\n).*?(\.\. end %s\n)" % (name, name), re.S)
    if not pattern.search(document):
        raise ValueError("doc/model.rst has no place for %s" % name)
    block = "\n``%s``\n\n%s\n\n" % (command, text.rstrip())
    with open(DOCUMENT, "w") as handle:
        handle.write(pattern.sub(lambda match: match.group(1) + block + match.group(2), document))
    print(block)


def table(header, rows):
    widths = [max(len(str(item)) for item in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(str(item).ljust(width) for item, width in zip(header, widths)), rule]
    lines += ["  ".join(str(item).ljust(width) for item, width in zip(row, widths)) for row in rows]
    lines.append(rule)
    return "\n".join(lines)


# LONG SPECTRA
def long_spectrum(parameters, periods):
    if periods < 2:
        raise ValueError("a long spectrum needs at least two baseband periods, for bins off the 10 MHz grid")
    settle = predict.SETTLE
    time, out = run.simulate(parameters, stop=settle + periods * params.WINDOW + 5e-9, start=settle - 5e-9)
    count = 64 * periods
    amplitudes = spectrum.bins(time, out, settle, periods * params.WINDOW, count, samples=8192 * periods)
    wanted = abs(amplitudes[params.WANTED_BIN * periods])

    def level(index):
        return 20 * math.log10(max(abs(amplitudes[index]), 1e-30) / wanted)

    on_grid = [index for index in range(0, count, periods) if index != params.WANTED_BIN * periods]
    inside = [index for index in on_grid if index < params.BINS * periods]
    off_grid = [index for index in range(1, count) if index % periods]
    worst_inside = max(inside, key=level)
    return [
        "%.2f" % level(FIFTH * periods),
        "%.2f" % level(SEVENTH * periods),
        "%.1f (%d MHz)" % (level(worst_inside), worst_inside // periods * 10),
        "%.1f" % max(level(index) for index in off_grid),
    ]


def spectra(options):
    cases = [("ideal paths", None)] + [("tt sample %d" % sample, run.read_parameters(path))
                                      for sample, path in enumerate(SAMPLES, 1)]
    rows = [[name] + long_spectrum(parameters, options.periods) for name, parameters in cases]
    ideal = ["reference", "%.2f" % (20 * math.log10(1 / 5)), "%.2f" % (20 * math.log10(1 / 7)), "", ""]
    text = table(["Parameters", "5fLO-fBB (dBc)", "7fLO+fBB (dBc)", "Worst, DC to 330 MHz (dBc)",
                  "Highest bin off the 10 MHz grid (dBc)"], rows + [ideal])
    record("spectra", "make model-spectra  # python3 model/sweeps.py spectra --periods %d" % options.periods,
           "%d baseband periods after 200 ns of settling, 1 MHz bins from DC to 640 MHz.\n\n%s" % (options.periods, text))


# TRIM YIELD
def spread(samples):
    """Standard deviations across paths, pooled over the samples: relative gain, edge and delay times."""
    gains, rises, falls, delays = [], [], [], []
    for parameters in samples:
        gain = np.asarray(parameters["gain"])
        gains += list(gain / gain.mean() - 1)
        for name, store in (("rise", rises), ("fall", falls), ("delay", delays)):
            values = np.asarray(parameters[name])
            store += list(values - values.mean())
    return {name: float(np.std(values, ddof=1))
            for name, values in (("gain", gains), ("rise", rises), ("fall", falls), ("delay", delays))}


def draw(base, sigma, generator, scale):
    parameters = dict(base)
    parameters["gain"] = list(np.mean(base["gain"]) * (1 + scale * sigma["gain"] * generator.standard_normal(6)))
    for name in ("rise", "fall", "delay"):
        parameters[name] = list(scale * sigma[name] * generator.standard_normal(6))

    # Wide draws can put an edge ahead of its clock edge, which the model refuses.
    earliest = min(min(rise, fall) + delay for rise, fall, delay
                   in zip(parameters["rise"], parameters["fall"], parameters["delay"]))
    parameters["lo_delay"] = max(base.get("lo_delay", 150e-12), 20e-12 - earliest)
    return parameters


def trim_codes(parameters):
    """The production trim on the model: each path's wanted amplitude alone, at code 8."""
    amplitudes = []
    for path in range(6):
        width = 2 * params.CLOCK_PERIOD + parameters["fall"][path] - parameters["rise"][path]
        x = parameters["compression"][path] * params.DIFFERENTIAL_AMPLITUDE ** 2 / 4
        amplitudes.append(parameters["gain"][path] * (1 - 3 * x) * params.fundamental(width))
    return choose_codes(amplitudes, parameters["dac_step"])


def trim_yield(options):
    samples = [run.read_parameters(path) for path in SAMPLES]
    sigma = spread(samples)
    base = dict(samples[0])
    generator = np.random.default_rng(options.seed)
    rows = []
    for scale in options.scales:
        before, after = [], []
        for _ in range(options.draws):
            parameters = draw(base, sigma, generator, scale)
            before.append(predict.predict(parameters, [8] * 6)[0])
            after.append(predict.predict(parameters, trim_codes(parameters))[0])
        before, after = np.array(before), np.array(after)
        rows.append(["%g" % scale,
                     "%.1f" % (100 * np.mean(before <= -30)), "%.1f" % (100 * np.mean(before <= -40)),
                     "%.1f" % (100 * np.mean(after <= -30)), "%.1f" % (100 * np.mean(after <= -40)),
                     "%.1f" % np.median(after), "%.1f" % after.max()])
    text = table(["Spread", "Before, <= -30 (%)", "Before, <= -40 (%)", "After, <= -30 (%)",
                  "After, <= -40 (%)", "After, median (dBc)", "After, worst (dBc)"], rows)
    note = ("%d draws a row, seed %d. Spread 1 draws path gain (sigma %.3f %%), LO rising and falling "
            "offsets (sigma %.2f and %.2f ps) and path delay (sigma %.2f ps) independently a path, from the "
            "spread across paths in the two tt samples; the other rows scale every sigma. The base is tt "
            "sample 1 with its drain nonlinearity."
            % (options.draws, options.seed, 100 * sigma["gain"], 1e12 * sigma["rise"], 1e12 * sigma["fall"],
               1e12 * sigma["delay"]))
    record("yield", "make model-yield  # python3 model/sweeps.py yield --draws %d --seed %d --scales %s"
           % (options.draws, options.seed, " ".join("%g" % scale for scale in options.scales)),
           note + "\n\n" + text)


# SUPPLY AND TEMPERATURE
def corners(options):
    wanted = ["ss_cold", "ss_hot", "ff_hot"]
    missing = [name for name in wanted
               if not os.path.exists(os.path.join(ROOT, "model", "params", name + ".par"))]
    if missing:
        record("corners", "make model-corners  # python3 model/sweeps.py corners",
               "Not run: there are no model parameters at %s yet; make model-params makes them." % ", ".join(missing))
        return 1
    rows = []
    for name in wanted:
        parameters = run.read_parameters(os.path.join(ROOT, "model", "params", name + ".par"))
        rows.append([name] + long_spectrum(parameters, options.periods))
    record("corners", "make model-corners  # python3 model/sweeps.py corners --periods %d" % options.periods,
           table(["Corner", "5fLO-fBB (dBc)", "7fLO+fBB (dBc)", "Worst, DC to 330 MHz (dBc)",
                  "Highest bin off the grid (dBc)"], rows))
    return 0


def install_parameters(options):
    """Copy the model.par of each corner run into model/params with a header that names its run."""
    for pair in options.runs:
        name, _, folder = pair.partition("=")
        source = os.path.join(folder, "model.par")
        if not name or not os.path.exists(source):
            raise SystemExit("no model.par for %r in %s" % (name, folder))
        run.read_parameters(source)
        target = os.path.join(ROOT, "model", "params", name + ".par")
        with open(source) as body, open(target, "w") as handle:
            handle.write("# %s: the model's parameters from a paths run of the trim bench at the corner's own\n"
                         "# temperature and supply, nominal devices, extracted core; generated by make model-params\n"
                         "# (TRIM_AT_CORNER=1, then python3 model/sweeps.py params) from %s\n" % (name, source))
            handle.write(body.read())
        print("wrote %s" % target)
    return 0


def main(arguments):
    parser = argparse.ArgumentParser(description="Long runs of the real-number model")
    commands = parser.add_subparsers(dest="command", required=True)
    long_runs = commands.add_parser("spectra")
    long_runs.add_argument("--periods", type=int, default=10)
    sweep = commands.add_parser("yield")
    sweep.add_argument("--draws", type=int, default=300)
    sweep.add_argument("--seed", type=int, default=7)
    sweep.add_argument("--scales", type=float, nargs="+", default=[1.0, 3.0, 10.0])
    corner_runs = commands.add_parser("corners")
    corner_runs.add_argument("--periods", type=int, default=10)
    install = commands.add_parser("params")
    install.add_argument("runs", nargs="+", metavar="NAME=RUN_FOLDER")
    options = parser.parse_args(arguments)
    if options.command == "spectra":
        return spectra(options) or 0
    if options.command == "yield":
        return trim_yield(options) or 0
    if options.command == "params":
        return install_parameters(options)
    return corners(options)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
