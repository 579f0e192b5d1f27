import argparse
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import burst_post  # noqa: E402

sys.path.insert(0, os.path.join(ROOT, "model"))

import run as model_run  # noqa: E402
import spectrum  # noqa: E402


COMMITTED = os.path.dirname(os.path.abspath(__file__))
BUILT = os.path.join(ROOT, "build", "plots")


def finish(figure, axis, xlabel, ylabel, title, name, folder):
    axis.set_xlabel(xlabel)
    axis.set_ylabel(ylabel)
    axis.set_title(title)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    os.makedirs(folder, exist_ok=True)
    figure.savefig(os.path.join(folder, name))
    print("wrote %s" % os.path.join(folder, name))


def burst_plots(spectrum_directory, spectrum_label, wakeup_directory, wakeup_label, folder):
    _, _, _, amplitudes = burst_post.load(spectrum_directory)
    levels = 20 * np.log10(np.maximum(np.abs(amplitudes), 1e-12) / abs(amplitudes[burst_post.WANTED_BIN]))

    # SPECTRUM
    # The judged window ends at 4 fLO + fBB; the 5th and 7th sidebands lie beyond it.
    figure, axis = plt.subplots(figsize=(6, 3), dpi=100)
    frequencies = 10 * np.arange(len(amplitudes))
    axis.vlines(frequencies, -90, levels, color="tab:blue")
    axis.axhline(-30, color="tab:red", linestyle="--", linewidth=1)
    axis.axvline(10 * (burst_post.BINS - 1) + 5, color="tab:gray", linestyle=":", linewidth=1)
    axis.set_ylim(-90, 5)
    finish(figure, axis, "frequency (MHz)", "level (dBc)", "Output spectrum, %s" % spectrum_label,
           "spectrum.png", folder)

    # WAKE-UP
    params, vectors, differential, _ = burst_post.load(wakeup_directory)
    time = vectors["time"]
    centres, amplitude = burst_post.wake_envelope(time, differential, params, time[-1])
    figure, axis = plt.subplots(figsize=(6, 3), dpi=100)
    power = 10 * np.log10(np.maximum(amplitude, 1e-6) ** 2 / (2 * burst_post.LOAD_OHMS) / 1e-3)
    axis.plot((centres - params["t_release"]) * 1e9, power, color="tab:blue")
    axis.axvline(200, color="tab:red", linestyle="--", linewidth=1)
    axis.set_ylim(-30, 10)
    finish(figure, axis, "time after PD falls (ns)", "90 MHz output (dBm)",
           "Wake-up and power-down, %s" % wakeup_label, "wakeup.png", folder)


def model_plots(folder):
    # SIDEBANDS
    # One baseband period of the model on tt sample 1's parameters, bins to 630 MHz
    parameters = model_run.read_parameters(os.path.join(ROOT, "model", "params", "tt_sample1.par"))
    settle = 200e-9
    time, out = model_run.simulate(parameters, stop=settle + 105e-9, start=settle - 5e-9)
    amplitudes = spectrum.bins(time, out, settle, 100e-9, 64)
    levels = 20 * np.log10(np.maximum(np.abs(amplitudes), 1e-12) / abs(amplitudes[burst_post.WANTED_BIN]))
    figure, axis = plt.subplots(figsize=(6, 3), dpi=100)
    axis.vlines(10 * np.arange(64), -100, levels, color="tab:blue")
    axis.axvline(335, color="tab:gray", linestyle=":", linewidth=1)
    axis.set_ylim(-100, 5)
    finish(figure, axis, "frequency (MHz)", "level (dBc)", "Model spectrum to 630 MHz, tt sample 1", "sidebands.png",
           folder)

    # TRIM YIELD
    text = open(os.path.join(ROOT, "doc", "model.rst")).read()
    block = text[text.index(".. begin yield"):text.index(".. end yield")]
    rows = [line.split() for line in block.splitlines() if re.match(r"^\d+\s+\d", line)]
    if not rows:
        raise ValueError("no yield rows in doc/model.rst")
    spreads = [row[0] for row in rows]
    before = [float(row[2]) for row in rows]
    after = [float(row[4]) for row in rows]
    figure, axis = plt.subplots(figsize=(6, 3), dpi=100)
    positions = np.arange(len(rows))
    axis.bar(positions - 0.2, before, 0.4, label="before trim")
    axis.bar(positions + 0.2, after, 0.4, label="after trim")
    axis.set_xticks(positions, ["%sx" % spread for spread in spreads])
    axis.legend()
    finish(figure, axis, "mismatch spread against the measured one", "parts at or below -40 dBc (%)",
           "Trim yield, model, 300 draws", "trim_yield.png", folder)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--model", action="store_true", help="the model's sideband and trim-yield plots")
    parser.add_argument("--update", action="store_true", help="write into doc/plots instead of build/plots")
    parser.add_argument("runs", nargs="*", metavar="RUN LABEL",
                        help="burst run folder and label for the spectrum, then for the wake-up")
    arguments = parser.parse_args()
    folder = COMMITTED if arguments.update else BUILT
    if arguments.model:
        if arguments.runs:
            parser.error("--model takes no run folders")
        model_plots(folder)
        return
    if len(arguments.runs) != 4:
        parser.error("give SPECTRUM_RUN LABEL WAKEUP_RUN LABEL")
    burst_plots(*arguments.runs, folder)


if __name__ == "__main__":
    main()
