import os
import re
import subprocess
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCES = [os.path.join(ROOT, "model", "wethex.sv"), os.path.join(ROOT, "rtl", "seq.sv")]
RAMPS = ("tt", "ss_cold", "ss_hot", "ff_hot")
COMPILE_TIMEOUT = 120
RUN_TIMEOUT = 300
FAILURES = re.compile(r"^failures = (\d+)\s*$", re.M)


class BenchError(RuntimeError):
    pass


def build(name, directory):
    program = os.path.join(directory, name + ".vvp")
    try:
        result = subprocess.run(["iverilog", "-g2012", "-I", os.path.join(ROOT, "model"), "-o", program,
                                 os.path.join(ROOT, "model", name + ".sv")] + SOURCES,
                                capture_output=True, text=True, timeout=COMPILE_TIMEOUT)
    except subprocess.TimeoutExpired as error:
        raise BenchError("%s: iverilog ran past %d s" % (name, COMPILE_TIMEOUT)) from error
    if result.returncode != 0 or not os.path.exists(program):
        raise BenchError("%s: iverilog failed\n%s%s" % (name, result.stdout, result.stderr))
    return program


def run(program, directory, plusargs):
    """Run one compiled bench and return its failure count and log."""
    try:
        result = subprocess.run(["vvp", "-n", program] + list(plusargs), capture_output=True, text=True,
                                timeout=RUN_TIMEOUT, cwd=directory)
    except subprocess.TimeoutExpired as error:
        raise BenchError("%s ran past %d s" % (program, RUN_TIMEOUT)) from error
    log = result.stdout + result.stderr
    counts = FAILURES.findall(result.stdout)
    if result.returncode != 0 or "FATAL" in log.upper() or len(counts) != 1:
        raise BenchError("%s: no failure count (exit %d)\n%s" % (program, result.returncode, log))
    return int(counts[0]), log


def runs():
    """Each bench run as (label, bench, plusargs): the sequence at each corner's ramps, then the reset test."""
    for ramp in RAMPS:
        yield "sequence %s" % ramp, "tb_logic", ["+params=%s" % os.path.join(ROOT, "model", "ramps", ramp + ".par")]
    yield "reset", "tb_reset", []


def main(arguments):
    total = 0
    with tempfile.TemporaryDirectory(dir=os.environ.get("SIGNOFF_DIR")) as directory:
        try:
            programs = {name: build(name, directory) for name in ("tb_logic", "tb_reset")}
            for label, name, plusargs in runs():
                count, log = run(programs[name], directory, plusargs + arguments)
                for line in log.splitlines():
                    if not line.startswith("failures") and "$finish" not in line:
                        print("%s: %s" % (label, line))
                total += count
        except BenchError as error:
            print("logic bench error: %s" % error, file=sys.stderr)
            return 1
    print("failures = %d" % total)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
