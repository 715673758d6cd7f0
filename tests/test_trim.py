# Trim search tests

from pathlib import Path

import pytest

from measure import spice_run, trim

CASES = Path(__file__).parent / "cases"
BENCHES = Path(__file__).parent.parent / "benches"


def poles_for(scale):
    """Poles of a part whose R C is 1/scale of nominal, at the design's code steps."""
    capacitance = {code: (24 + 2 * code) / 30 for code in trim.CODES}
    return {code: trim.TARGET_POLE_HZ * scale / capacitance[code] for code in trim.CODES}


def text_of(poles):
    return "\n".join(f"pole{code}_hz = {pole:.6e}" for code, pole in poles.items())


def test_nominal_part_keeps_nominal_code():
    print("a nominal part must keep code 3")
    assert trim.choose_code(poles_for(1.0)) == trim.NOMINAL_CODE


@pytest.mark.parametrize("scale, code", [(1.25, 7), (0.8, 0), (1.0667, 4), (0.9333, 2)])
def test_code_follows_the_pole(scale, code):
    print(f"a part with its pole at {scale} of target takes code {code}")
    assert trim.choose_code(poles_for(scale)) == code


def test_choice_does_not_depend_on_order():
    print("the nearest pole wins in either order of the table")
    poles = {0: 5.0e6, 1: 5.3e6, 2: 5.6e6, 3: 6.0e6, 4: 4.0e6, 5: 4.5e6, 6: 4.9e6, 7: 5.25e6}
    backwards = dict(reversed(list(poles.items())))
    assert trim.choose_code(poles, 5.2e6) == trim.choose_code(backwards, 5.2e6) == 7


def test_parse_reads_every_code():
    print("a clean search log gives eight poles")
    poles = trim.parse_poles(text_of(poles_for(1.0)))
    assert sorted(poles) == list(trim.CODES)
    assert poles[3] == pytest.approx(trim.TARGET_POLE_HZ, rel=1e-5)


@pytest.mark.parametrize("name", ["search_missing.log", "search_garbled.log"])
def test_bad_search_log_fails(name):
    print(f"{name} must be refused")
    with pytest.raises(trim.TrimError):
        trim.parse_poles((CASES / name).read_text())


def test_transient_operating_point_fails():
    print("a search whose operating point fell back to a transient one must be refused")
    text = (CASES / "search_transient_op.log").read_text()
    trim.parse_poles(text)
    with pytest.raises(trim.TrimError):
        trim.check_operating_point(text)


def test_converged_operating_point_passes():
    print("a search with a converged operating point is taken")
    trim.check_operating_point(text_of(poles_for(1.0)))


def test_deck_takes_the_code(tmp_path):
    print("the filter deck runs at the chosen code with absolute includes")
    deck = trim.signoff_deck(BENCHES / "filter1g.sp", "/h.lib", "/n.spice", code=6)
    assert f"{trim.TRIM_LINE} code=6" in deck
    assert ".include /h.lib\n.include /n.spice" in deck
    assert f".include {BENCHES / 'parts.spice'}" in deck


def test_deck_without_trim_line_fails(tmp_path):
    print("a deck with no trim line must be refused")
    plain = tmp_path / "plain.sp"
    plain.write_text("plain deck\n.end\n")
    with pytest.raises(trim.TrimError):
        trim.signoff_deck(plain, "/h.lib", "/n.spice", code=2)


def test_deck_takes_another_stop_time():
    print("the filter deck can stop at another time than its own")
    deck = trim.signoff_deck(BENCHES / "filter1g.sp", "/h.lib", "/n.spice", code=3, stop="620n")
    assert "\ntran 10p 620n 0 25p\n" in deck
    assert "640n" not in deck


def test_deck_without_tran_fails(tmp_path):
    print("a deck with no transient can't be lengthened")
    plain = tmp_path / "plain.sp"
    plain.write_text(f"plain deck\n{trim.TRIM_LINE}\n.end\n")
    with pytest.raises(spice_run.SpiceError):
        trim.signoff_deck(plain, "/h.lib", "/n.spice", code=2, stop="700n")
