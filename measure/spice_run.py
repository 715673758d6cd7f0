# Bench decks on the sign-off run's models and cells, and one ngspice batch run

import os
import re
import subprocess
from pathlib import Path

BENCHES = Path(__file__).resolve().parent.parent / "benches"

# A batch run that printed one of these did not run through, whatever its exit code
FAILURE = re.compile(r"(?im)^(?:\s*error.*|.*(?:simulation interrupted|timestep too small).*)$")


class SpiceError(Exception):
    pass


def run_environment():
    """Run folder, model header and cell netlist that signoff gives a command bench."""
    try:
        return Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        raise SpiceError(f"{missing} is not set")


def resolve_includes(text, folder):
    """Make every relative .include of a project deck absolute."""
    def absolute(match):
        path = Path(match.group(2))
        if not path.is_absolute():
            path = (folder / path).resolve()
        return f"{match.group(1)}{path}"
    return re.sub(r"(?im)^(\.include\s+)(\S+)", absolute, text)


def bench_deck(template, header, netlist, stop=None, body_edit=None):
    """A bench deck with the run's models and cells, optionally with another stop time.

    body_edit, if given, rewrites the deck's body (every line after the title) before its
    includes are made absolute."""
    lines = template.read_text().splitlines()
    body = "\n".join(lines[1:])
    if stop is not None:
        body, count = re.subn(r"(?m)^(tran\s+\S+\s+)\S+", lambda match: f"{match.group(1)}{stop}", body)
        if count != 1:
            raise SpiceError(f"{template} must hold exactly one tran line")
    if body_edit is not None:
        body = body_edit(body)
    body = resolve_includes(body, template.parent)
    return f"{lines[0]}\n.include {header}\n.include {netlist}\n{body}\n"


def run_ngspice(deck, folder, name, tool):
    """Run a deck in batch mode in the run folder; its output goes to NAME.log there."""
    path = folder / f"{name}.sp"
    path.write_text(deck)
    print(f"{tool}: running {name}", flush=True)
    done = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True)
    text = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(text)
    failure = FAILURE.search(text)
    if done.returncode != 0 or failure:
        reason = failure.group(0).strip() if failure else f"exit code {done.returncode}"
        raise SpiceError(f"{name} failed ({reason}), see {folder / (name + '.log')}")
    return done.stdout
