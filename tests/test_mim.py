# MIM area tests

from pathlib import Path

import pytest

from measure import mim

CASES = Path(__file__).parent / "cases"


def test_area_counts_copies_and_hierarchy():
    print("three cells of four 30 x 30 um units and one 10 x 20 um unit")
    circuits = mim.subcircuits(mim.read_lines(CASES / "mim_top.spice"))
    assert mim.mim_area(circuits, "top") == pytest.approx(3 * 4 * 900 + 200)


def test_numbers_with_suffixes():
    print("SPICE suffixes scale as they should")
    assert mim.number("30u") == pytest.approx(30e-6)
    assert mim.number("2.5meg") == pytest.approx(2.5e6)
    assert mim.number("7e-6") == pytest.approx(7e-6)


@pytest.mark.parametrize("case", ["mim_garbled.spice", "absent.spice"])
def test_bad_netlist_fails(case):
    print(f"{case} must be refused")
    assert mim.main(["top", str(CASES / case)]) == 1


def test_missing_top_fails():
    print("an unknown top cell must be refused")
    assert mim.main(["nokit_top", str(CASES / "mim_top.spice")]) == 1
