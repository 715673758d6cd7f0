# Tests of the bench deck and the reading of an ngspice batch log

from pathlib import Path

import pytest

from measure import spice_run

CASES = Path(__file__).parent / "cases"


def test_time_step_failure_is_named():
    print("a run stopped with a time step too small is a failure, and its line is the reason")
    found = spice_run.FAILURE.search((CASES / "ngspice_timestep.log").read_text())
    assert found and "trouble with node \"ibias\"" in found.group(0)


def test_error_line_is_a_failure():
    print("a line that starts with Error fails the run")
    found = spice_run.FAILURE.search("Circuit: x\nError: no such vector out\n")
    assert found and found.group(0).startswith("Error: no such vector")


def test_clean_log_passes():
    print("warnings and the run's statistics are no failure")
    assert spice_run.FAILURE.search((CASES / "ngspice_clean.log").read_text()) is None


def test_missing_environment_fails(monkeypatch):
    print("a command bench outside signoff must be refused")
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    monkeypatch.setenv("SIGNOFF_DIR", "/tmp")
    monkeypatch.setenv("SIGNOFF_HEADER", "/h.lib")
    with pytest.raises(spice_run.SpiceError, match="SIGNOFF_NETLIST"):
        spice_run.run_environment()


def test_deck_edit_runs_before_includes(tmp_path):
    print("the body edit sees the deck's own relative includes, which are made absolute after it")
    deck = tmp_path / "d.sp"
    deck.write_text("title\n.include parts.spice\nplaceholder\ntran 1p 10n\n.end\n")
    text = spice_run.bench_deck(deck, "/h.lib", "/n.spice", stop="20n", body_edit=lambda body: body.replace("placeholder", "r1 a 0 1k"))
    assert text.startswith("title\n.include /h.lib\n.include /n.spice\n")
    assert f".include {tmp_path / 'parts.spice'}" in text
    assert "r1 a 0 1k" in text and "tran 1p 20n" in text
