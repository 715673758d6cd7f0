# Production trim search and trimmed filter run

import argparse
import math
import re
import subprocess
import sys
from pathlib import Path

from .spice_run import BENCHES, SpiceError, bench_deck, run_environment, run_ngspice

CODES = tuple(range(8))
NOMINAL_CODE = 3

# Held-phase pole of one bank at the nominal code, tt with typical passives,
# 27 C and 1.2 V (benches/trim_search.sp on the schematic, commit f381f51). The search picks
# the code that brings a part's own pole nearest to it.
TARGET_POLE_HZ = 5.488e6

TRIM_LINE = "xtrim trim0 trim1 trim2 vdd 0 trim_code"


class TrimError(SpiceError):
    pass


def parse_poles(text):
    """Pole of every code from the search deck's output."""
    poles = {}
    for line in text.splitlines():
        match = re.match(r"\s*pole(\d)_hz\s*=\s*(\S+)", line)
        if match:
            try:
                poles[int(match.group(1))] = float(match.group(2))
            except ValueError:
                raise TrimError(f"unreadable pole: {line.strip()}")
    missing = [code for code in CODES if code not in poles]
    if missing:
        raise TrimError(f"the search printed no pole for code {missing}")
    if any(not pole > 0 or not math.isfinite(pole) for pole in poles.values()):
        raise TrimError(f"a pole is not a positive number: {poles}")
    return poles


def check_operating_point(log):
    """Refuse a search whose operating point fell back to a transient one."""
    if re.search(r"(?i)transient op started|source stepping failed", log):
        raise TrimError("the search's operating point did not converge and fell back to a transient one")


def choose_code(poles, target=TARGET_POLE_HZ):
    """Code whose pole lies nearest the target on a log scale."""
    return min(poles, key=lambda code: (abs(math.log(poles[code] / target)), code))


def signoff_deck(template, header, netlist, code=None, stop=None):
    """A bench deck with the run's models and cells, optionally at another trim code and stop time."""
    def take_code(body):
        if body.count(TRIM_LINE) != 1:
            raise TrimError(f"{template} must hold exactly one line '{TRIM_LINE}'")
        return body.replace(TRIM_LINE, f"{TRIM_LINE} code={code}")
    return bench_deck(template, header, netlist, stop, take_code if code is not None else None)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Choose the C_d trim code at 27 C and 1.2 V, then run a filter bench with it")
    parser.add_argument("--deck", required=True, help="filter bench deck holding the trim_code line")
    parser.add_argument("--stop", help="another stop time for the filter deck's transient, such as 620n")
    parser.add_argument("measure", nargs=argparse.REMAINDER, help="arguments of measure.tones after --")
    args = parser.parse_args(argv)
    try:
        folder, header, netlist = run_environment()
    except SpiceError as error:
        print(f"trim: {error}", file=sys.stderr)
        return 2
    measure = [word for word in args.measure if word != "--"]
    try:
        # Search the code at 27 C and 1.2 V
        output = run_ngspice(signoff_deck(BENCHES / "trim_search.sp", header, netlist), folder, "search", "trim")
        check_operating_point((folder / "search.log").read_text())
        poles = parse_poles(output)
        code = choose_code(poles)
        print(f"code = {code}")
        print(f"pole_mhz = {poles[code] / 1e6:.4f}")
        print(f"nominal_pole_mhz = {poles[NOMINAL_CODE] / 1e6:.4f}")

        # Run the filter at the corner with that code
        run_ngspice(signoff_deck(Path(args.deck).resolve(), header, netlist, code, args.stop), folder, "filter", "trim")
    except SpiceError as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    done = subprocess.run([sys.executable, "-m", "measure.tones", *measure], cwd=Path(__file__).resolve().parent.parent)
    return done.returncode


if __name__ == "__main__":
    sys.exit(main())
