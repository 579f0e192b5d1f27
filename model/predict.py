import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import params  # noqa: E402
import rawfile  # noqa: E402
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


def main(arguments):
    parser = argparse.ArgumentParser(description="Model parameters from a trim run and the model's worst product")
    parser.add_argument("trim_raw", help="raw file of a trim run (paths alone at code 8, then path 0 at another code)")
    parser.add_argument("--gain-code", type=int, required=True, help="code of path 0 in the last window")
    parser.add_argument("--codes", default="8,8,8,8,8,8", help="codes of the burst to predict")
    parser.add_argument("--full-swing", metavar="RAW:START_NS",
                        help="a run with every path on, for the gain scale and the drain nonlinearity")
    parser.add_argument("--transistors", type=float, help="the transistors' worst product in dBc, for the error")
    parser.add_argument("--write", help="write the parameter file here")
    options = parser.parse_args(arguments)

    codes = [int(code) for code in options.codes.split(",")]
    parameters = params.extract(rawfile.read(options.trim_raw), params.trim_schedule(options.gain_code))
    if options.full_swing:
        raw, start = options.full_swing.rsplit(":", 1)
        parameters = params.full_swing(parameters, rawfile.read(raw), float(start) * 1e-9)
    print(params.describe(parameters))
    if options.write:
        run.write_parameters(options.write, parameters)
    worst, index = predict(parameters, codes)
    print("model_worst_product_mhz = %g" % (index * params.BASEBAND / 1e6))
    print("model_worst_dbc = %.6g" % worst)
    if options.transistors is not None:
        print("model_error_db = %.6g" % abs(worst - options.transistors))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
