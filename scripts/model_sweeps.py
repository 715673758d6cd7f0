#!/usr/bin/env python3
# Model sweeps over the tuning range, trim ends and LO harmonics

import argparse
import datetime
import json
import math
import os
import subprocess
import sys
import tempfile
import time
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from measure import model, tones  # noqa: E402

ROOT = model.ROOT
PARAMETERS = os.path.join(ROOT, "model", "tt_parameters.json")
CENTRES = (400e6, 500e6, 600e6, 700e6, 800e6, 900e6, 1000e6)
CODES = (3, 0, 7)
TRIM_END_HARMONICS = (400e6, 1000e6)
GRID = 5e6
SIDE = 5e6

# The empty f_lo + 5 MHz bin decays through -60 dB of the centre only after about 11 time constants
HARMONIC_CONSTANTS = 12

# The specification's limits, stated at the 400 MHz and 1.0 GHz centres (rej50 at 400 MHz)
LIMITS = {
    "gain_db": ("min", -10.0),
    "dev5_db": ("max", 3.0),
    "drop10_db": ("min", 3.0),
    "asym5_db": ("max", 1.5),
    "rej50_db": ("min", 35.0),
}


def gain_out(parameters, centre):
    """gm_out gain at the centre, linear in dB between its 400 MHz and 1 GHz block figures."""
    low, high = 20 * math.log10(parameters["gain_out"]), 20 * math.log10(parameters["_gain_out_1g"])
    return 10 ** ((low + (high - low) * (centre - 400e6) / 600e6) / 20)


def passband(parameters, centre, code, folder):
    gains = model.simulate(parameters, centre, tones.FILTER_OFFSETS, GRID, code=code, folder=folder)
    return tones.response(gains)


def harmonics(parameters, centre, code, folder):
    """Tones at f_lo, 2 f_lo + 5 MHz and 3 f_lo + 5 MHz; each output relative to the centre tone.

    The harmonic tones sit 5 MHz off so that the 3 f_lo tone does not fold onto the centre tone.
    """
    probes = (0, centre + SIDE, 2 * centre + SIDE, -SIDE, SIDE)
    drive = (centre, 2 * centre + SIDE, 3 * centre + SIDE)
    gains = model.run(parameters, centre, probes, GRID, tones_hz=drive, code=code, folder=folder,
                      settle_s=model.settle_time(model.check_parameters(parameters), code, HARMONIC_CONSTANTS))
    centre_db = tones.db(gains[0])
    return {
        "second_db": tones.db(gains[centre + SIDE]) - centre_db,
        "third_db": tones.db(gains[2 * centre + SIDE]) - centre_db,
        "fold_low_db": tones.db(gains[-SIDE]) - centre_db,
        "fold_high_db": tones.db(gains[SIDE]) - centre_db,
    }


def miss(name, value):
    kind, limit = LIMITS[name]
    return value < limit if kind == "min" else value > limit


def cell(name, value):
    text = f"{value:.2f}"
    return f"**{text} miss**" if name in LIMITS and miss(name, value) else text


def commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "model", "measure/model.py", PARAMETERS],
                           cwd=ROOT, capture_output=True, text=True).stdout.strip()
    return head + (" with uncommitted model changes" if dirty else "")


def write_table(path, parameters, results, run_name):
    lines = [
        "# Model sweeps",
        "",
        f"These figures come from the real-number model (pocnpath_model), not from transistors. They were made by "
        f"`make model-sweeps` ({run_name}) with the tt parameters of the model ({parameters['_source']}).",
        "",
        "Each response is read from a multitone run of the model on a 5 MHz grid, as the filter testbenches do: "
        "the tones at 0, ±5, ±10 and ±50 MHz are ramped on over 30 ns and read over the last grid period once "
        "the settling check passes. The gm_out gain is taken at each centre by interpolating its 400 MHz and 1 GHz "
        "figures in dB. A figure marked **miss** is outside the specification's limit. The specification states "
        "these limits at the 400 MHz and 1.0 GHz centres (rej50 at 400 MHz only) and asym5 untrimmed, so the "
        "other centres and codes 0 and 7 are held to the same limits for information.",
        "",
        "## Tuning range",
        "",
        "| Centre (GHz) | Code | gain_db | dev5_db | drop10_db | asym5_db | rej50_db |",
        "|---|---|---|---|---|---|---|",
    ]
    for (centre, code), figures in results.items():
        lines.append(f"| {centre / 1e9:.1f} | {code} | " + " | ".join(
            cell(name, figures[name]) for name in ("gain_db", "dev5_db", "drop10_db", "asym5_db", "rej50_db")) + " |")
    lines += [
        "| Limit | | ≥ -10 | ≤ 3 | ≥ 3 | ≤ 1.5 | ≥ 35 |",
        "",
        "## LO harmonics and folding",
        "",
        "A second run drives a tone at f_lo with tones at 2·f_lo + 5 MHz and 3·f_lo + 5 MHz, at every centre for "
        "code 3 and at 0.4 and 1.0 GHz for codes 0 and 7. Each "
        "figure is the output at the frequency named, in dB relative to the output of the centre tone at f_lo. "
        "The tone at 3·f_lo + 5 MHz is taken down by the third harmonic of the switching, whose phase sequence "
        "is reversed in a 4-path bank, so it folds to f_lo − 5 MHz and not to f_lo + 5 MHz. The differential "
        "banks take no even harmonic, so the 2·f_lo tone reaches the output only through the RF nodes.",
        "",
        "| Centre (GHz) | Code | 2·f_lo + 5 MHz | 3·f_lo + 5 MHz | fold at f_lo − 5 MHz | f_lo + 5 MHz |",
        "|---|---|---|---|---|---|",
    ]
    for (centre, code), figures in results.items():
        if "second_db" not in figures:
            continue
        empty = f"{figures['fold_high_db']:.1f}" if figures["fold_high_db"] > -80 else "< -80"
        lines.append(f"| {centre / 1e9:.1f} | {code} | " + " | ".join(
            f"{figures[name]:.1f}" for name in ("second_db", "third_db", "fold_low_db")) + f" | {empty} |")
    # Group the misses by figure and code
    missed = {}
    for (centre, code), figures in results.items():
        for name in LIMITS:
            if miss(name, figures[name]):
                missed.setdefault((name, code), []).append(f"{centre / 1e9:.1f}")
    count = sum(len(centres) for centres in missed.values())
    summary = "; ".join(f"{name} at code {code} ({', '.join(centres)} GHz)" for (name, code), centres in missed.items())
    lines += [
        "",
        "## Notes",
        "",
        f"{count} figure{'s' if count != 1 else ''} of the tuning table miss{'es' if count == 1 else ''} "
        f"a limit{': ' + summary if missed else ''}. "
        "Codes 0 and 7 set C_d to 0.8 and 1.27 of nominal, which the corners need, so at tt they move the pole "
        "away from its design value. Code 0 widens the passband and lowers rej50, and code 7 narrows it and "
        "raises dev5 and asym5.",
        "",
        "The model has no mismatch, so the switch-resistance floor of the two banks cancels exactly and rej50 is "
        "set by the shape of the shifted pair (f_p and δ) and by the shift of C_rf. C_rf holds the switches and "
        "the gm_out input but not the wires of the drawn core. The gm_out gain above 1 GHz is not modelled, so "
        "the harmonic figures take gm_out as flat from f_lo to 3·f_lo. An empty bin is shown as below -80 dB "
        "because what remains there is the start transient, still decaying.",
        "",
    ]
    with open(path, "w") as stream:
        stream.write("\n".join(lines))


def write_plot(path, results):
    try:
        import matplotlib
        matplotlib.use("Agg")
        from matplotlib import pyplot
    except ImportError:
        print("model_sweeps: matplotlib is missing, so no plot was written", file=sys.stderr)
        return False
    figure, axes = pyplot.subplots(1, 3, figsize=(9, 2.8))
    for code in CODES:
        centres = [centre / 1e9 for centre in CENTRES]
        for axis, name in zip(axes, ("rej50_db", "dev5_db", "asym5_db")):
            axis.plot(centres, [results[centre, code][name] for centre in CENTRES], marker="o", label=f"code {code}")
            axis.set_title(name, fontsize=9)
            axis.set_xlabel("centre (GHz)", fontsize=8)
            axis.tick_params(labelsize=7)
            axis.grid(alpha=0.3)
    for axis, name in zip(axes, ("rej50_db", "dev5_db", "asym5_db")):
        kind, limit = LIMITS[name]
        axis.axhline(limit, color="red", linewidth=0.8, linestyle="--")
    axes[0].legend(fontsize=7, loc="center right")
    figure.suptitle("pocnpath model, tt parameters", fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    return True


def main(argv=None):
    parser = argparse.ArgumentParser(description="Sweep the model over centre, trim code and LO harmonics")
    parser.add_argument("--params", default=PARAMETERS)
    parser.add_argument("--folder", help="run folder, outside the repository (default: a new temporary one)")
    parser.add_argument("--jobs", type=int, default=2, help="model runs at a time")
    args = parser.parse_args(argv)
    folder = args.folder or tempfile.mkdtemp(prefix="pocnpath_sweeps_")
    started = time.time()
    try:
        base = model.load_parameters(args.params)
        if "_gain_out_1g" not in base or "_source" not in base:
            raise model.ModelError(f"{args.params}: no _gain_out_1g or _source entry")

        # Run every centre and code, two model runs at a time
        jobs = []
        for code in CODES:
            for centre in CENTRES:
                parameters = dict(base, f_lo_hz=centre, gain_out=gain_out(base, centre))
                name = f"{centre / 1e6:.0f}MHz_code{code}"
                jobs.append(((centre, code), passband, parameters, os.path.join(folder, name + "_passband")))
                if code == 3 or centre in TRIM_END_HARMONICS:
                    jobs.append(((centre, code), harmonics, parameters, os.path.join(folder, name + "_harmonics")))

        def work(job):
            key, function, parameters, place = job
            figures = function(parameters, key[0], key[1], place)
            print(f"{key[0] / 1e6:.0f} MHz code {key[1]} {function.__name__}: "
                  + ", ".join(f"{name} {value:.2f}" for name, value in figures.items()), flush=True)
            return key, figures

        results = {}
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            for key, figures in pool.map(work, jobs):
                results.setdefault(key, {}).update(figures)
    except model.ModelError as error:
        print(f"model_sweeps: {error}", file=sys.stderr)
        return 1

    run_name = f"commit {commit()}, {datetime.date.today().isoformat()}"
    write_table(os.path.join(ROOT, "doc", "model_sweeps.md"), base, results, run_name)
    plotted = write_plot(os.path.join(ROOT, "doc", "model_sweeps.png"), results)
    print(f"wrote doc/model_sweeps.md{' and doc/model_sweeps.png' if plotted else ''} "
          f"after {time.time() - started:.0f} s, runs in {folder}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
