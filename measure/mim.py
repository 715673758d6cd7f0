# MIM area of a netlist hierarchy

import argparse
import os
import re
import sys
from pathlib import Path

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class NetlistError(Exception):
    pass


def number(text):
    """A SPICE number such as 30e-6, 30u or 2.5meg."""
    match = re.fullmatch(r"([-+]?\d*\.?\d+(?:e[-+]?\d+)?)(meg|[fpnumkg])?[a-z]*", text.strip().lower())
    if not match:
        raise NetlistError(f"not a number: {text}")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def read_lines(path, seen=None):
    """Logical lines of a SPICE file and the files it includes."""
    seen = seen if seen is not None else set()
    path = Path(path).resolve()
    if path in seen:
        return []
    seen.add(path)
    if not path.is_file():
        raise NetlistError(f"missing netlist {path}")
    lines = []
    for raw in path.read_text().splitlines():
        line = raw.strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    expanded = []
    for line in lines:
        match = re.match(r"(?i)\.include\s+(\S+)", line)
        if match:
            expanded += read_lines(path.parent / match.group(1).strip("'\""), seen)
        else:
            expanded.append(line)
    return expanded


def subcircuits(lines):
    """Instances of every subcircuit, as (target, parameters) lists."""
    circuits, current = {}, None
    for line in lines:
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            current = words[1].lower()
            circuits[current] = []
        elif head == ".ends":
            current = None
        elif current is not None and head.startswith("x"):
            nodes = [word for word in words[1:] if "=" not in word]
            parameters = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
            circuits[current].append((nodes[-1].lower(), parameters))
    return circuits


def mim_area(circuits, top):
    """Total cap_cmim area under top in square micrometres, every unit counted."""
    if top not in circuits:
        raise NetlistError(f"no subcircuit {top}")

    def area(name):
        total = 0.0
        for target, parameters in circuits[name]:
            copies = number(parameters.get("m", "1"))
            if target == "cap_cmim":
                total += copies * number(parameters["w"]) * number(parameters["l"]) * 1e12
            elif target in circuits:
                total += copies * area(target)
        return total

    return area(top)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Sum the MIM area of a subcircuit")
    parser.add_argument("top")
    parser.add_argument("files", nargs="+", help="netlists; $SIGNOFF_NETLIST is taken from the environment")
    args = parser.parse_args(argv)
    files = [os.path.expandvars(name) for name in args.files]
    try:
        lines = [line for name in files for line in read_lines(name)]
        total = mim_area(subcircuits(lines), args.top.lower())
    except (NetlistError, KeyError) as error:
        print(f"mim: {error}", file=sys.stderr)
        return 1
    print(f"area_um2 = {total:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
