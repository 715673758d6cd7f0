# Multitone filter measurement

import argparse
import math
import os
import sys

import numpy as np

from .waveform import WaveformError, load, mean, phasor, tapered_phasor

SETTLE_TOLERANCE = 0.02
PRODUCT_TOLERANCE = 0.05
SETTLE_FLOOR_DB = -60.0
CHECK_SHIFT = 0.25
RF_PORT_OHM = 50.0
FILTER_OFFSETS = (0, 5e6, -5e6, 10e6, -10e6, 50e6, -50e6)


def db(value):
    return 20 * math.log10(abs(value)) if value else -math.inf


def gains(time, output, centre, offsets, emf, start, length):
    """Complex gain of each tone over the available input, emf/2."""
    return {offset: phasor(time, output, centre + offset, start, length) / (emf / 2) for offset in offsets}


def check_settled(earlier, later, what):
    """Raise if the size of a tone moved between the check window and the measured one by more than the tolerance.

    Sizes are compared, not phasors, because every figure is a ratio of sizes: the far bins of
    the filter keep turning slowly in phase by a few % long after their size has settled.
    """
    floor = abs(later[0]) * 10 ** (SETTLE_FLOOR_DB / 20)
    for offset in later:
        change = abs(abs(later[offset]) - abs(earlier[offset])) / max(abs(later[offset]), floor)
        if change > SETTLE_TOLERANCE:
            raise WaveformError(f"{what}: the tone at {offset / 1e6:+g} MHz changed in size by {change:.1%} "
                                f"between windows {CHECK_SHIFT:g} grid period apart, so the filter has not settled")


def response(gain):
    """Figures of one filter response from its complex gains, keyed by offset in Hz."""
    level = {offset: db(value) for offset, value in gain.items()}
    centre = level[0]
    figures = {"gain_db": centre}
    if 5e6 in level and -5e6 in level:
        figures["dev5_db"] = max(abs(level[5e6] - centre), abs(level[-5e6] - centre))
        figures["asym5_db"] = abs(level[5e6] - level[-5e6])
    if 10e6 in level and -10e6 in level:
        figures["drop10_db"] = min(centre - level[10e6], centre - level[-10e6])
    if 50e6 in level and -50e6 in level:
        figures["rej50_db"] = min(centre - level[50e6], centre - level[-50e6])
    return figures


def settled_gains(time, output, centre, grid, offsets, emf, what):
    """Gains over the last grid period, checked against a window that starts a quarter period earlier.

    A steady grid tone has the same phasor over any whole grid period, so a change between
    the two overlapping windows is a transient that has not died away.
    """
    period = 1 / grid
    start = time[-1] - period
    earlier = gains(time, output, centre, offsets, emf, start - CHECK_SHIFT * period, period)
    later = gains(time, output, centre, offsets, emf, start, period)
    check_settled(earlier, later, what)
    return later, start


def filter_figures(path, centre, grid, emf, reference=False, power=False, lnta=False, banks=False):
    """Figures of a filter bench from its waveform file."""
    names = ["out"] + ["ref"] * reference + ["power"] * power + ["lnta_p", "lnta_n", "trip"] * lnta + ["rfa", "rfb"] * banks
    time, columns = load(path, names)
    gain, start = settled_gains(time, columns["out"], centre, grid, FILTER_OFFSETS, emf, "filter")
    figures = response(gain)
    if reference:
        single, _ = settled_gains(time, columns["ref"], centre, grid, FILTER_OFFSETS, emf, "reference")
        figures["ref_rej50_db"] = response(single)["rej50_db"]
        figures["improvement_db"] = figures["rej50_db"] - figures["ref_rej50_db"]
    if banks:
        # RF nodes of both banks, for the coupled-network comparison
        for name in ("rfa", "rfb"):
            node, _ = settled_gains(time, columns[name], centre, grid, FILTER_OFFSETS, emf, name)
            figures[f"{name}_centre_db"] = db(node[0])
            figures[f"{name}_floor_db"] = db((abs(node[50e6]) + abs(node[-50e6])) / 2)
        difference, _ = settled_gains(time, columns["rfa"] - columns["rfb"], centre, grid, FILTER_OFFSETS, emf, "rfa - rfb")
        figures["bank_difference_db"] = db(difference[0])
    period = 1 / grid
    if power:
        figures["power_mw"] = 1e3 * mean(time, columns["power"], start, period)
    if lnta:
        trip = mean(time, columns["trip"], start, period)
        offsets = [mean(time, columns[name], start, period) - trip for name in ("lnta_p", "lnta_n")]
        figures["lnta_offset_v"] = max(offsets, key=abs)
    return figures


def tone_start(time, drive, emf):
    """First moment at which a tone's drive leaves zero."""
    moving = np.flatnonzero(np.abs(drive) > 1e-6 * emf)
    if len(moving) == 0:
        raise WaveformError("the centre tone never starts")
    if moving[0] == 0:
        raise WaveformError("the centre tone is on from the start, so there is no window for the feedthrough")
    return float(time[moving[0] - 1])


def port_dbm(amplitude, resistance=RF_PORT_OHM):
    """Power of a peak differential port voltage into the source resistance, in dBm."""
    return 10 * math.log10(abs(amplitude) ** 2 / (2 * resistance) / 1e-3) if amplitude else -math.inf


def mismatch_figures(path, centre, grid, emf):
    """Rejection with the f_lo feedthrough taken out, and the LO leakage at the RF port.

    The centre tone starts after the others, at the moment its drive leaves zero. The output and
    the port are read at f_lo over the grid period before that, and the output phasor is
    subtracted from the centre bin once everything has settled. The far tones are read with a Hann window,
    because their bins are 5 grid bins from the centre tone's dying start transient.
    """
    time, columns = load(path, ["out", "drive", "rf"])
    output = columns["out"]
    period = 1 / grid
    start = tone_start(time, columns["drive"], emf)

    # feedthrough and port leakage before the centre tone
    before = phasor(time, output, centre, start - period, period) / (emf / 2)
    earlier = phasor(time, output, centre, start - 1.5 * period, period) / (emf / 2)
    leakage = phasor(time, columns["rf"], centre, start - period, period)

    # settled centre and far tones
    final = time[-1] - period
    gain = {0: phasor(time, output, centre, final, period) / (emf / 2)}
    check = {0: phasor(time, output, centre, final - CHECK_SHIFT * period, period) / (emf / 2)}
    for offset in (50e6, -50e6):
        gain[offset] = tapered_phasor(time, output, centre + offset, final, period) / (emf / 2)
        check[offset] = tapered_phasor(time, output, centre + offset, final - CHECK_SHIFT * period, period) / (emf / 2)
    check_settled(check, gain, "mismatch")
    gain[0] -= before

    # Compare the feedthrough with a window half a period earlier, because it rings slowly out of
    # the operating point and a quarter period can fall on a turning point.
    drift = abs(before - earlier) / abs(gain[0])
    if drift > SETTLE_TOLERANCE:
        raise WaveformError(f"feedthrough: the f_lo output moved by {drift:.1%} of the centre response between windows "
                            f"half a grid period apart, so it had not settled before the centre tone")

    return {"rej50_db": response(gain)["rej50_db"], "feedthrough_db": db(before) - db(gain[0]),
            "lo_leakage_dbm": port_dbm(leakage)}


def iip3_figures(path, centre, spacing, emf, small_emf, resistance=50.0):
    """Out-of-band IIP3 of two tones at centre + spacing and centre + 2 spacing, referred through the centre gain.

    emf is the peak EMF of each strong tone, small_emf that of the centre tone in the second filter.
    """
    time, columns = load(path, ["out", "small"])
    period = 1 / spacing
    start = time[-1] - period
    third = phasor(time, columns["out"], centre, start, period)
    small = phasor(time, columns["small"], centre, start, period) / (small_emf / 2)
    earlier = phasor(time, columns["out"], centre, start - period, period)
    if abs(third - earlier) > PRODUCT_TOLERANCE * abs(third):
        raise WaveformError("iip3: the third-order product moved between the last two periods, so it has not settled")
    small_earlier = phasor(time, columns["small"], centre, start - period, period) / (small_emf / 2)
    if abs(abs(small) - abs(small_earlier)) > SETTLE_TOLERANCE * abs(small):
        raise WaveformError("iip3: the centre gain changed in size between the last two periods, so it has not settled")
    available_dbm = 10 * math.log10((emf / 2) ** 2 / (2 * resistance) / 1e-3)
    referred_dbm = 10 * math.log10((abs(third) / abs(small)) ** 2 / (2 * resistance) / 1e-3)
    return {"oob_iip3_dbm": available_dbm + (available_dbm - referred_dbm) / 2, "centre_gain_db": db(small)}


def core_figures(path, centre, grid, emf):
    """Rejection of the bank difference rfa - rfb of the core alone."""
    offsets = (0, 50e6, -50e6)
    time, columns = load(path, ["rfa", "rfb"])
    gain, _ = settled_gains(time, columns["rfa"] - columns["rfb"], centre, grid, offsets, emf, "rfa - rfb")
    return {"rej50_db": response(gain)["rej50_db"], "centre_db": db(gain[0])}


def report(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Measure a pocnpath multitone bench")
    parser.add_argument("kind", choices=("filter", "mismatch", "iip3", "core"))
    parser.add_argument("--file", default="tones.dat", help="wrdata file, relative to $SIGNOFF_DIR")
    parser.add_argument("--centre", type=float, required=True)
    parser.add_argument("--grid", type=float, required=True)
    parser.add_argument("--emf", type=float, required=True, help="peak source EMF of one tone, differential")
    parser.add_argument("--small-emf", type=float, help="iip3: peak EMF of the small centre tone")
    parser.add_argument("--reference", action="store_true")
    parser.add_argument("--power", action="store_true")
    parser.add_argument("--lnta", action="store_true")
    parser.add_argument("--banks", action="store_true", help="filter: also the RF nodes rfa and rfb")
    args = parser.parse_args(argv)
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), args.file)
    print(f"measuring {args.kind} from {path}", file=sys.stderr)
    try:
        if args.kind == "filter":
            figures = filter_figures(path, args.centre, args.grid, args.emf, args.reference, args.power, args.lnta, args.banks)
        elif args.kind == "core":
            figures = core_figures(path, args.centre, args.grid, args.emf)
        elif args.kind == "mismatch":
            figures = mismatch_figures(path, args.centre, args.grid, args.emf)
        else:
            if args.small_emf is None:
                parser.error("iip3 needs --small-emf")
            figures = iip3_figures(path, args.centre, args.grid, args.emf, args.small_emf)
    except WaveformError as error:
        print(f"tones: {error}", file=sys.stderr)
        return 1
    report(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
