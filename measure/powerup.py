# Power-up of the whole filter under pocnpath_ctrl

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from .spice_run import BENCHES, SpiceError, bench_deck, run_environment, run_ngspice

ROOT = BENCHES.parent
# The wrapper goes first, because its timescale must reach the controller; d_cosim passes no
# events to a program compiled with the default unit of 1 s.
SOURCES = (BENCHES / "powerup_ctrl.sv", ROOT / "rtl" / "pocnpath_ctrl.sv")
STDCELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
# en rises at 1.5 us and ready about 3.16 us into the run at 50 MHz, so two 25 ns windows fit
# after ready; a later ready leaves no room and fails the run.
STOP = "3.23u"
# The LO's pulse source starts 240 ns before en_lo, so that its breakpoints cost nothing through
# the rail wait; a run whose en_lo comes before it is refused.
LO_START_S = 2.6e-6
LO_START = f"{LO_START_S * 1e9:g}n"
CENTRE_HZ = 400e6
EMF = 10e-3
WINDOW_S = 25e-9
NOMINAL_CODE = (1, 1, 0)
# The controller counts its waits in clock periods, so the time from en to ready at the
# operating clock is the run's time scaled by the ratio of the two clocks.
BENCH_CLOCK_HZ = 50e6
OPERATING_CLOCK_HZ = 32e6


class PowerupError(Exception):
    pass


def load_columns(path):
    """Columns of a wrdata file written with wr_vecnames and wr_singlescale, at ngspice's own time points."""
    try:
        with open(path) as handle:
            names = handle.readline().split()
            rows = np.loadtxt(handle, ndmin=2)
    except (OSError, ValueError) as error:
        raise PowerupError(f"unreadable waveform {path}: {error}")
    if not names or names[0] != "time" or rows.shape[1] != len(names) or len(rows) < 1000:
        raise PowerupError(f"{path} does not hold the expected columns and rows")
    time = rows[:, 0]
    if np.any(np.diff(time) <= 0):
        raise PowerupError(f"{path}: time does not increase")
    return time, {name: rows[:, index] for index, name in enumerate(names)}


def first_rise(time, wave, level, what):
    above = np.flatnonzero(wave > level)
    if len(above) == 0:
        raise PowerupError(f"{what} never rose")
    index = above[0]
    if index == 0:
        return float(time[0])
    earlier, later = wave[index - 1], wave[index]
    return float(time[index - 1] + (level - earlier) / (later - earlier) * (time[index] - time[index - 1]))


def tone_gain(time, output, start, length):
    """Gain of the centre tone over the available EMF/2, from a uniform resampling of the window."""
    if start < time[0] or start + length > time[-1]:
        raise PowerupError(f"the window {start * 1e9:.1f} to {(start + length) * 1e9:.1f} ns lies outside the run")
    count = int(round(length * CENTRE_HZ * 200))
    grid = start + np.arange(count) * length / count
    samples = np.interp(grid, time, output)
    phasor = 2 * np.mean(samples * np.exp(-2j * math.pi * CENTRE_HZ * grid))
    return abs(phasor) / (EMF / 2)


def db(gain):
    """Gain in dB, with a floor for a tone that never arrived."""
    return 20 * math.log10(max(gain, 1e-12))


def figures(path, lo_start=LO_START_S):
    time, column = load_columns(path)
    supply = float(column["supply"][-1])
    half = supply / 2
    if "request" not in column:
        raise PowerupError(f"{path} has no request column")
    request_at = first_rise(time, column["request"], half, "en")
    bias_at = first_rise(time, column["en_bias"], half, "en_bias")
    lo_at = first_rise(time, column["en_lo"], half, "en_lo")
    ready_at = first_rise(time, column["ready"], half, "ready")
    if lo_at < lo_start + 10e-9:
        raise PowerupError(f"en_lo rose at {lo_at * 1e9:.1f} ns, before the LO source runs from {lo_start * 1e9:.0f} ns")
    output = column["out"]
    failures = []

    # Check the order of the enables
    if not bias_at < lo_at < ready_at:
        failures.append(f"order: en_bias {bias_at * 1e9:.1f} ns, en_lo {lo_at * 1e9:.1f} ns, ready {ready_at * 1e9:.1f} ns")
    # The phases are judged once the supply is up; during the ramp every gate is undefined
    up_at = first_rise(time, column["supply"], 0.9 * supply, "the supply")
    held = (time > up_at) & (time < lo_at)
    if np.max(column["ph1"][held]) > 0.1 * supply:
        failures.append("a phase moved between the end of the supply ramp and en_lo")
    code = tuple(int(np.interp(lo_at, time, column[f"cd_trim{bit}"]) > half) for bit in range(3))
    if code != NOMINAL_CODE:
        failures.append(f"cd_trim was {code} at en_lo, not the trim input {NOMINAL_CODE}")
    for failure in failures:
        print(f"powerup: {failure}", file=sys.stderr)

    # Rail at en_lo against its final value
    rail = column["rail"]
    if not rail[-1] > 0.1 * supply:
        raise PowerupError(f"the rail ends at {rail[-1]:.3f} V, so it never came up")
    rail_error = 100 * abs(np.interp(lo_at, time, rail) / rail[-1] - 1)

    # Centre tone after ready, and at the end of the run
    first = tone_gain(time, output, ready_at, WINDOW_S)
    last = tone_gain(time, output, time[-1] - WINDOW_S, WINDOW_S)
    if time[-1] - WINDOW_S < ready_at + WINDOW_S / 2:
        raise PowerupError("the run ends too soon after ready for two windows")

    return {
        "sequence_failures": len(failures),
        "ready_us": ready_at * 1e6,
        "ready_after_en_32mhz_us": (ready_at - request_at) * BENCH_CLOCK_HZ / OPERATING_CLOCK_HZ * 1e6,
        "lo_after_bias_us": (lo_at - bias_at) * 1e6,
        "ready_after_lo_ns": (ready_at - lo_at) * 1e9,
        "rail_error_pct": rail_error,
        "ramp_phase_v": float(np.max(column["ph1"][time <= up_at])),
        "centre_gain_db": db(first),
        "ready_settling_db": abs(db(last) - db(first)),
    }


def compile_logic(folder):
    target = folder / "ctrl.vvp"
    print("powerup: compiling pocnpath_ctrl for d_cosim", flush=True)
    done = subprocess.run(["iverilog", "-g2012", "-o", str(target), *map(str, SOURCES)], capture_output=True, text=True)
    if done.returncode != 0 or not target.exists():
        raise PowerupError(f"iverilog failed: {done.stdout}{done.stderr}")
    return target


def main(argv=None):
    parser = argparse.ArgumentParser(description="Power the whole filter up under pocnpath_ctrl in d_cosim")
    parser.parse_args(argv)
    try:
        folder, header, netlist = run_environment()
    except SpiceError as error:
        print(f"powerup: {error}", file=sys.stderr)
        return 2
    try:
        if not STDCELLS.exists():
            raise PowerupError(f"no standard-cell netlist at {STDCELLS}")
        program = compile_logic(folder)
        deck = bench_deck(BENCHES / "powerup.sp", header, netlist)
        deck, count = re.subn(r"(?m)^\.include\s+\S*STDCELLS$", f".include {STDCELLS}", deck)
        if count != 1:
            raise PowerupError("benches/powerup.sp must include STDCELLS once")
        for placeholder, value in (("CTRL_VVP", str(program)), ("STOP", STOP), ("LO_START", LO_START)):
            if deck.count(placeholder) != 1:
                raise PowerupError(f"benches/powerup.sp must name {placeholder} once")
            deck = deck.replace(placeholder, value)
        run_ngspice(deck, folder, "powerup", "powerup")
        found = figures(folder / "powerup.dat")
    except (PowerupError, SpiceError) as error:
        print(f"powerup: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
