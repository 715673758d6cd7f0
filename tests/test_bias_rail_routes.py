# Supply routes and matched pairs of bias_rail

import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
REPORT = ROOT / "build" / "layout" / "bias_rail.txt"
ROUTE = re.compile(
    r"^route (vdd|vss|vddgm) (\w+) squares ([0-9.]+) ohm ([0-9.]+) current_ma ([0-9.]+) drop_mv ([0-9.]+)$"
)
PAIR = re.compile(r"^pair (\w+) (\w+) west ([0-9.]+) east ([0-9.]+)$")
MAX_DROP_MV = 1.0
TOLERANCE = 0.01
NEEDED = [("vddgm", "pass"), ("vdd", "pass")]


def read_report(text):
    """Drop of each supply route and the two halves of each matched pair."""
    routes = {}
    pairs = {}
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("route"):
            match = ROUTE.match(line)
            if not match:
                raise ValueError(f"unreadable route line: {line!r}")
            net, name, _, _, current, drop = match.groups()
            routes[(net, name)] = (float(current), float(drop))
        elif line.startswith("pair"):
            match = PAIR.match(line)
            if not match:
                raise ValueError(f"unreadable pair line: {line!r}")
            group, net, west, east = match.groups()
            pairs[(group, net)] = (float(west), float(east))
    if not routes:
        raise ValueError("no route lines")
    if not pairs:
        raise ValueError("no pair lines")
    for key in NEEDED:
        if key not in routes:
            raise ValueError(f"no route {' '.join(key)}")
    if not any(net == "vss" for net, _ in routes):
        raise ValueError("no vss route")
    return routes, pairs


def high_drops(routes):
    """Routes that drop 1 mV or more."""
    return sorted(key for key, (_, drop) in routes.items() if drop >= MAX_DROP_MV)


def unequal_pairs(pairs):
    """Pairs whose halves differ by more than the tolerance."""
    return sorted(key for key, (west, east) in pairs.items() if abs(west - east) > TOLERANCE * max(west, east))


SAMPLE = """bias_rail size 191.4 x 328.2 um mim_um2 0
route vddgm pass squares 0.53 ohm 0.0549 current_ma 1.800 drop_mv 0.0989
route vdd pass squares 3.82 ohm 0.1576 current_ma 2.089 drop_mv 0.3292
route vss reference squares 58.14 ohm 3.3346 current_ma 0.158 drop_mv 0.3664
pair amplifier ead west 51.93 east 51.93
pair multiplier nr west 181.46 east 181.46
"""


def test_reads_sample():
    routes, pairs = read_report(SAMPLE)
    print(routes, pairs)
    assert routes[("vdd", "pass")] == (2.089, 0.3292)
    assert pairs[("multiplier", "nr")] == (181.46, 181.46)
    assert high_drops(routes) == []
    assert unequal_pairs(pairs) == []


def test_catches_drop_and_pair():
    routes, pairs = read_report(SAMPLE.replace("drop_mv 0.3664", "drop_mv 1.0200").replace("east 51.93", "east 53.10"))
    assert high_drops(routes) == [("vss", "reference")]
    assert unequal_pairs(pairs) == [("amplifier", "ead")]


def test_garbled_report_fails():
    with pytest.raises(ValueError):
        read_report(SAMPLE.replace("drop_mv 0.0989", "drop_mv low"))
    with pytest.raises(ValueError):
        read_report(SAMPLE.replace("west 51.93", "west"))
    with pytest.raises(ValueError):
        read_report("bias_rail size 191.4 x 328.2 um mim_um2 0\n")


def test_missing_route_fails():
    with pytest.raises(ValueError):
        read_report(SAMPLE.replace("route vddgm pass squares 0.53 ohm 0.0549 current_ma 1.800 drop_mv 0.0989\n", ""))


def test_drawn_block_routes_hold():
    print("drawing bias_rail")
    subprocess.run(["make", "-s", "build/layout/bias_rail.gds"], cwd=ROOT, check=True)
    routes, pairs = read_report(REPORT.read_text())
    for key, value in sorted(routes.items()):
        print("route", key, value)
    for key, value in sorted(pairs.items()):
        print("pair", key, value)
    assert high_drops(routes) == []
    assert unequal_pairs(pairs) == []
