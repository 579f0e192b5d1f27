import os
import subprocess
import tempfile

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCES = [os.path.join(ROOT, "model", name) for name in ("tb_run.sv", "wethex.sv")] + [os.path.join(ROOT, "rtl", "seq.sv")]
PATHS = 6
TIMEOUT = 300


class ModelError(RuntimeError):
    pass


def compile_bench(directory):
    """Compile the free-running bench into directory and return the vvp file."""
    target = os.path.join(directory, "tb_run.vvp")
    result = subprocess.run(["iverilog", "-g2012", "-o", target] + SOURCES,
                            capture_output=True, text=True, timeout=TIMEOUT)
    if result.returncode != 0 or not os.path.exists(target):
        raise ModelError("iverilog failed:\n" + result.stdout + result.stderr)
    return target


def write_parameters(path, parameters):
    """Write a parameter file: scalars as they are, per-path lists as name0 to name5."""
    with open(path, "w") as handle:
        for name, value in parameters.items():
            if isinstance(value, (list, tuple, np.ndarray)):
                if len(value) != PATHS:
                    raise ValueError("%s needs %d values, got %d" % (name, PATHS, len(value)))
                for index, item in enumerate(value):
                    handle.write("%s%d %.12g\n" % (name, index, float(item)))
            else:
                handle.write("%s %.12g\n" % (name, float(value)))


def trim_word(codes):
    if len(codes) != PATHS or any(not 0 <= int(code) <= 15 for code in codes):
        raise ValueError("need %d codes from 0 to 15, got %r" % (PATHS, codes))
    return sum(int(code) << (4 * path) for path, code in enumerate(codes))


_compiled = {}


def program_for(directory):
    """The bench compiled once a process, in its own folder."""
    if "program" not in _compiled:
        _compiled["folder"] = tempfile.TemporaryDirectory(dir=directory)
        _compiled["program"] = compile_bench(_compiled["folder"].name)
    return _compiled["program"]


def simulate(parameters=None, codes=(8,) * PATHS, enables=0x3F, stop=400e-9, start=0.0,
             awake=True, extra=(), directory=None):
    """Run the model from the free-running bench and return (time, out) in seconds and volts."""
    program = program_for(directory)
    with tempfile.TemporaryDirectory(dir=directory) as work:
        arguments = ["vvp", "-n", program, "+trim=%06x" % trim_word(codes), "+en=%02x" % enables,
                     "+stop=%.6f" % (stop * 1e9), "+start=%.6f" % (start * 1e9),
                     "+dump=%s" % os.path.join(work, "out.txt")]
        if parameters is not None:
            write_parameters(os.path.join(work, "model.par"), parameters)
            arguments.append("+params=%s" % os.path.join(work, "model.par"))
        if awake:
            arguments.append("+awake")
        arguments += list(extra)
        try:
            result = subprocess.run(arguments, capture_output=True, text=True, timeout=TIMEOUT, cwd=work)
        except subprocess.TimeoutExpired as error:
            raise ModelError("the model ran past %d s" % TIMEOUT) from error
        log = result.stdout + result.stderr
        if result.returncode != 0 or "FATAL" in log.upper() or "error" in log.lower():
            raise ModelError("the model run failed:\n" + log)
        data = np.loadtxt(os.path.join(work, "out.txt"), ndmin=2)
    if data.shape[0] < 2 or data.shape[1] != 2:
        raise ModelError("the model wrote no output")
    return data[:, 0], data[:, 1]


def simulate_schedule(schedule, parameters=None, stop=1.2e-6, extra=(), directory=None):
    """Run the model through a list of (time, enables, codes) steps, from a legal ring with LO0 and LO1 high."""
    with tempfile.TemporaryDirectory(dir=directory) as work:
        path = os.path.join(work, "schedule.txt")
        with open(path, "w") as handle:
            for time, enables, codes in schedule:
                handle.write("%.6f %02x %06x\n" % (time * 1e9, enables, trim_word(codes)))
        first = schedule[0]
        return simulate(parameters, codes=first[2], enables=first[1], stop=stop,
                        extra=["+schedule=%s" % path, "+ring_state=3"] + list(extra), directory=directory)


PER_PATH = ("gain", "compression", "rise", "fall", "delay")


def read_parameters(path):
    """A parameter file back into the form that write_parameters takes."""
    parameters = {}
    lists = {name: [None] * PATHS for name in PER_PATH}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            words = line.split("#", 1)[0].split()
            if not words:
                continue
            if len(words) != 2:
                raise ValueError("%s:%d: expected a name and a value" % (path, number))
            name, value = words[0], float(words[1])
            if name[:-1] in lists and name[-1].isdigit() and int(name[-1]) < PATHS:
                lists[name[:-1]][int(name[-1])] = value
            else:
                parameters[name] = value
    for name, values in lists.items():
        if any(value is not None for value in values):
            if any(value is None for value in values):
                raise ValueError("%s: %s is not given for every path" % (path, name))
            parameters[name] = values
    return parameters
