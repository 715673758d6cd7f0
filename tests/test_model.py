# Filter model tests

import json
import math
import subprocess
import sys

import numpy as np
import pytest

from measure import equations, model, tones

# tt block figures, rounded
TT = {
    "f_lo_hz": 400e6,
    "r_sw_ohm": 82.7,
    "c_d_f": 38.6e-12,
    "c_rf_f": 108e-15,
    "g_a_s": 2.07e-3,
    "g_b_s": 2.43e-3,
    "r_iso_ohm": 266.0,
    "r_port_half_ohm": 25.0,
    "gain_out": 1.41,
    "edge_s": 27.2e-12,
}
CENTRE = 400e6
OFFSETS = (0, 5e6, -5e6, 10e6, -10e6, 50e6, -50e6)

# Conversion loss of the fundamental through a 25% switch and back, (2 sqrt 2 / pi)^2
HARMONIC_LOSS_DB = 20 * math.log10(8 / math.pi ** 2)

# The averaged network keeps only the fundamental of the switching. The harmonics that it drops
# lower the whole response by the conversion loss above. They reach the baseband again only
# through the port's share of R_th (about 20 of 370 ohm), so they move the shape by at most
# 0.06 dB in these runs. A factor of 2 in C_d or g, or a bank shifted the wrong way, moves a
# level at +-5 or +-10 MHz by more than 1 dB.
SHAPE_TOLERANCE_DB = 0.15


def averaged_levels(parameters, offsets, c_d):
    """Averaged two-bank response in dB re EMF/2. Bank A's shift is below f_lo, so its g is negative there."""
    nodes = equations.coupled_network(offsets, parameters["r_iso_ohm"], parameters["r_sw_ohm"], c_d,
                                      -parameters["g_a_s"], parameters["g_b_s"], parameters["r_port_half_ohm"])
    return {offset: tones.db(2 * (a - b)) for offset, (a, b) in zip(offsets, nodes)}


def compare_shape(gains, expected):
    centre = tones.db(gains[0])
    print(f"centre {centre:.3f} dB, averaged {expected[0]:.3f} dB, harmonic loss {HARMONIC_LOSS_DB:.3f} dB")
    assert centre - expected[0] == pytest.approx(HARMONIC_LOSS_DB, abs=SHAPE_TOLERANCE_DB)
    for offset in gains:
        level = tones.db(gains[offset]) - centre
        print(f"  {offset / 1e6:+5.0f} MHz: model {level:8.3f} dB, averaged {expected[offset] - expected[0]:8.3f} dB")
        assert level == pytest.approx(expected[offset] - expected[0], abs=SHAPE_TOLERANCE_DB), offset


def test_shape_against_averaged_network(tmp_path):
    print("model with C_rf = 0 and square phases against the averaged network")
    ideal = dict(TT, c_rf_f=0.0, edge_s=0.0, gain_out=1.0)
    gains = model.simulate(ideal, CENTRE, OFFSETS, 5e6, folder=tmp_path)
    compare_shape(gains, averaged_levels(ideal, OFFSETS, ideal["c_d_f"]))

    # The composite centre sits above f_lo because bank B has the stronger cells
    assert tones.db(gains[5e6]) > tones.db(gains[-5e6]) + 0.5


def test_top_trim_code(tmp_path):
    print("code 7 against the averaged network with 38 of 30 units of C_d")
    ideal = dict(TT, c_rf_f=0.0, edge_s=0.0, gain_out=1.0)
    offsets = (0, 10e6, -10e6)
    gains = model.simulate(ideal, CENTRE, offsets, 10e6, code=7, folder=tmp_path)
    compare_shape(gains, averaged_levels(ideal, offsets, ideal["c_d_f"] * 38 / 30))


def test_halving_the_step(tmp_path):
    print("rej50 at T_lo/200 and T_lo/400")
    offsets = (0, 50e6, -50e6)
    coarse = model.simulate(dict(TT, step_s=12.5e-12), CENTRE, offsets, 10e6, folder=tmp_path / "coarse")
    fine = model.simulate(dict(TT, step_s=6.25e-12), CENTRE, offsets, 10e6, folder=tmp_path / "fine")
    coarse, fine = tones.response(coarse)["rej50_db"], tones.response(fine)["rej50_db"]
    print(f"rej50 {coarse:.3f} dB and {fine:.3f} dB")
    assert abs(coarse - fine) < 0.1


def test_unequal_switches_leak_the_floor(tmp_path):
    print("rej50 with equal switches in both banks and with bank B's 2% stronger")
    offsets = (0, 50e6, -50e6)
    equal = model.simulate(TT, CENTRE, offsets, 10e6, folder=tmp_path / "equal")
    unequal = model.simulate(dict(TT, r_sw_b_ohm=0.98 * TT["r_sw_ohm"]), CENTRE, offsets, 10e6,
                             folder=tmp_path / "unequal")
    equal, unequal = tones.response(equal)["rej50_db"], tones.response(unequal)["rej50_db"]
    print(f"rej50 {equal:.2f} dB and {unequal:.2f} dB")
    assert unequal < equal - 1.0


HOLD_BENCH = """
`timescale 1ps/1fs
module hold;
  real emf, out, largest;
  logic en_bias = 1'b1, en_lo = 1'b0;
  pocnpath_model #(.F_LO(400e6), .T_STEP(12.5e-12)) dut (.en_bias(en_bias), .en_lo(en_lo), .cd_trim(3'd3), .emf(emf), .out(out));
  always #6.25 emf = 10e-3 * $sin(6.283185307 * 400e6 * $realtime * 1e-12);
  initial begin
    largest = 0.0;
    repeat (4000) begin #250; if (out != 0.0) largest = 1.0; end
    $display("held %0g", largest);
    en_lo = 1'b1;
    #200000;
    repeat (400) begin #250; largest = (out < 0.0 ? -out : out) > largest ? (out < 0.0 ? -out : out) : largest; end
    $display("running %0g", largest);
    en_bias = 1'b0;
    largest = 0.0;
    #1000000;
    repeat (400) begin #250; largest = (out < 0.0 ? -out : out) > largest ? (out < 0.0 ? -out : out) : largest; end
    $display("unbiased %0g", largest);
    $finish;
  end
endmodule
"""


def test_enables(tmp_path):
    print("en_lo low holds the output at zero, en_bias low leaves both banks equal")
    (tmp_path / "hold.sv").write_text(HOLD_BENCH)
    subprocess.run(["iverilog", "-g2012", "-o", "hold.vvp", model.MODEL, "hold.sv"], cwd=tmp_path, check=True)
    done = subprocess.run(["vvp", "-n", "hold.vvp"], cwd=tmp_path, check=True, capture_output=True, text=True)
    figures = dict(line.split() for line in done.stdout.splitlines() if line.split()[0] in ("held", "running", "unbiased"))
    print(figures)
    assert float(figures["held"]) == 0.0
    assert float(figures["running"]) > 1e-3
    assert float(figures["unbiased"]) < 1e-6


def test_bad_parameters_fail():
    print("missing, unknown, garbled and out-of-range parameters")
    for bad in ({key: value for key, value in TT.items() if key != "c_d_f"},
                dict(TT, c_d=1e-12),
                dict(TT, r_sw_ohm="82"),
                dict(TT, g_a_s=math.nan),
                dict(TT, r_iso_ohm=-266.0),
                dict(TT, edge_s=1e-9),
                [1, 2]):
        with pytest.raises(model.ModelError):
            model.check_parameters(bad)


def test_bad_runs_fail(tmp_path):
    print("off-grid tone, folder in the repository, unsettled window")
    with pytest.raises(model.ModelError, match="grid"):
        model.simulate(TT, CENTRE, (0, 7e6), 10e6, folder=tmp_path)
    with pytest.raises(model.ModelError, match="repository"):
        model.simulate(TT, CENTRE, (0, 50e6), 10e6, folder=model.ROOT + "/model/run")
    with pytest.raises(model.ModelError, match="settled"):
        model.simulate(TT, CENTRE, (0, 50e6, -50e6), 10e6, folder=tmp_path, settle_s=0.0)


def test_broken_model_fails(tmp_path, monkeypatch):
    print("a model that does not compile")
    broken = tmp_path / "broken.sv"
    broken.write_text(open(model.MODEL).read().replace("endmodule", "endmodul"))
    monkeypatch.setattr(model, "MODEL", str(broken))
    with pytest.raises(model.ModelError, match="iverilog failed"):
        model.simulate(TT, CENTRE, (0, 50e6, -50e6), 10e6, folder=tmp_path / "run")


def test_short_output_fails(tmp_path):
    print("output cut short or without its end marker")
    path = tmp_path / "out.dat"
    rows = "".join(f"{index * 1e-11:.15e} 0.0\n" for index in range(200))
    path.write_text("time out\n" + rows)
    with pytest.raises(model.ModelError, match="stops"):
        model.read_samples(str(path), 200)
    path.write_text("time out\n" + rows + "end\n")
    with pytest.raises(model.ModelError, match="expected"):
        model.read_samples(str(path), 300)
    time, output = model.read_samples(str(path), 200)
    assert len(time) == 200 and not np.any(output)


def test_command_line_fails_on_garbled_file(tmp_path):
    print("command line on a garbled parameter file")
    garbled = tmp_path / "garbled.json"
    garbled.write_text(json.dumps(TT)[:-5])
    done = subprocess.run([sys.executable, "-m", "measure.model", "rej50", "--params", str(garbled), "--centre", "400e6"],
                          cwd=model.ROOT, capture_output=True, text=True)
    print(done.stderr.strip())
    assert done.returncode != 0 and "rej50_db" not in done.stdout
