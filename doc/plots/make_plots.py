import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import burst_post  # noqa: E402


def finish(figure, axis, xlabel, ylabel, title, name):
    axis.set_xlabel(xlabel)
    axis.set_ylabel(ylabel)
    axis.set_title(title)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(os.path.join(os.path.dirname(os.path.abspath(__file__)), name))


def main(spectrum_directory, spectrum_label, wakeup_directory, wakeup_label):
    _, _, _, amplitudes = burst_post.load(spectrum_directory)
    levels = 20 * np.log10(np.maximum(np.abs(amplitudes), 1e-12) / abs(amplitudes[burst_post.WANTED_BIN]))

    # SPECTRUM
    figure, axis = plt.subplots(figsize=(6, 3), dpi=100)
    frequencies = 10 * np.arange(burst_post.BINS)
    axis.vlines(frequencies, -90, levels, color="tab:blue")
    axis.axhline(-30, color="tab:red", linestyle="--", linewidth=1)
    axis.set_ylim(-90, 5)
    finish(figure, axis, "frequency (MHz)", "level (dBc)", "Output spectrum, %s" % spectrum_label, "spectrum.png")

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
           "Wake-up and power-down, %s" % wakeup_label, "wakeup.png")


if __name__ == "__main__":
    if len(sys.argv) != 5:
        sys.exit("usage: make_plots.py SPECTRUM_RUN LABEL WAKEUP_RUN LABEL")
    main(*sys.argv[1:])
