# Model against transistors on the 50 MHz rejection

import argparse
import json
import re
import sys

from . import model
from .tones import FILTER_OFFSETS, fitted_gains, response
from .spice_run import BENCHES, SpiceError, bench_deck, run_environment, run_ngspice
from .trim import NOMINAL_CODE
from .waveform import WaveformError, load

OFFSETS = (0, 50e6, -50e6)
GRID_HZ = 10e6
EMF = 10e-3
BLOCK_FIGURES = ("r_sw_ohm", "r_sw_b_ohm", "r_iso_ohm", "vcm_v", "g_a_s", "g_b_s", "c_d_f", "c_rf_f", "gain_out")

# Phase edge of the switch conductance. The lo_gen bench gave 10-90% gate edges of 20 to 32 ps
# over the corners; the conductance turns on over the part of the edge above vcm + Vth.
EDGE_S = 20e-12


class ModelBenchError(Exception):
    pass


def parse_blocks(text):
    """Block figures from the echo lines of benches/model_blocks.sp."""
    found = {}
    for line in text.splitlines():
        match = re.match(r"\s*(\w+)\s*=\s*(\S+)\s*$", line)
        if match and match.group(1) in BLOCK_FIGURES:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise ModelBenchError(f"unreadable block figure: {line.strip()}")
    missing = [name for name in BLOCK_FIGURES if name not in found]
    if missing:
        raise ModelBenchError(f"the block runs printed no {', '.join(missing)}")
    bad = [name for name in BLOCK_FIGURES if not found[name] > 0]
    if bad:
        raise ModelBenchError(f"block figures not positive: {', '.join(bad)}")
    return found


def parameters(blocks, f_lo):
    return {
        "f_lo_hz": f_lo,
        "r_sw_ohm": blocks["r_sw_ohm"],
        "r_sw_b_ohm": blocks["r_sw_b_ohm"],
        "c_d_f": blocks["c_d_f"],
        "c_rf_f": blocks["c_rf_f"],
        "g_a_s": blocks["g_a_s"],
        "g_b_s": blocks["g_b_s"],
        "r_iso_ohm": blocks["r_iso_ohm"],
        "r_port_half_ohm": 25.0,
        "gain_out": blocks["gain_out"],
        "edge_s": EDGE_S,
    }


def transistor_rejection(path, centre):
    """rej50 of the whole filter, the centre fitted with its in-band ring, as in filter400."""
    time, columns = load(path, ["out"])
    gain, _ = fitted_gains(time, columns["out"], centre, GRID_HZ, OFFSETS, EMF, "transistors")
    return response(gain)["rej50_db"]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Block runs, a short transistor run and the filter model at one corner")
    parser.add_argument("--centre", type=float, default=400e6)
    parser.add_argument("--response", action="store_true",
                        help="run the model alone over the passband and stopband tones, with no transistor run")
    args = parser.parse_args(argv)
    try:
        folder, header, netlist = run_environment()
    except SpiceError as error:
        print(f"model: {error}", file=sys.stderr)
        return 2

    try:
        # Take the model's parameters from the blocks at this corner
        output = run_ngspice(bench_deck(BENCHES / "model_blocks.sp", header, netlist), folder, "blocks", "model")
        blocks = parse_blocks(output)
        values = parameters(blocks, args.centre)
        (folder / "parameters.json").write_text(json.dumps(values, indent=1) + "\n")
        print(f"code = {NOMINAL_CODE}")
        for name in BLOCK_FIGURES:
            print(f"{name} = {blocks[name]:.6g}")

        if args.response:
            print("model: running the real-number model", flush=True)
            gain = model.simulate(values, args.centre, FILTER_OFFSETS, 5e6, emf=EMF, code=NOMINAL_CODE, folder=folder / "model")
            for name, value in response(gain).items():
                print(f"{name} = {value:.6g}")
            return 0

        # Run the whole filter on transistors
        run_ngspice(bench_deck(BENCHES / "model400.sp", header, netlist), folder, "transistors", "model")
        measured = transistor_rejection(folder / "tones.dat", args.centre)
        print(f"transistor_rej50_db = {measured:.6g}", flush=True)

        # Run the model with the same tones
        print("model: running the real-number model", flush=True)
        gain = model.simulate(values, args.centre, OFFSETS, GRID_HZ, emf=EMF, code=NOMINAL_CODE, folder=folder / "model")
        predicted = response(gain)["rej50_db"]
    except (SpiceError, ModelBenchError, WaveformError, model.ModelError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    print(f"model_rej50_db = {predicted:.6g}")
    print(f"error_db = {abs(predicted - measured):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
