# gm_nauta bench measurement tests

import re
import shutil
import subprocess
from pathlib import Path

import pytest

BENCH = Path(__file__).resolve().parent.parent / "benches" / "gm_nauta.sp"

# Linear stand-ins for the cells and kit devices, so every figure has a known answer
STAND_INS = """
.param vdd=1.2
.subckt bias_cgm en_bias icgm vdd vss
.ends
.subckt rail_reg icgm ibias en_bias vsense gsense nbias vddgm vcm vdd vss
vrail vddgm vss 0.75
vmid vcm vss 0.3
.ends
.subckt gm_nauta inp inn outp outn vddgm vss
gmain_a outn vss inp vss {gain}
gmain_b outp vss inn vss {gain}
rload_p outp vss {load}
rload_n outn vss {load}
iskew vss outp {skew}
.ends
.subckt rsil 1 2 bn w=1 l=1 m=1 b=0
rbody 1 2 {7 * l / w}
.ends
.subckt sg13_lv_nmos d g s b w=1 l=1 ng=1 m=1
rchannel d s {channel}
.ends
"""


def run_bench(tmp_path, gain, load, channel, skew=0):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    title, body = BENCH.read_text().split("\n", 1)
    params = f".param gain={gain} load={load} channel={channel} skew={skew}\n"
    deck = tmp_path / "bench.sp"
    deck.write_text(title + "\n" + params + STAND_INS + body)
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    figures = {}
    for line in result.stdout.splitlines():
        match = re.match(r"^(\w+) = (\S+)$", line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return result, figures


def test_known_cell_and_replica(tmp_path):
    print("running the bench on a linear cell of g 2.5 mS and a 77 ohm switch")
    result, figures = run_bench(tmp_path, gain=2.5e-3, load=10e3, channel=77)
    assert result.returncode == 0, result.stderr
    assert figures["g_ms"] == pytest.approx(2.5, rel=1e-3)
    assert figures["gout_us"] == pytest.approx(50, rel=1e-3)
    assert figures["offset_mv"] == pytest.approx(0, abs=1e-6)
    assert figures["r_th_ohm"] == pytest.approx(266 + 77 + 23, rel=1e-3)
    assert figures["delta"] == pytest.approx(2 * 2.5e-3 * 366, rel=1e-3)
    assert figures["vcm_v"] == pytest.approx(0.3, abs=1e-6)


def test_dead_cell_gives_no_figures(tmp_path):
    print("running the bench on a cell with no transconductance")
    result, figures = run_bench(tmp_path, gain=0, load=10e3, channel=77)
    assert result.returncode != 0 or "error" in (result.stdout + result.stderr).lower()
    assert "delta" not in figures or figures["delta"] == 0


def test_output_skew_reads_as_input_offset(tmp_path):
    print("running the bench with 2.5 uA pushed into one output of a 2.5 mS cell")
    result, figures = run_bench(tmp_path, gain=2.5e-3, load=10e3, channel=77, skew=2.5e-6)
    assert result.returncode == 0, result.stderr
    assert abs(figures["offset_mv"]) == pytest.approx(1.0, rel=1e-3)
    assert figures["g_ms"] == pytest.approx(2.5, rel=1e-3)
