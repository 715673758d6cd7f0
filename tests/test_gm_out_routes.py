# Supply drops and matched routes of the drawn gm_out

import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
REPORT = ROOT / "build" / "layout" / "gm_out.txt"
EXTRACTED = ROOT / "build" / "layout" / "gm_out_extracted.spice"
ROUTE = re.compile(r"^route (vdd|vss) (\w+) squares ([0-9.]+) current_ma ([0-9.]+) drop_mv ([0-9.]+)$")
PAIR = re.compile(r"^pair ([pn]) ina_\1 squares ([0-9.]+) inb_\1 squares ([0-9.]+)$")
GATE = re.compile(r"^gm_out gate (g[np][12])a wire_um ([0-9.]+) \1b wire_um ([0-9.]+)$")
GATES = ["gn1", "gp1", "gn2", "gp2"]
MAX_DROP_MV = 1.0
TOLERANCE = 0.01
MAX_NODE_DIFFERENCE_FF = 1.0
SCALE = {"": 1e-15, "f": 1e-15, "p": 1e-12, "n": 1e-9}


def read_report(text):
    """Supply routes keyed by net and row, and matched pairs keyed by side."""
    routes = {}
    pairs = {}
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("route"):
            match = ROUTE.match(line)
            if not match:
                raise ValueError(f"unreadable route line: {line!r}")
            net, row, squares, current, drop = match.groups()
            routes[(net, row)] = (float(squares), float(current), float(drop))
        elif line.startswith("pair"):
            match = PAIR.match(line)
            if not match:
                raise ValueError(f"unreadable pair line: {line!r}")
            side, a_squares, b_squares = match.groups()
            pairs[side] = (float(a_squares), float(b_squares))
    if not routes:
        raise ValueError("no route lines")
    if sorted(pairs) != ["n", "p"]:
        raise ValueError(f"pairs found for {sorted(pairs)}, not for both sides")
    return routes, pairs


def read_gate_wires(text):
    """Gate wire of bank A and of bank B, from capacitor to devices, keyed by gate pair."""
    wires = {}
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("gm_out gate"):
            match = GATE.match(line)
            if not match:
                raise ValueError(f"unreadable gate line: {line!r}")
            gate, a_wire, b_wire = match.groups()
            wires[gate] = (float(a_wire), float(b_wire))
    if sorted(wires) != sorted(GATES):
        raise ValueError(f"gate wires found for {sorted(wires)}, not for all four pairs")
    return wires


def high_drops(routes):
    """Supply routes that drop 1 mV or more."""
    return [(key, drop) for key, (_, _, drop) in routes.items() if drop >= MAX_DROP_MV]


def unequal_pairs(pairs):
    """Keys whose A and B lengths differ by more than the tolerance."""
    return sorted(key for key, (a, b) in pairs.items() if abs(a - b) > TOLERANCE * max(a, b))


def farads(text):
    match = re.fullmatch(r"([0-9.]+(?:e[+-]?[0-9]+)?)([fpn]?)", text.lower())
    if not match:
        raise ValueError(f"unreadable capacitance {text}")
    number, unit = match.groups()
    return float(number) * (SCALE[unit] if unit else 1.0)


def node_capacitance(netlist):
    """Total extracted capacitance (fF) of each gate node and input net, keyed by
    schematic name. A gate node is found as the far plate of an input capacitor,
    and its kind from the MOS gates it drives."""
    gate_of = {}
    kinds = {}
    totals = {}
    for line in netlist.splitlines():
        words = line.split()
        if len(words) >= 4 and words[0].startswith("X") and words[3] == "cap_cmim":
            match = re.fullmatch(r"in([ab])_([pn])", words[1])
            if match and "l=18u" in words:
                gate_of[words[2]] = match.groups()
        elif len(words) >= 6 and words[0].startswith("X") and words[5] in ("sg13_lv_nmos", "sg13_lv_pmos"):
            kinds.setdefault(words[2], set()).add(words[5][-4])
        elif len(words) >= 4 and words[0].startswith("C"):
            value = farads(words[3]) * 1e15
            for node in words[1:3]:
                totals[node] = totals.get(node, 0.0) + value
    nodes = {}
    for node, (bank, side) in gate_of.items():
        kind = kinds.get(node, set())
        if len(kind) != 1:
            raise ValueError(f"input capacitor node {node} drives {sorted(kind)} gates")
        nodes[f"g{kind.pop()}{1 if side == 'p' else 2}{bank}"] = totals.get(node, 0.0)
    for net in ("ina_p", "inb_p", "ina_n", "inb_n"):
        nodes[net] = totals.get(net, 0.0)
    if len(nodes) != 12:
        raise ValueError(f"found {sorted(nodes)}, not eight gate nodes and four inputs")
    return nodes


def node_pairs(nodes):
    """A and B values side by side, keyed by the pair."""
    pairs = {}
    for name, value in nodes.items():
        twin = name.replace("a", "b", 1) if name.startswith("g") else name.replace("ina", "inb")
        if name.endswith("a") or name.startswith("ina"):
            pairs[name] = (value, nodes[twin])
    return pairs


SAMPLE = """gm_out mim_um2 9251
route vss tail_n1_a squares 20.14 current_ma 0.576 drop_mv 0.3708
route vdd tail_p1_a squares 18.44 current_ma 0.576 drop_mv 0.6449
pair p ina_p squares 227.04 inb_p squares 227.04
pair n ina_n squares 227.04 inb_n squares 227.04
gm_out gate gn1a wire_um 121.4 gn1b wire_um 121.4
gm_out gate gp1a wire_um 192.3 gp1b wire_um 192.3
gm_out gate gn2a wire_um 121.4 gn2b wire_um 121.4
gm_out gate gp2a wire_um 192.3 gp2b wire_um 192.3
"""


NETLIST = "\n".join(
    [f"X{index} in{bank}_{side} g{index} cap_cmim l=18u w=18u" for index, (bank, side) in
     enumerate([(bank, side) for side in "pn" for bank in "ab" for _ in "np"])]
    + [f"X{10 + index} d g{index} s b sg13_lv_{'nmos' if index % 2 == 0 else 'pmos'} w=3u l=0.16u M=8"
       for index in range(8)]
    + [f"C{index} g{index} vss {20 + index * 0.1:.1f}f" for index in range(8)]
    + ["C9 ina_p vss 0.0182p", "C10 inb_p vss 18.1f", "C11 ina_n vss 18f", "C12 inb_n vss 18f"])


def test_reads_sample():
    routes, pairs = read_report(SAMPLE)
    wires = read_gate_wires(SAMPLE)
    print(routes, pairs, wires)
    assert routes[("vss", "tail_n1_a")] == (20.14, 0.576, 0.3708)
    assert pairs["n"] == (227.04, 227.04)
    assert wires["gp2"] == (192.3, 192.3)
    assert high_drops(routes) == []
    assert unequal_pairs(pairs) == []
    assert unequal_pairs(wires) == []


def test_reads_sample_netlist():
    pairs = node_pairs(node_capacitance(NETLIST))
    print(pairs)
    assert pairs["gn1a"] == pytest.approx((20.0, 20.2))
    assert pairs["gp2a"] == pytest.approx((20.5, 20.7))
    assert pairs["ina_p"] == pytest.approx((18.2, 18.1))
    with pytest.raises(ValueError):
        node_capacitance(NETLIST.replace("sg13_lv_pmos", "sg13_lv_nmos", 1))
    with pytest.raises(ValueError):
        node_capacitance(NETLIST.replace("C3 g3 vss 20.3f", "C3 g3 vss large"))


def test_catches_drop_and_mismatch():
    text = (SAMPLE.replace("drop_mv 0.6449", "drop_mv 1.2000")
            .replace("inb_n squares 227.04", "inb_n squares 231.00")
            .replace("gp1b wire_um 192.3", "gp1b wire_um 194.5"))
    routes, pairs = read_report(text)
    assert high_drops(routes) == [(("vdd", "tail_p1_a"), 1.2)]
    assert unequal_pairs(pairs) == ["n"]
    assert unequal_pairs(read_gate_wires(text)) == ["gp1"]


def test_garbled_report_fails():
    with pytest.raises(ValueError):
        read_report(SAMPLE.replace("drop_mv 0.3708", "drop_mv small"))
    with pytest.raises(ValueError):
        read_report(SAMPLE.replace("pair n ina_n squares 227.04 inb_n squares 227.04\n", ""))
    with pytest.raises(ValueError):
        read_report("gm_out mim_um2 9251\n")
    with pytest.raises(ValueError):
        read_gate_wires(SAMPLE.replace("gm_out gate gn1a wire_um 121.4 gn1b wire_um 121.4\n", ""))
    with pytest.raises(ValueError):
        read_gate_wires(SAMPLE.replace("gn1b wire_um 121.4", "gn1b wire_um long"))
    with pytest.raises(ValueError):
        read_gate_wires(SAMPLE.replace("gn2a wire_um 121.4 gn2b", "gn2a wire_um 121.4 gn1b"))


def test_drawn_routes_hold():
    print("drawing gm_out")
    subprocess.run(["make", "-s", "build/layout/gm_out.gds"], cwd=ROOT, check=True)
    text = REPORT.read_text()
    routes, pairs = read_report(text)
    wires = read_gate_wires(text)
    for key, value in sorted(routes.items()):
        print("route", key, value)
    for side, (a, b) in sorted(pairs.items()):
        print(f"pair {side}: A {a} squares, B {b} squares")
    for gate, (a, b) in sorted(wires.items()):
        print(f"gate {gate}: A {a} um, B {b} um")
    assert len(routes) >= 4
    assert high_drops(routes) == []
    assert unequal_pairs(pairs) == []
    assert unequal_pairs(wires) == []


def test_extracted_nodes_match():
    print("extracting gm_out")
    subprocess.run(["make", "-s", "build/layout/gm_out_extracted.spice"], cwd=ROOT, check=True)
    pairs = node_pairs(node_capacitance(EXTRACTED.read_text()))
    for name, (a, b) in sorted(pairs.items()):
        print(f"{name}: A {a:.2f} fF, B {b:.2f} fF, difference {a - b:+.2f} fF")
    assert all(abs(a - b) <= MAX_NODE_DIFFERENCE_FF for a, b in pairs.values())
