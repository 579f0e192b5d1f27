import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import params  # noqa: E402
import run  # noqa: E402
import spectrum  # noqa: E402

# The model starts with the bias at full and the ring legal within 5 clocks.
# The load settles with 2 uH over about 95 ohm (21 ns), so 200 ns is ample.
SETTLE = 200e-9


def spectrum_of(parameters, codes, directory=None):
    """Bins 0 to 33 of the model's output over one baseband period, all paths on."""
    time, out = run.simulate(parameters, codes=codes, stop=SETTLE + params.WINDOW + 5e-9, start=SETTLE - 5e-9,
                             directory=directory)
    return spectrum.bins(time, out, SETTLE, params.WINDOW, params.BINS)


def predict(parameters, codes, directory=None):
    """Worst product DC to 4fLO+fBB in dBc and its bin, as benches/spectrum.worst_product defines it."""
    return spectrum.worst_product(spectrum_of(parameters, codes, directory), params.WANTED_BIN)
