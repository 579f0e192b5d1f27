import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "model"))

import params as model_params  # noqa: E402
import rawfile  # noqa: E402
import spectrum  # noqa: E402
import stress  # noqa: E402
import wakeup  # noqa: E402

BASEBAND = 10e6
WANTED_BIN = 9           # fLO + fBB
BINS = 34                # DC to 4 fLO + fBB
SIDEBANDS = {5: 39, 7: 57}  # 5 fLO - fBB and 7 fLO + fBB, left to the external filter
LOAD_OHMS = 100.0
CHOKE_HENRY = 1e-6
LO_PERIOD = 12.5e-9
SLEEP_CLEAR = 30e-9       # PD reaches the sequencer through a filter of about 10 ns
ENVELOPE_WINDOW = 100e-9 / 3  # nulls 2 fLO+2fBB and the 30 MHz grid (image, 5th LO sideband, clock)


def moving_average(time, value, width, step=10e-12):
    grid = np.arange(time[0], time[-1], step)
    uniform = np.interp(grid, time, value)
    count = max(1, int(round(width / step)))
    kernel = np.ones(count) / count
    return grid, np.convolve(uniform, kernel, mode="same")


def mode_change(vectors, start, stop, envelope):
    """Peak choke L di/dt of the common-mode current and drain excursion beyond the burst envelope."""
    time = vectors["time"]
    common = (vectors["i(vchokep)"] + vectors["i(vchoken)"]) / 2
    grid, smooth = moving_average(time, common, LO_PERIOD)
    slope = np.gradient(smooth, grid)
    inside = (grid >= start) & (grid <= stop)
    didt = CHOKE_HENRY * float(np.max(np.abs(slope[inside])))
    window = (time >= start) & (time <= stop)
    drains = np.concatenate((rawfile.node(vectors, "outp")[window], rawfile.node(vectors, "outn")[window]))
    excursion = max(float(drains.max()) - envelope[1], envelope[0] - float(drains.min()), 0.0)
    return didt, excursion


def load(directory):
    """Deck timing, saved vectors, differential output and its spectrum in the burst window."""
    params = stress.deck_params(os.path.join(directory, "run.sp"))
    for name in ("t_release", "t_window", "t_pd"):
        if name not in params:
            raise KeyError("the deck sets no .param %s" % name)
    vectors = rawfile.read(os.path.join(directory, "burst.raw"))
    differential = rawfile.node(vectors, "outp") - rawfile.node(vectors, "outn")
    amplitudes = spectrum.bins(vectors["time"], differential, params["t_window"], 1 / BASEBAND,
                               max(SIDEBANDS.values()) + 1)
    return params, vectors, differential, amplitudes


def wake_envelope(time, differential, params, stop):
    """Wanted-sideband amplitude from just before PD falls until stop."""
    start = max(time[0], params["t_release"] - ENVELOPE_WINDOW)
    return wakeup.envelope(time, differential, WANTED_BIN * BASEBAND, ENVELOPE_WINDOW, start, stop)


def check_sleep(vectors, params):
    """The run must start asleep, wake at PD release and be asleep again at its end."""
    time = vectors["time"]
    sleep = rawfile.node(vectors, "xdut.sleep")
    high = 0.9 * rawfile.node(vectors, "vdd")
    before = params["t_release"] - 1e-9
    if not np.interp(before, time, sleep) > np.interp(before, time, high):
        raise ValueError("SLEEP is not high at PD release, the lead-in is too short")
    awake = (time > params["t_release"] + SLEEP_CLEAR) & (time < params["t_pd"])
    if np.any(sleep[awake] > high[awake]):
        raise ValueError("SLEEP is high during the burst")
    if not sleep[-1] > high[-1]:
        raise ValueError("SLEEP has not risen by the end of the run")


def measure(directory):
    deck = os.path.join(directory, "run.sp")
    params, vectors, differential, amplitudes = load(directory)
    time = vectors["time"]
    outp = rawfile.node(vectors, "outp")
    outn = rawfile.node(vectors, "outn")
    period = 1 / BASEBAND
    figures = {}
    check_sleep(vectors, params)

    # SPECTRUM
    worst, index = spectrum.worst_product(amplitudes[:BINS], WANTED_BIN)
    figures["worst_dbc"] = worst
    figures["worst_product_mhz"] = index * BASEBAND / 1e6
    figures["wanted_dbm"] = spectrum.dbm(abs(amplitudes[WANTED_BIN]), LOAD_OHMS)

    # OUTSIDE THE JUDGED WINDOW
    # The 5th and 7th LO sidebands, printed for the external filter and judged by no row
    for order, index in SIDEBANDS.items():
        figures["sideband%d_dbc" % order] = spectrum.level_dbc(amplitudes, index, WANTED_BIN)

    # WAKE-UP
    centres, amplitude = wake_envelope(time, differential, params, params["t_pd"])
    figures["wakeup_ns"] = 1e9 * wakeup.settling_time(
        centres, amplitude, abs(amplitudes[WANTED_BIN]), params["t_release"])

    # POWER
    window = (time >= params["t_window"]) & (time <= params["t_window"] + period)
    supply = -rawfile.node(vectors, "vdd") * vectors["i(vsupply)"]
    figures["power_mw"] = 1e3 * np.trapezoid(supply[window], time[window]) / (time[window][-1] - time[window][0])

    # LO EDGES
    # Each line at half its own high level, averaged over the window's eight LO periods.
    lines = [rawfile.node(vectors, "xdut.lo%d" % phase) for phase in range(model_params.PATHS)]
    rises, falls = model_params.lo_offsets(time, lines, params["t_window"], params["t_window"] + period)
    skew, duty = model_params.lo_budget(rises, falls)
    figures["lo_skew_ps"] = 1e12 * skew
    figures["lo_duty_ps"] = 1e12 * abs(duty)

    # MODE CHANGES
    drains = np.concatenate((outp[window], outn[window]))
    envelope = (float(drains.min()), float(drains.max()))
    figures["wake_didt_v"], figures["wake_excursion_v"] = mode_change(
        vectors, params["t_release"], params["t_window"], envelope)
    figures["pd_didt_v"], figures["pd_excursion_v"] = mode_change(
        vectors, params["t_pd"], time[-1], envelope)

    # DEVICE VOLTAGES
    subckts, top = stress.read_netlist(deck, root=os.environ.get("ROOT"))
    found = stress.devices(subckts, top)
    notes = []
    for kind in ("1v8", "5v0"):
        volts, device, pair, at = stress.worst(vectors, found, kind)
        figures["stress_%s_v" % kind] = volts
        notes.append("worst %s device %s, terminals %s, %.4f V at %.3f ns" % (kind, device, pair, volts, at * 1e9))
    notes.append("LO duty errors %s ps, rising-edge offsets %s ps" % (
        " ".join("%+.1f" % (1e12 * (fall - rise)) for rise, fall in zip(rises, falls)),
        " ".join("%+.1f" % (1e12 * rise) for rise in rises)))
    return figures, notes


def report(measure_run, script):
    """Measure the run folder that signoff names (or the first argument) and print its notes and figures."""
    directory = os.environ.get("SIGNOFF_DIR") or (sys.argv[1] if len(sys.argv) > 1 else None)
    if not directory:
        print("usage: %s RUN_DIRECTORY (or SIGNOFF_DIR)" % script, file=sys.stderr)
        return 2
    figures, notes = measure_run(directory)
    for note in notes:
        print(note)
    for name, value in figures.items():
        print("%s = %.6g" % (name, value))
    return 0


def main():
    return report(measure, "burst_post.py")


if __name__ == "__main__":
    sys.exit(main())
