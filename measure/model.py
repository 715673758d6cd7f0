# Runs of the filter model

import argparse
import json
import math
import os
import subprocess
import sys
import tempfile

from .equations import thevenin
from .tones import CHECK_SHIFTS, FILTER_OFFSETS, check_settled, response
from .waveform import WaveformError, load, phasor

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MODEL = os.path.join(ROOT, "model", "pocnpath_model.sv")

# Parameter keys and the model's parameter names
PARAMETERS = {
    "f_lo_hz": "F_LO",
    "r_sw_ohm": "R_SW",
    "c_d_f": "C_D",
    "c_rf_f": "C_RF",
    "g_a_s": "G_A",
    "g_b_s": "G_B",
    "r_iso_ohm": "R_ISO",
    "r_port_half_ohm": "R_PORT_HALF",
    "gain_out": "GAIN_OUT",
    "edge_s": "T_EDGE",
}
# Bank B's switch resistance, where its baseband sits at another level than bank A's
OPTIONAL = {"step_s": "T_STEP", "r_sw_b_ohm": "R_SW_B"}
POSITIVE = ("f_lo_hz", "r_sw_ohm", "r_sw_b_ohm", "c_d_f", "r_iso_ohm", "r_port_half_ohm")
STEPS_PER_PERIOD = 200
RAMP_S = 30e-9
SETTLE_CONSTANTS = 7.5
FEMTO = 1e-15


class ModelError(Exception):
    """A model run that failed or can't be measured."""


def check_parameters(parameters):
    """Return the parameters as floats, or raise on a missing, unknown or unusable value."""
    if not isinstance(parameters, dict):
        raise ModelError("the parameters are not a dictionary")
    known = set(PARAMETERS) | set(OPTIONAL)
    unknown = [key for key in parameters if key not in known and not key.startswith("_")]
    if unknown:
        raise ModelError(f"unknown parameter {', '.join(sorted(unknown))}")
    missing = [key for key in PARAMETERS if key not in parameters]
    if missing:
        raise ModelError(f"missing parameter {', '.join(missing)}")
    values = {}
    for key in list(PARAMETERS) + [key for key in OPTIONAL if key in parameters]:
        value = parameters[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ModelError(f"parameter {key} is not a finite number ({value!r})")
        if value < 0 or (key in POSITIVE and value == 0):
            raise ModelError(f"parameter {key} is out of range ({value!r})")
        values[key] = float(value)
    if values["edge_s"] >= 0.25 / values["f_lo_hz"]:
        raise ModelError("edge_s must be shorter than a quarter of the LO period")
    return values


def step_fs(values, grid_hz):
    """Time step in whole femtoseconds: even, a divisor of the grid period, at most T_lo/200."""
    period = 1 / grid_hz / FEMTO
    if abs(period - round(period)) > 1e-6 * period:
        raise ModelError(f"the grid period of {grid_hz:g} Hz is not a whole number of femtoseconds")
    period = int(round(period))
    if "step_s" in values:
        step = values["step_s"] / FEMTO
        if abs(step - round(step)) > 1e-6 or round(step) % 2 or period % round(step):
            raise ModelError(f"step_s of {values['step_s']:g} s is not an even number of femtoseconds "
                             f"that divides the grid period")
        return int(round(step))
    limit = int(1 / values["f_lo_hz"] / STEPS_PER_PERIOD / FEMTO)
    for step in range(limit - limit % 2, 1, -2):
        if period % step == 0:
            return step
    raise ModelError("no time step fits the grid")


def bench_source(values, step, steps, first, tones, emf, code):
    """Testbench text: the model, a ramped tone set, and the output written from sample first on."""
    named = dict(PARAMETERS, r_sw_b_ohm="R_SW_B") if "r_sw_b_ohm" in values else PARAMETERS
    overrides = ",\n    ".join(f".{name}({values[key]!r})" for key, name in named.items())
    step_ps = step * FEMTO * 1e12
    drive = " + ".join(f"$sin({2 * math.pi * tone!r} * moment)" for tone in tones)
    return f"""// Model tone bench
`timescale 1ps/1fs

module bench;
  real emf = 0.0;
  real out;
  real moment, ramp;
  logic en_bias = 1'b1;
  logic en_lo = 1'b1;
  logic [2:0] code = 3'd{code};
  integer file;

  pocnpath_model #(
    {overrides},
    .T_STEP({step * FEMTO!r})
  ) dut (.en_bias(en_bias), .en_lo(en_lo), .cd_trim(code), .emf(emf), .out(out));

  // Drive half a step ahead of the model, and read its output half a step after
  initial begin
    file = $fopen("out.dat", "w");
    if (file == 0)
      $fatal(1, "can't open out.dat");
    $fwrite(file, "time out\\n");
    #({step_ps / 2!r});
    for (int n = 1; n <= {steps}; n++) begin
      if (n - 1 >= {first})
        $fwrite(file, "%.15e %.15e\\n", (n - 1) * {step * FEMTO!r}, out);
      moment = n * {step * FEMTO!r};
      ramp = moment < {RAMP_S!r} ? 0.5 * (1.0 - $cos({math.pi / RAMP_S!r} * moment)) : 1.0;
      emf = {emf!r} * ramp * ({drive});
      #({step_ps!r});
    end
    $fwrite(file, "end\\n");
    $fclose(file);
    $finish;
  end
endmodule
"""


def inside_repository(folder):
    """True for a folder among the sources; the ignored build folder, where signoff runs, is allowed."""
    folder = os.path.realpath(folder)
    build = os.path.join(ROOT, "build")
    if folder == build or folder.startswith(build + os.sep):
        return False
    return folder == ROOT or folder.startswith(ROOT + os.sep)


def settle_time(values, code, constants=SETTLE_CONSTANTS):
    """Settling time as a number of the bank's time constant 4 R_th C_d at the trim code."""
    r_th = thevenin(values["r_iso_ohm"], values["r_sw_ohm"], values["r_port_half_ohm"])
    return constants * 4 * r_th * values["c_d_f"] * (24 + 2 * code) / 30


def run(parameters, centre_hz, offsets_hz, grid_hz, tones_hz=None, emf=10e-3, code=3, folder=None,
        settle_s=None, log=None):
    """Complex gains at centre + each offset over emf/2, with tones at tones_hz (default: the same places).

    The tones are ramped on over RAMP_S and the run settles for settle_s after that (default:
    SETTLE_CONSTANTS time constants of a bank) before the check window.
    """
    values = check_parameters(parameters)
    if code not in range(8):
        raise ModelError(f"trim code {code!r} is not 0 to 7")
    offsets = list(offsets_hz)
    if 0 not in offsets:
        raise ModelError("the offsets must hold the centre (0)")
    tones = [centre_hz + offset for offset in offsets] if tones_hz is None else list(tones_hz)
    for frequency in tones + [centre_hz + offset for offset in offsets]:
        if frequency <= 0 or abs(frequency / grid_hz - round(frequency / grid_hz)) > 1e-9:
            raise ModelError(f"{frequency:g} Hz is not on the {grid_hz:g} Hz grid")
    if folder is None:
        folder = tempfile.mkdtemp(prefix="pocnpath_model_")
    if inside_repository(folder):
        raise ModelError(f"{folder}: model runs must not write into the repository")
    os.makedirs(folder, exist_ok=True)

    # Size the run: ramp, settling, then the check window and the measured grid period
    if settle_s is None:
        settle_s = settle_time(values, code)
    step = step_fs(values, grid_hz)
    period_steps = int(round(1 / grid_hz / FEMTO)) // step
    kept = period_steps + int(math.ceil(max(CHECK_SHIFTS) * period_steps)) + 1
    steps = int(math.ceil((RAMP_S + settle_s) / (step * FEMTO))) + kept
    first = steps - kept
    with open(os.path.join(folder, "bench.sv"), "w") as stream:
        stream.write(bench_source(values, step, steps, first, tones, emf, code))

    # Compile and run in the folder
    for command in (["iverilog", "-g2012", "-o", "bench.vvp", MODEL, "bench.sv"], ["vvp", "-n", "bench.vvp"]):
        try:
            done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
        except OSError as error:
            raise ModelError(f"can't start {command[0]} ({error.strerror})") from None
        with open(os.path.join(folder, command[0] + ".log"), "w") as stream:
            stream.write(done.stdout + done.stderr)
        if done.returncode != 0 or "FATAL" in done.stdout + done.stderr or "error" in done.stderr.lower():
            tail = (done.stdout + done.stderr).strip().splitlines()[:5]
            raise ModelError(f"{command[0]} failed in {folder}: " + " / ".join(tail))
    if log:
        log(f"model run of {steps} steps of {step / 1e3:g} ps in {folder}")

    time, output = read_samples(os.path.join(folder, "out.dat"), kept)
    try:
        gains = plain_gains(time, output, centre_hz, grid_hz, offsets, emf)
    except WaveformError as error:
        raise ModelError(str(error)) from None
    return gains


def plain_gains(time, output, centre, grid, offsets, emf):
    """Gains over the last grid period, every tone read with a plain window.

    The model's output holds its tones and the LO's harmonics of them, all on the grid, so whole
    grid periods keep them apart; a Hann window would let a harmonic one bin away into a tone's
    bin. The windows a quarter and half a period earlier must agree.
    """
    period = 1 / grid
    start = time[-1] - period

    def read(begin):
        return {offset: phasor(time, output, centre + offset, begin, period) / (emf / 2) for offset in offsets}

    later = read(start)
    for shift in CHECK_SHIFTS:
        check_settled(read(start - shift * period), later, "model", shift)
    return later


def read_samples(path, expected):
    """Time and output of a model run, which must hold exactly expected samples and the end marker."""
    try:
        with open(path) as stream:
            lines = stream.read().splitlines()
    except OSError as error:
        raise ModelError(f"{path}: no output ({error.strerror})") from None
    if not lines or lines[-1].strip() != "end":
        raise ModelError(f"{path}: the output stops before the end of the run")
    if len(lines) != expected + 2:
        raise ModelError(f"{path}: {len(lines) - 2} samples, {expected} expected")
    samples = path + ".samples"
    with open(samples, "w") as stream:
        stream.write("\n".join(lines[:-1]) + "\n")
    try:
        time, columns = load(samples, ["out"])
    except WaveformError as error:
        raise ModelError(str(error)) from None
    return time, columns["out"]


def simulate(parameters, centre_hz, offsets_hz, grid_hz, emf=10e-3, code=3, folder=None, **options):
    """{offset: complex gain over the available EMF/2} for a tone at centre + each offset."""
    return run(parameters, centre_hz, offsets_hz, grid_hz, emf=emf, code=code, folder=folder, **options)


def load_parameters(path):
    try:
        with open(path) as stream:
            parameters = json.load(stream)
    except OSError as error:
        raise ModelError(f"{path}: can't read the parameters ({error.strerror})") from None
    except json.JSONDecodeError as error:
        raise ModelError(f"{path}: not JSON ({error.msg}, line {error.lineno})") from None
    check_parameters(parameters)
    return parameters


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the pocnpath model on a tone set")
    parser.add_argument("kind", choices=("rej50", "filter"),
                        help="rej50: centre and +-50 MHz on a 10 MHz grid; filter: every filter offset on a 5 MHz grid")
    parser.add_argument("--params", required=True, help="JSON file of model parameters")
    parser.add_argument("--centre", type=float, required=True, help="centre, which also sets f_lo")
    parser.add_argument("--code", type=int, default=3, help="C_d trim code")
    parser.add_argument("--emf", type=float, default=10e-3, help="peak EMF of each tone, differential")
    parser.add_argument("--folder", help="run folder, outside the repository (default: a new temporary one)")
    args = parser.parse_args(argv)
    try:
        parameters = dict(load_parameters(args.params), f_lo_hz=args.centre)
        if args.kind == "rej50":
            offsets, grid = (0, 50e6, -50e6), 10e6
        else:
            offsets, grid = FILTER_OFFSETS, 5e6
        gains = simulate(parameters, args.centre, offsets, grid, emf=args.emf, code=args.code, folder=args.folder,
                         log=lambda text: print(text, file=sys.stderr))
    except ModelError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    figures = response(gains)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
