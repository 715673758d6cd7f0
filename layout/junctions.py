"""Junction areas of the merged extraction."""

import re
import sys

MOS = re.compile(r"^X\S+ (\S+ ){4}sg13_lv_[np]mos ")
JUNCTION_KEYS = ("ad", "as", "pd", "ps")
UNITS = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}

# The kit's model fills in its own areas when as is at or below 1e-50, so a
# device that holds none of its node's diffusion gets this instead of zero.
NO_AREA = "1e-24"


class JunctionError(Exception):
    pass


def value(text):
    match = re.fullmatch(r"([0-9.]+(?:e[+-]?[0-9]+)?)([munpf]?)", text, re.IGNORECASE)
    if not match:
        raise JunctionError(f"unreadable value {text}")
    return float(match.group(1)) * UNITS[match.group(2).lower()]


def scale_line(line):
    """One device line with its junctions per finger instead of per merged device."""
    if not MOS.match(line):
        return line
    words = line.split()
    fields = {}
    for index, word in enumerate(words):
        key, _, text = word.partition("=")
        fields[key.lower()] = (index, text)
    missing = [key for key in JUNCTION_KEYS if key not in fields]
    if missing:
        raise JunctionError(f"no {', '.join(missing)} on: {line}")
    count = value(fields["m"][1]) if "m" in fields else 1.0
    if count < 1 or count != int(count):
        raise JunctionError(f"multiplier {count} on: {line}")
    for key in JUNCTION_KEYS:
        index, text = fields[key]
        scaled = value(text) / count
        if key == "as" and scaled == 0:
            words[index] = f"as={NO_AREA}"
        else:
            words[index] = f"{key}={scaled:.6g}"
    return " ".join(words)


def kit_line(line):
    """One device line rebuilt as a single device of its fingers, whose junctions the kit's model computes."""
    if not MOS.match(line):
        return line
    words = line.split()
    kept = []
    fields = {}
    for word in words:
        key, _, text = word.partition("=")
        if text:
            fields[key.lower()] = text
        if key.lower() not in JUNCTION_KEYS + ("w", "m"):
            kept.append(word)
    missing = [key for key in JUNCTION_KEYS + ("w",) if key not in fields]
    if missing:
        raise JunctionError(f"no {', '.join(missing)} on: {line}")
    count = value(fields["m"]) if "m" in fields else 1.0
    if count < 1 or count != int(count):
        raise JunctionError(f"multiplier {count} on: {line}")
    width = value(fields["w"]) * count
    return " ".join(kept + [f"w={width:.6g}", f"ng={int(count)}"])


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    rewrite = scale_line
    if argv and argv[0] == "--kit-areas":
        rewrite = kit_line
        argv = argv[1:]
    if len(argv) != 1:
        print("usage: junctions.py [--kit-areas] EXTRACTED_NETLIST", file=sys.stderr)
        return 2
    path = argv[0]
    with open(path) as stream:
        lines = stream.read().splitlines()
    try:
        scaled = [rewrite(line) for line in lines]
    except JunctionError as error:
        print(f"junctions: {error}", file=sys.stderr)
        return 1
    changed = sum(old != new for old, new in zip(lines, scaled))
    if changed == 0:
        print("junctions: no MOS device found", file=sys.stderr)
        return 1
    with open(path, "w") as stream:
        stream.write("\n".join(scaled) + "\n")
    print(f"junctions: {changed} devices rewritten")
    return 0


if __name__ == "__main__":
    sys.exit(main())
