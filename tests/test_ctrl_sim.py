# Control logic bench log tests

import pytest

from measure import ctrl_sim

LOG = """ctrl_tb: start-up
ctrl_tb: centre gain 2.67 dB after ready
failures = 3
ctrl_tb.sv:239: $finish called at 17256000000 (1fs)
"""


def test_count_read_from_log():
    print("a log with three failures gives 3")
    assert ctrl_sim.read_count(LOG, "failures") == 3


@pytest.mark.parametrize("text", [
    "ctrl_tb: start-up\n",
    "failures = three\n",
    "failures = -1\n",
    "failures = 0\nfailures = 0\n",
    "ctrl_tb: time-out after 4000 cycles\nfailures = 0\n",
])
def test_bad_log_fails(text):
    print(f"{text!r} must be refused")
    with pytest.raises(ctrl_sim.BenchError):
        ctrl_sim.read_count(text, "failures")


def test_missing_model_fails(tmp_path):
    print("a model that is not there must fail the run")
    assert ctrl_sim.main(["--model", str(tmp_path / "nokit_model.sv")]) == 1


def test_broken_source_fails(tmp_path):
    print("a controller that does not compile must fail the run")
    broken = tmp_path / "broken.sv"
    broken.write_text("module pocnpath_ctrl (input logic clk_ctrl\n")
    assert ctrl_sim.main(["--rtl", str(broken), "--model", str(broken)]) == 1
