# Matched gate nodes of the extracted gm_out

import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
EXTRACTED = ROOT / "build" / "layout" / "gm_out_extracted.spice"
MAX_NODE_DIFFERENCE_FF = 1.0
SCALE = {"": 1e-15, "f": 1e-15, "p": 1e-12, "n": 1e-9}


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


NETLIST = "\n".join(
    [f"X{index} in{bank}_{side} g{index} cap_cmim l=18u w=18u" for index, (bank, side) in
     enumerate([(bank, side) for side in "pn" for bank in "ab" for _ in "np"])]
    + [f"X{10 + index} d g{index} s b sg13_lv_{'nmos' if index % 2 == 0 else 'pmos'} w=3u l=0.16u M=8"
       for index in range(8)]
    + [f"C{index} g{index} vss {20 + index * 0.1:.1f}f" for index in range(8)]
    + ["C9 ina_p vss 0.0182p", "C10 inb_p vss 18.1f", "C11 ina_n vss 18f", "C12 inb_n vss 18f"])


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


def test_extracted_nodes_match():
    print("extracting gm_out")
    subprocess.run(["make", "-s", "build/layout/gm_out_extracted.spice"], cwd=ROOT, check=True)
    pairs = node_pairs(node_capacitance(EXTRACTED.read_text()))
    for name, (a, b) in sorted(pairs.items()):
        print(f"{name}: A {a:.2f} fF, B {b:.2f} fF, difference {a - b:+.2f} fF")
    assert all(abs(a - b) <= MAX_NODE_DIFFERENCE_FF for a, b in pairs.values())
