#!/usr/bin/env python3
# Datasheet response plot

import argparse
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from measure import equations, tones  # noqa: E402
from measure.fit import fit_shape  # noqa: E402
from measure.waveform import load  # noqa: E402


def tone_levels(path, centre):
    time, columns = load(path, ["out"])
    gain, _ = tones.fitted_gains(time, columns["out"], centre, 5e6, tones.FILTER_OFFSETS, 10e-3, path)
    return {offset: tones.db(value) for offset, value in gain.items()}


def main():
    parser = argparse.ArgumentParser(description="Plot the filter response from filter bench runs")
    parser.add_argument("--run", action="append", nargs=3, metavar=("LABEL", "CENTRE", "TONES"), required=True,
                        help="a label, the centre in Hz and the tones.dat of a filter bench run")
    parser.add_argument("--output", default="doc/response.png")
    args = parser.parse_args()

    figure, axis = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    sweep = np.linspace(-60e6, 60e6, 1201)
    for label, centre, path in args.run:
        print(f"reading {path}")
        levels = tone_levels(path, float(centre))
        offsets = sorted(levels)
        shape = fit_shape(offsets, [levels[offset] for offset in offsets])
        print(f"{label}: delta {shape['delta']:.3f}, pole {shape['pole_hz'] / 1e6:.3f} MHz, fit error {shape['rms_error_db']:.2f} dB rms")
        model = np.abs(equations.difference_response(sweep, shape["delta"], shape["pole_hz"]))
        model_db = 20 * np.log10(model / np.abs(equations.difference_response([0.0], shape["delta"], shape["pole_hz"]))[0]) + levels[0]
        line, = axis.plot(sweep / 1e6, model_db, label=f"{label}, averaged model fitted (delta {shape['delta']:.2f})")
        axis.plot(np.array(offsets) / 1e6, [levels[offset] for offset in offsets], "o", color=line.get_color(),
                  label=f"{label}, tones on the extracted core")

    axis.set_xlabel("offset from the centre (MHz)")
    axis.set_ylabel("gain over available input (dB)")
    axis.set_ylim(-50, 5)
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=7, loc="lower center")
    figure.tight_layout()
    figure.savefig(args.output)
    print(f"wrote {args.output}")


if __name__ == "__main__":
    main()
