# Power-up measurement tests

import math

import numpy as np
import pytest

from measure import powerup


def write_run(path, lo_at=5.6e-6, ready_at=5.95e-6, gain=1.3, rail_late=False, end=6.1e-6):
    """A power-up waveform with the enables, a rail and a centre tone that passes after en_lo."""
    time = np.arange(0, end, 20e-12)
    step = lambda at: np.where(time > at, 1.2, 0.0)
    rail = 0.9 * (1 - np.exp(-np.clip(time - (lo_at - 0.05e-6 if rail_late else 1.6e-6), 0, None) / 0.1e-6))
    tone = np.where(time > lo_at, gain * powerup.EMF / 2, 0.0) * np.sin(2 * math.pi * powerup.CENTRE_HZ * time)
    phase = np.where(time > lo_at, 1.2 * (np.sin(2 * math.pi * 400e6 * time) > 0.7), 0.0)
    columns = [time, tone, step(1.5e-6), step(1.6e-6), step(lo_at), step(ready_at), step(0), step(0), np.zeros_like(time),
               np.clip(time / 1e-6, 0, 1) * 1.2, rail, phase]
    names = "time out request en_bias en_lo ready cd_trim0 cd_trim1 cd_trim2 supply rail ph1"
    np.savetxt(path, np.column_stack(columns), header=names, comments=" ")


def test_clean_power_up(tmp_path):
    print("a clean power-up has no sequence failure and the tone's gain")
    write_run(tmp_path / "p.dat")
    found = powerup.figures(tmp_path / "p.dat")
    assert found["sequence_failures"] == 0
    assert found["centre_gain_db"] == pytest.approx(20 * math.log10(1.3), abs=0.05)
    assert found["ready_settling_db"] < 0.05
    assert found["rail_error_pct"] < 1
    assert found["ready_after_lo_ns"] == pytest.approx(350, abs=1)
    assert found["ready_after_en_32mhz_us"] == pytest.approx((5.95 - 1.5) * 50 / 32, abs=0.01)


def test_missing_request_fails(tmp_path):
    print("a waveform without the en request must fail, not give a time from en to ready")
    write_run(tmp_path / "p.dat")
    text = (tmp_path / "p.dat").read_text().replace("request", "spare", 1)
    (tmp_path / "p.dat").write_text(text)
    with pytest.raises(powerup.PowerupError, match="request"):
        powerup.figures(tmp_path / "p.dat")


def test_early_phases_and_late_rail_are_caught(tmp_path):
    print("ready before en_lo and a rail still rising at en_lo are caught")
    write_run(tmp_path / "p.dat", lo_at=5.7e-6, ready_at=5.65e-6, rail_late=True)
    found = powerup.figures(tmp_path / "p.dat")
    assert found["sequence_failures"] >= 1
    assert found["rail_error_pct"] > 50


def test_missing_ready_fails(tmp_path):
    print("a run in which ready never rises must fail")
    write_run(tmp_path / "p.dat", ready_at=7e-6)
    with pytest.raises(powerup.PowerupError):
        powerup.figures(tmp_path / "p.dat")


def test_garbled_file_fails(tmp_path):
    print("a garbled waveform must fail")
    (tmp_path / "p.dat").write_text(" time out\n0 1\nabc def\n")
    with pytest.raises(powerup.PowerupError):
        powerup.figures(tmp_path / "p.dat")


def test_en_lo_before_the_lo_source_fails(tmp_path):
    print("an en_lo that rises before the LO source runs must fail the run, not pass it")
    write_run(tmp_path / "p.dat")
    with pytest.raises(powerup.PowerupError, match="before the LO source"):
        powerup.figures(tmp_path / "p.dat", lo_start=5.7e-6)
