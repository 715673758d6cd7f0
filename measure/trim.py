# Production trim search and trimmed filter run

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

CODES = tuple(range(8))
NOMINAL_CODE = 3

# Held-phase pole of one bank at the nominal code, tt with typical passives,
# 27 C and 1.2 V (benches/trim_search.sp on the schematic, commit f381f51). The search picks
# the code that brings a part's own pole nearest to it.
TARGET_POLE_HZ = 5.488e6

TRIM_LINE = "xtrim trim0 trim1 trim2 vdd 0 trim_code"
BENCHES = Path(__file__).resolve().parent.parent / "benches"


class TrimError(Exception):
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


def resolve_includes(text, folder):
    """Make every relative .include of a project deck absolute."""
    def absolute(match):
        path = Path(match.group(2))
        if not path.is_absolute():
            path = (folder / path).resolve()
        return f"{match.group(1)}{path}"
    return re.sub(r"(?im)^(\.include\s+)(\S+)", absolute, text)


def signoff_deck(template, header, netlist, code=None, stop=None):
    """A bench deck with the run's models and cells, optionally at another trim code and stop time."""
    lines = template.read_text().splitlines()
    body = "\n".join(lines[1:])
    if stop is not None:
        body, count = re.subn(r"(?m)^(tran\s+\S+\s+)\S+", lambda match: f"{match.group(1)}{stop}", body)
        if count != 1:
            raise TrimError(f"{template} must hold exactly one tran line")
    if code is not None:
        if body.count(TRIM_LINE) != 1:
            raise TrimError(f"{template} must hold exactly one line '{TRIM_LINE}'")
        body = body.replace(TRIM_LINE, f"{TRIM_LINE} code={code}")
    body = resolve_includes(body, template.parent)
    return f"{lines[0]}\n.include {header}\n.include {netlist}\n{body}\n"


def run_ngspice(deck, folder, name):
    path = folder / f"{name}.sp"
    path.write_text(deck)
    print(f"trim: running {name}", flush=True)
    done = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or re.search(r"(?im)^\s*error|simulation interrupted|timestep too small", done.stdout + done.stderr):
        raise TrimError(f"{name} failed, see {folder / (name + '.log')}")
    return done.stdout


def main(argv=None):
    parser = argparse.ArgumentParser(description="Choose the C_d trim code at 27 C and 1.2 V, then run a filter bench with it")
    parser.add_argument("--deck", required=True, help="filter bench deck holding the trim_code line")
    parser.add_argument("--stop", help="another stop time for the filter deck's transient, such as 620n")
    parser.add_argument("measure", nargs=argparse.REMAINDER, help="arguments of measure.tones after --")
    args = parser.parse_args(argv)
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        print(f"trim: {missing} is not set", file=sys.stderr)
        return 2
    measure = [word for word in args.measure if word != "--"]
    try:
        # Search the code at 27 C and 1.2 V
        output = run_ngspice(signoff_deck(BENCHES / "trim_search.sp", header, netlist), folder, "search")
        check_operating_point((folder / "search.log").read_text())
        poles = parse_poles(output)
        code = choose_code(poles)
        print(f"code = {code}")
        print(f"pole_mhz = {poles[code] / 1e6:.4f}")
        print(f"nominal_pole_mhz = {poles[NOMINAL_CODE] / 1e6:.4f}")

        # Run the filter at the corner with that code
        run_ngspice(signoff_deck(Path(args.deck).resolve(), header, netlist, code, args.stop), folder, "filter")
    except TrimError as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    done = subprocess.run([sys.executable, "-m", "measure.tones", *measure], cwd=Path(__file__).resolve().parent.parent)
    return done.returncode


if __name__ == "__main__":
    sys.exit(main())
