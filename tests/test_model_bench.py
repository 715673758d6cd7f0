# Model bench tests

import math

import numpy as np
import pytest

from measure import model_bench

BLOCKS = """r_sw_ohm = 77.62
r_sw_b_ohm = 76.90
r_iso_ohm = 267.87
vcm_v = 0.312
g_a_s = 0.0021169
g_b_s = 0.0022667
c_d_f = 3.8582e-11
c_rf_f = 2.0624e-13
gain_out = 1.406
"""


def test_block_figures_are_read():
    print("every block figure is read from the echo lines")
    found = model_bench.parse_blocks("noise\n" + BLOCKS)
    assert found["c_d_f"] == pytest.approx(3.8582e-11)
    values = model_bench.parameters(found, 400e6)
    assert values["g_b_s"] > values["g_a_s"]
    assert values["r_port_half_ohm"] == 25.0


@pytest.mark.parametrize("text", [BLOCKS.replace("c_rf_f = 2.0624e-13\n", ""),
                                  BLOCKS.replace("2.0624e-13", "nan_garbled"),
                                  BLOCKS.replace("77.62", "-77.62")])
def test_bad_block_output_fails(text):
    print("a missing, garbled or negative block figure must be refused")
    with pytest.raises(model_bench.ModelBenchError):
        model_bench.parse_blocks(text)


def write_tones(path, levels, end=340e-9):
    """A settled centre and +-50 MHz tones with the given gains over emf/2."""
    time = np.arange(0, end, 10e-12)
    out = sum(level * model_bench.EMF / 2 * np.sin(2 * math.pi * (400e6 + offset) * time)
              for offset, level in levels.items())
    np.savetxt(path, np.column_stack([time, out]), header="time out", comments=" ")


def test_transistor_rejection_of_known_tones(tmp_path):
    print("tones 40 and 36 dB below the centre give rej50 = 36 dB")
    path = tmp_path / "tones.dat"
    write_tones(path, {0: 1.0, 50e6: 10 ** (-40 / 20), -50e6: 10 ** (-36 / 20)})
    assert model_bench.transistor_rejection(path, 400e6) == pytest.approx(36.0, abs=0.05)
