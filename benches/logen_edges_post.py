import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "model"))

import burst_post  # noqa: E402
import params as model_params  # noqa: E402
import rawfile  # noqa: E402
import stress  # noqa: E402

RAW = "logen_edges.raw"
WINDOW_PERIODS = 2


def measure(directory):
    """Largest LO edge offset and duty error over the deck's settled window, with a note of every line."""
    deck = stress.deck_params(os.path.join(directory, "run.sp"))
    if "t_settle" not in deck:
        raise KeyError("the deck sets no .param t_settle")
    vectors = rawfile.read(os.path.join(directory, RAW))
    time = vectors["time"]
    start = deck["t_settle"]
    stop = start + WINDOW_PERIODS * model_params.LO_PERIOD
    if time[-1] < stop:
        raise ValueError("the run ends at %.4g s, before its window ends at %.4g s" % (time[-1], stop))

    # Each line at half its own high level, against LO0's rising edge
    lines = [rawfile.node(vectors, "lo%d" % phase) for phase in range(model_params.PATHS)]
    rises, falls = model_params.lo_offsets(time, lines, start, stop)
    skew, duty = model_params.lo_budget(rises, falls)
    figures = {"lo_offset_ps": 1e12 * skew, "lo_duty_ps": 1e12 * abs(duty)}
    notes = ["LO rising-edge offsets %s ps" % " ".join("%+.2f" % (1e12 * rise) for rise in rises),
             "LO falling-edge offsets %s ps" % " ".join("%+.2f" % (1e12 * fall) for fall in falls),
             "LO duty errors %s ps" % " ".join("%+.2f" % (1e12 * (fall - rise)) for rise, fall in zip(rises, falls))]
    return figures, notes


def main():
    return burst_post.report(measure, "logen_edges_post.py")


if __name__ == "__main__":
    sys.exit(main())
