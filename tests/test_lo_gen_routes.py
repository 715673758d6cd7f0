# Supply and phase routes of the drawn phase generator

import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
REPORT = ROOT / "build" / "layout" / "lo_gen.txt"
NUMBER = r"([0-9]+(?:\.[0-9]+)?)"
ROUTE = re.compile(rf"^route (vdd|vss) (ph[1-4]|div) squares {NUMBER} current_ma {NUMBER} drop_mv {NUMBER}$")
PAIR = re.compile(rf"^pair (ph[1-4]) squares {NUMBER} ohm {NUMBER}$")
CELLS = ("ph1", "ph2", "ph3", "ph4", "div")
PHASES = ("ph1", "ph2", "ph3", "ph4")
MAX_DROP_MV = 1.0
TOLERANCE = 0.01


def read_report(text):
    """Supply routes keyed by net and cell, and phase wire squares keyed by phase."""
    routes = {}
    pairs = {}
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("route"):
            match = ROUTE.match(line)
            if not match:
                raise ValueError(f"unreadable route line: {line!r}")
            net, cell, squares, current, drop = match.groups()
            routes[(net, cell)] = (float(squares), float(current), float(drop))
        elif line.startswith("pair"):
            match = PAIR.match(line)
            if not match:
                raise ValueError(f"unreadable pair line: {line!r}")
            phase, squares, _ = match.groups()
            pairs[phase] = float(squares)
    missing = [f"{net} {cell}" for net in ("vdd", "vss") for cell in CELLS if (net, cell) not in routes]
    missing += [phase for phase in PHASES if phase not in pairs]
    if missing:
        raise ValueError(f"no report for {', '.join(missing)}")
    return routes, pairs


def high_drops(routes):
    """Supply routes whose drop is at or above the limit."""
    return sorted(key for key, (_, _, drop) in routes.items() if drop >= MAX_DROP_MV)


def unequal_phases(pairs):
    """Phase wires whose squares differ from the shortest by more than the tolerance."""
    shortest = min(pairs.values())
    return sorted(phase for phase, squares in pairs.items() if squares - shortest > TOLERANCE * shortest)


SAMPLE = """lo_gen size 226.53 x 118.18 um
route vdd ph1 squares 0.55 current_ma 1.012 drop_mv 0.0117
route vdd ph2 squares 6.34 current_ma 1.012 drop_mv 0.1039
route vdd ph3 squares 18.81 current_ma 1.012 drop_mv 0.2365
route vdd ph4 squares 24.60 current_ma 1.012 drop_mv 0.2673
route vdd div squares 8.63 current_ma 0.551 drop_mv 0.0250
route vss ph1 squares 19.51 current_ma 1.012 drop_mv 0.3564
route vss ph2 squares 13.73 current_ma 1.012 drop_mv 0.3154
route vss ph3 squares 11.43 current_ma 1.012 drop_mv 0.2828
route vss ph4 squares 5.64 current_ma 1.012 drop_mv 0.1598
route vss div squares 8.51 current_ma 0.551 drop_mv 0.0197
pair ph1 squares 28.103 ohm 2.8946
pair ph2 squares 28.103 ohm 2.8946
pair ph3 squares 28.103 ohm 2.8946
pair ph4 squares 28.103 ohm 2.8946
"""


def test_reads_sample():
    routes, pairs = read_report(SAMPLE)
    print(routes, pairs)
    assert routes[("vss", "ph1")] == (19.51, 1.012, 0.3564)
    assert pairs["ph3"] == 28.103
    assert high_drops(routes) == []
    assert unequal_phases(pairs) == []


def test_catches_high_drop_and_long_phase():
    routes, pairs = read_report(SAMPLE.replace("drop_mv 0.2673", "drop_mv 1.2000").replace(
        "pair ph2 squares 28.103", "pair ph2 squares 28.700"))
    assert high_drops(routes) == [("vdd", "ph4")]
    assert unequal_phases(pairs) == ["ph2"]


def test_garbled_report_fails():
    with pytest.raises(ValueError):
        read_report(SAMPLE.replace("squares 6.34", "squares six"))
    with pytest.raises(ValueError):
        read_report(SAMPLE.replace("pair ph4 squares 28.103 ohm 2.8946\n", ""))
    with pytest.raises(ValueError):
        read_report("lo_gen size 226.53 x 118.18 um\n")


def test_drawn_routes_hold():
    print("drawing lo_gen")
    subprocess.run(["make", "-s", "build/layout/lo_gen.gds"], cwd=ROOT, check=True)
    routes, pairs = read_report(REPORT.read_text())
    for key, value in sorted(routes.items()):
        print(key, value)
    for phase, squares in sorted(pairs.items()):
        print(phase, squares)
    assert high_drops(routes) == []
    assert unequal_phases(pairs) == []
