#!/usr/bin/env python3
# Datasheet mismatch plot

import argparse
import glob
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

LIMIT_DB = 28.0


def sample_figures(folder, name):
    """One figure of every mismatch400 sample under a signoff run folder, by sample number."""
    found = {}
    for path in glob.glob(os.path.join(folder, "mismatch400", "tt_sample_*", "post.log")):
        sample = int(re.search(r"tt_sample_(\d+)", path).group(1))
        with open(path) as stream:
            match = re.search(rf"^{name}\s*=\s*(\S+)", stream.read(), re.MULTILINE)
        if not match:
            raise SystemExit(f"{path}: no {name}")
        found[sample] = float(match.group(1))
    if len(found) < 2:
        raise SystemExit(f"{folder}: fewer than two mismatch400 samples")
    return found


def main():
    parser = argparse.ArgumentParser(description="Plot the spread of rej50 over the mismatch400 samples")
    parser.add_argument("folder", help="the spec folder of a signoff run, such as build/signoff/pocnpath/spec")
    parser.add_argument("--label", required=True, help="the run, for the title")
    parser.add_argument("--output", default="doc/mismatch.png")
    args = parser.parse_args()

    rejection = sample_figures(args.folder, "rej50_db")
    values = np.array([rejection[sample] for sample in sorted(rejection)])
    mean, sigma = values.mean(), values.std(ddof=1)
    print(f"{len(values)} samples: mean {mean:.2f} dB, sigma {sigma:.2f} dB, mean - 3 sigma {mean - 3 * sigma:.2f} dB")

    figure, axis = plt.subplots(figsize=(6.4, 3.2), dpi=100)
    axis.plot(sorted(rejection), values, "o", color="tab:blue", label="sample")
    axis.axhline(mean, color="tab:blue", linewidth=0.8, label=f"mean {mean:.1f} dB")
    axis.axhline(mean - 3 * sigma, color="tab:blue", linestyle="--", linewidth=0.8,
                 label=f"mean - 3 sigma {mean - 3 * sigma:.1f} dB")
    axis.axhline(LIMIT_DB, color="tab:red", linewidth=1.0, label=f"limit {LIMIT_DB:.0f} dB")
    axis.set_xticks(sorted(rejection))
    axis.set_xlabel("mismatch sample (seed)")
    axis.set_ylabel("rej50 at 400 MHz (dB)")
    axis.set_title(f"Rejection at ±50 MHz over mismatch, extracted core, {args.label}", fontsize=9)
    axis.legend(fontsize=7, loc="lower right")
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(args.output)
    print(f"wrote {args.output}")


if __name__ == "__main__":
    main()
