# Route squares of the drawn core

import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
REPORT = ROOT / "build" / "layout" / "npath_core.txt"
ROUTE = re.compile(r"^route (rf|cd) (rf[ab]_[pn]|[ab][iq]_[pn]) squares ([0-9.]+) ohm ([0-9.]+)$")
TOLERANCE = 0.01


def read_routes(text):
    """Squares of each route, keyed by kind, bank and the rest of the net name."""
    routes = {}
    for line in text.splitlines():
        if not line.startswith("route"):
            continue
        match = ROUTE.match(line.strip())
        if not match:
            raise ValueError(f"unreadable route line: {line!r}")
        kind, net, squares, ohms = match.groups()
        if kind == "rf":
            bank, rest = net[2], "rf" + net[3:]
        else:
            bank, rest = net[0], net[1:]
        routes[(kind, bank, rest)] = (float(squares), float(ohms))
    if not routes:
        raise ValueError("no route lines")
    return routes


def unequal_pairs(routes):
    """Routes of bank A whose squares differ from bank B's by more than the tolerance."""
    pairs = []
    for (kind, bank, rest), (squares, _) in routes.items():
        if bank != "a":
            continue
        other = routes.get((kind, "b", rest))
        if other is None:
            raise ValueError(f"no bank B route for {kind} {rest}")
        if abs(squares - other[0]) > TOLERANCE * max(squares, other[0]):
            pairs.append((kind, rest, squares, other[0]))
    return pairs


SAMPLE = """npath_core units 152 mim_um2 136800 trim_switches 24
route rf rfa_p squares 66.62 ohm 6.862
route rf rfb_p squares 66.62 ohm 6.862
route cd ai_p squares 358.49 ohm 36.924
route cd bi_p squares 359.72 ohm 37.051
"""


def test_reads_sample():
    routes = read_routes(SAMPLE)
    print(routes)
    assert routes[("rf", "a", "rf_p")] == (66.62, 6.862)
    assert routes[("cd", "b", "i_p")] == (359.72, 37.051)
    assert unequal_pairs(routes) == []


def test_catches_two_percent():
    routes = read_routes(SAMPLE.replace("359.72", "366.00"))
    assert unequal_pairs(routes) == [("cd", "i_p", 358.49, 366.0)]


def test_garbled_line_fails():
    with pytest.raises(ValueError):
        read_routes(SAMPLE.replace("squares 66.62", "squares sixty"))
    with pytest.raises(ValueError):
        read_routes("npath_core units 152\n")


def test_missing_bank_fails():
    with pytest.raises(ValueError):
        unequal_pairs(read_routes(SAMPLE.replace("route cd bi_p squares 359.72 ohm 37.051\n", "")))


def test_drawn_core_routes_match():
    print("drawing the core")
    subprocess.run(["make", "-s", "build/layout/npath_core.gds"], cwd=ROOT, check=True)
    routes = read_routes(REPORT.read_text())
    for key, value in sorted(routes.items()):
        print(key, value)
    assert len(routes) == 12
    assert unequal_pairs(routes) == []
