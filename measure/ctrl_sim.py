# Control logic testbench and reset test

import argparse
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "pocnpath_ctrl.sv"
MODEL = ROOT / "model" / "pocnpath_model.sv"
BENCH = ROOT / "tests" / "ctrl" / "ctrl_tb.sv"
RESET_BENCH = ROOT / "tests" / "ctrl" / "ctrl_reset_tb.sv"


class BenchError(Exception):
    pass


def read_count(text, name):
    """The count printed once as 'name = N' in a simulator log."""
    if re.search(r"time-out after \d+ cycles", text):
        raise BenchError(f"{name}: the testbench hit its cycle limit")
    values = re.findall(rf"^{re.escape(name)} = (.*)$", text, re.MULTILINE)
    if len(values) != 1:
        raise BenchError(f"{name}: expected one line, found {len(values)}")
    if not re.fullmatch(r"\d+", values[0].strip()):
        raise BenchError(f"{name}: not a count: {values[0]!r}")
    return int(values[0])


def simulate(sources, top, folder):
    """Compile with Icarus and run, returning the log."""
    for source in sources:
        if not Path(source).is_file():
            raise BenchError(f"missing source {source}")
    image = Path(folder) / f"{top}.vvp"
    compile_run = subprocess.run(
        ["iverilog", "-g2012", "-Wall", "-s", top, "-o", str(image)] + [str(s) for s in sources],
        capture_output=True, text=True)
    if compile_run.returncode != 0:
        raise BenchError(f"{top} does not compile:\n{compile_run.stdout}{compile_run.stderr}")
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=folder)
    log = run.stdout + run.stderr

    # Echo the progress, leaving the figure lines to the summary
    for line in log.splitlines():
        if not re.match(r"\w+ = ", line):
            print(f"  {line}", flush=True)
    if run.returncode != 0:
        raise BenchError(f"{top} stopped with exit code {run.returncode}")
    return log


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--model", default=str(MODEL), help="filter model source")
    parser.add_argument("--rtl", default=str(RTL), help="controller source")
    args = parser.parse_args(argv)
    try:
        with tempfile.TemporaryDirectory(prefix="ctrl_sim_") as folder:
            # Run the testbench on the model
            print("ctrl_sim: testbench on the filter model", flush=True)
            log = simulate([args.rtl, BENCH, args.model], "ctrl_tb", folder)
            failures = read_count(log, "failures")

            # Run the reset test
            print("ctrl_sim: reset test", flush=True)
            log = simulate([args.rtl, RESET_BENCH], "ctrl_reset_tb", folder)
            unknown = read_count(log, "unknown_outputs")
    except (BenchError, OSError) as error:
        print(f"ctrl_sim: {error}", file=sys.stderr)
        return 1
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
