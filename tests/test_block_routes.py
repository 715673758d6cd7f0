# Supply drops and matched routes of the drawn blocks

import subprocess
from pathlib import Path

import pytest

from layout.routes import RouteError, high_drops, read_report, unequal_pairs

ROOT = Path(__file__).resolve().parent.parent

# Routes and groups that each block's report must hold
NEEDED = {
    "lo_gen": ([(net, cell) for net in ("vdd", "vss") for cell in ("ph1", "ph2", "ph3", "ph4", "div")], ["phase"]),
    "gm_out": ([("vss", "tail_n1_a"), ("vss", "tail_n1_b"), ("vdd", "tail_p1_a"), ("vdd", "tail_p1_b")],
               ["input_p", "input_n", "gate_gn1", "gate_gp1", "gate_gn2", "gate_gp2"]),
    "bias_rail": ([("vddgm", "pass"), ("vdd", "pass")], ["amplifier_ead", "replica_vcm", "multiplier_nr"]),
}

SAMPLE = """lo_gen size 202.20 x 113.12 um
route vdd ph1 squares 0.55 current_ma 1.047 drop_mv 0.0141
route vddgm pass squares 0.53 ohm 0.0549 current_ma 1.800 drop_mv 0.0989
pair phase ph1 squares 49.315 ph2 squares 49.315 ph3 squares 49.315 ph4 squares 49.315
pair gate_gn1 gn1a wire_um 125.2 gn1b wire_um 125.2
"""


def test_reads_sample():
    print("a report with a known answer")
    routes, pairs = read_report(SAMPLE)
    assert routes[("vdd", "ph1")] == (0.55, 1.047, 0.0141)
    assert routes[("vddgm", "pass")] == (0.53, 1.8, 0.0989)
    assert pairs["phase"] == {"ph1": 49.315, "ph2": 49.315, "ph3": 49.315, "ph4": 49.315}
    assert pairs["gate_gn1"] == {"gn1a": 125.2, "gn1b": 125.2}
    assert high_drops(routes) == []
    assert unequal_pairs(pairs) == []


@pytest.mark.parametrize("longer", ["gn1a", "gn1b"])
def test_catches_an_unequal_pair_either_way(longer):
    print(f"an unequal pair is caught with {longer} the longer wire")
    text = SAMPLE.replace(f"{longer} wire_um 125.2", f"{longer} wire_um 127.0")
    assert unequal_pairs(read_report(text)[1]) == ["gate_gn1"]


def test_catches_a_high_drop():
    print("a drop of 1 mV or more is caught")
    routes, _ = read_report(SAMPLE.replace("drop_mv 0.0989", "drop_mv 1.0000"))
    assert high_drops(routes) == [("vddgm", "pass")]


@pytest.mark.parametrize("garble", [
    ("drop_mv 0.0141", "drop_mv small"),
    ("ph4 squares 49.315", "ph4 squares"),
    ("gn1b wire_um 125.2", "gn1b squares 125.2"),
    ("pair gate_gn1 gn1a wire_um 125.2 gn1b wire_um 125.2", "pair gate_gn1 gn1a wire_um 125.2"),
    ("pair phase ph1", "pair phase extra ph1"),
])
def test_garbled_report_fails(garble):
    print(f"a garbled line must fail: {garble[1]!r}")
    with pytest.raises(RouteError):
        read_report(SAMPLE.replace(*garble))


def test_report_without_routes_or_pairs_fails():
    print("a report with no route or no pair lines must fail")
    with pytest.raises(RouteError):
        read_report("lo_gen size 202.20 x 113.12 um\n")
    with pytest.raises(RouteError):
        read_report(SAMPLE.replace("pair", "note"))


@pytest.mark.parametrize("block", sorted(NEEDED))
def test_drawn_block_routes_hold(block):
    print(f"drawing {block}")
    subprocess.run(["make", "-s", f"build/layout/{block}.gds"], cwd=ROOT, check=True)
    routes, pairs = read_report((ROOT / "build" / "layout" / f"{block}.txt").read_text())
    for key, value in sorted(routes.items()):
        print("route", *key, value)
    for group, members in sorted(pairs.items()):
        print("pair", group, members)
    needed_routes, needed_groups = NEEDED[block]
    assert [key for key in needed_routes if key not in routes] == []
    assert [group for group in needed_groups if group not in pairs] == []
    assert high_drops(routes) == []
    assert unequal_pairs(pairs) == []
