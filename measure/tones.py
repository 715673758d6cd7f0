# Multitone filter measurement

import argparse
import cmath
import math
import os
import sys

import numpy as np
from scipy import optimize

from .waveform import WaveformError, load, mean, phasor, tapered_phasor

SETTLE_TOLERANCE = 0.02
PRODUCT_TOLERANCE = 0.05
SETTLE_FLOOR_DB = -60.0
CHECK_SHIFTS = (0.25, 0.5)
FAR_OFFSET = 20e6
RING_TOLERANCE = 0.005
FIT_STARTS = (60e-9, 110e-9)
FIT_STEP = 1e-9
FIT_RESIDUAL = 0.05
FIT_TOLERANCE = 0.01
FIT_RING_LEFT = 0.1
POLE_GUESS = ((60e-9, 4.4e6), (60e-9, -4.4e6))
RF_PORT_OHM = 50.0
FILTER_OFFSETS = (0, 5e6, -5e6, 10e6, -10e6, 50e6, -50e6)


def db(value):
    return 20 * math.log10(abs(value)) if value else -math.inf


def check_settled(earlier, later, what, shift):
    """Raise if the size of a tone moved between the check window and the measured one by more than the tolerance.

    Sizes are compared, not phasors, because every figure is a ratio of sizes: the far bins of
    the filter keep turning slowly in phase by a few % long after their size has settled.
    """
    floor = abs(later[0]) * 10 ** (SETTLE_FLOOR_DB / 20)
    for offset in later:
        change = abs(abs(later[offset]) - abs(earlier[offset])) / max(abs(later[offset]), floor)
        if change > SETTLE_TOLERANCE:
            raise WaveformError(f"{what}: the tone at {offset / 1e6:+g} MHz changed in size by {change:.1%} "
                                f"between windows {shift:g} grid period apart, so the filter has not settled")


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


def tone_reading(offset, offsets, grid):
    """phasor, or tapered_phasor for a tone far from the centre whose neighbouring bins are empty."""
    if abs(offset) < FAR_OFFSET:
        return phasor
    if any(abs(abs(offset - other) - grid) < 1e-3 * grid for other in offsets):
        raise WaveformError(f"the tone at {offset / 1e6:+g} MHz has a neighbour one grid bin away, so it can't be read tapered")
    return tapered_phasor


def tone_gains(time, output, centre, grid, offsets, emf, start):
    """Complex gain of each tone over the grid period from start, far tones tapered."""
    return {offset: tone_reading(offset, offsets, grid)(time, output, centre + offset, start, 1 / grid) / (emf / 2)
            for offset in offsets}


def windowed_gains(time, output, centre, grid, offsets, emf, what):
    """Gains over the last grid period, checked against windows a quarter and half a period earlier.

    A steady grid tone has the same phasor over any whole grid period, so a change between the
    overlapping windows is a transient that has not died away. Half a period spans about half a
    ring of the in-band poles, so a window on a turning point of that ring still fails against one
    of the two. Far tones are read with a Hann window, so the in-band tones' ring does not leak
    into their bins.
    """
    period = 1 / grid
    start = time[-1] - period
    later = tone_gains(time, output, centre, grid, offsets, emf, start)
    for shift in CHECK_SHIFTS:
        check_settled(tone_gains(time, output, centre, grid, offsets, emf, start - shift * period), later, what, shift)
    return later, start


def baseband(time, samples, centre, step):
    """Complex envelope at centre every step, and the droop of a tone at each offset from it.

    Two running means over one period of the centre make a triangular filter, which removes the
    image near twice the centre well enough for the fit.
    """
    sample = time[1] - time[0]
    count = int(round(1 / centre / sample))
    stride = int(round(step / sample))
    envelope = 2 * samples * np.exp(-2j * math.pi * centre * time)
    for _ in range(2):
        sums = np.concatenate([[0], np.cumsum(envelope)])
        envelope = (sums[count:] - sums[:-count]) / count
    index = np.arange(0, len(envelope), stride)
    return time[index] + count * sample, envelope[index], lambda offset: np.sinc(offset * count * sample) ** 2


def fit_tones(moments, envelope, offsets, end):
    """Fit steady tones at the offsets and a decaying in-band pole pair to a baseband envelope.

    Returns the complex amplitude of each tone at the end, the ring left at the end and the rms
    residual. A pole may decay no slower than half the fitted span, so it can't stand in for a tone.
    """
    moments = moments - end
    steady = np.exp(2j * math.pi * np.outer(moments, offsets))
    longest = (moments[-1] - moments[0]) / 2

    def design(values):
        poles = [complex(-1 / (values[2 * index] * 1e-9), 2 * math.pi * values[2 * index + 1] * 1e6) for index in range(len(POLE_GUESS))]
        return np.column_stack([steady, np.exp(np.outer(moments, poles))])

    def residual(values):
        matrix = design(values)
        error = envelope - matrix @ np.linalg.lstsq(matrix, envelope, rcond=None)[0]
        return np.concatenate([error.real, error.imag])

    guess = [number for decay, ring in POLE_GUESS for number in (decay * 1e9, ring / 1e6)]
    lower = [5, -20] * len(POLE_GUESS)
    upper = [longest * 1e9, 20] * len(POLE_GUESS)
    solution = optimize.least_squares(residual, guess, bounds=(lower, upper))
    matrix = design(solution.x)
    amplitudes = np.linalg.lstsq(matrix, envelope, rcond=None)[0]
    rms = math.sqrt(np.mean(np.abs(envelope - matrix @ amplitudes) ** 2))
    return amplitudes[:len(offsets)], complex(np.sum(amplitudes[len(offsets):])), rms


def fitted_gains(time, output, centre, grid, offsets, emf, what):
    """Gains of the in-band tones from a fit that carries the ring of the in-band poles to its end.

    The run then needs no time for that ring to die away. The tones start at 0. Each tone is
    fitted twice, from two start times, and the two fits must agree. Far tones are read as in
    windowed_gains.
    """
    period = 1 / grid
    start = time[-1] - period
    if time[-1] - FIT_STARTS[-1] < period:
        raise WaveformError(f"{what}: the run ends at {time[-1] * 1e9:g} ns, too soon for the fit")
    near = [offset for offset in offsets if abs(offset) < FAR_OFFSET]
    moments, envelope, droop = baseband(time, output, centre, FIT_STEP)
    fits = []
    for begin in FIT_STARTS:
        keep = moments >= begin
        amplitudes, ring, rms = fit_tones(moments[keep], envelope[keep], offsets, time[-1])
        fits.append({offset: amplitude / droop(offset) / (emf / 2) for offset, amplitude in zip(offsets, amplitudes)})
        size = abs(amplitudes[list(offsets).index(0)])
        if rms > FIT_RESIDUAL * size:
            raise WaveformError(f"{what}: the fitted tones and in-band ring leave {rms / size:.1%} of the centre tone "
                                f"unexplained from {begin * 1e9:g} ns on, so the fit does not describe the output")
        if abs(ring) > FIT_RING_LEFT * size:
            raise WaveformError(f"{what}: the fitted ring is still {abs(ring) / size:.1%} of the centre tone at the end of the run")
    for offset in near:
        change = abs(abs(fits[1][offset]) / abs(fits[0][offset]) - 1)
        if change > FIT_TOLERANCE:
            raise WaveformError(f"{what}: the tone at {offset / 1e6:+g} MHz changed in size by {change:.1%} between fits "
                                f"from {FIT_STARTS[0] * 1e9:g} and {FIT_STARTS[1] * 1e9:g} ns, so the filter has not settled")

    def far_gains(begin):
        return {0: fits[0][0], **{offset: tone_reading(offset, offsets, grid)(time, output, centre + offset, begin, period) / (emf / 2)
                                  for offset in offsets if offset not in near}}

    later = far_gains(start)
    for shift in CHECK_SHIFTS:
        check_settled(far_gains(start - shift * period), later, what, shift)
    return {**{offset: fits[0][offset] for offset in near}, **later}, start


def filter_figures(path, centre, grid, emf, reference=False, power=False, lnta=False, banks=False, fit=False):
    """Figures of a filter bench from its waveform file."""
    settled_gains = fitted_gains if fit else windowed_gains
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


def ring_weights(poles, spacing, offset=0.0):
    """Weights of three windows, spacing apart, that pass a steady phasor and cancel two decaying poles.

    The poles are those of the centre bin. A bin offset Hz away sees them turned by offset, which
    is taken out here.
    """
    first, second = (cmath.exp((pole - 2j * math.pi * offset) * spacing) for pole in poles)
    linear, constant = first + second, first * second
    norm = 1 - linear + constant
    return constant / norm, -linear / norm, 1 / norm


def ringless_phasor(read, time, samples, centre, offset, start, length, poles, spacing):
    """Phasor of the tone at centre + offset with the ring of the in-band poles removed.

    read is phasor or tapered_phasor. The three windows start at start, start + spacing and
    start + 2 spacing.
    """
    weights = ring_weights(poles, spacing, offset)
    return sum(weight * read(time, samples, centre + offset, start + index * spacing, length)
               for index, weight in enumerate(weights))


def in_band_poles(ring, decay):
    return [complex(-1 / decay, 2 * math.pi * frequency) for frequency in ring]


def mismatch_figures(path, centre, grid, emf, ring, decay, spacing):
    """Rejection with the f_lo feedthrough taken out, and the LO leakage at the RF port.

    The centre tone starts after the others, at the moment its drive leaves zero. The output and
    the port are read at f_lo before that, the centre tone at the end of the run, and the output
    phasor before is subtracted from the centre bin. Both readings still ring with the in-band pole
    pair (ring in Hz from the centre, decay in s), so each combines three windows that cancel it.
    The far tones are read with a Hann window before the centre tone, because their bins are two
    grid bins from the centre bin.
    """
    if len(ring) != 2:
        raise WaveformError(f"the in-band ring needs two frequencies, not {len(ring)}")
    time, columns = load(path, ["out", "drive", "rf"])
    output = columns["out"]
    period = 1 / grid
    shift = period / 2
    span = 2 * spacing + period
    poles = in_band_poles(ring, decay)
    start = tone_start(time, columns["drive"], emf)

    def settled(read, samples, offset, begin):
        return ringless_phasor(read, time, samples, centre, offset, begin, period, poles, spacing) / (emf / 2)

    # feedthrough, port leakage and far tones before the centre tone
    before = start - span
    feed = settled(phasor, output, 0, before)
    feed_earlier = settled(phasor, output, 0, before - shift)
    leakage = settled(phasor, columns["rf"], 0, before) * (emf / 2)
    far = {offset: settled(tapered_phasor, output, offset, before) for offset in (50e6, -50e6)}
    far_earlier = {offset: settled(tapered_phasor, output, offset, before - shift) for offset in (50e6, -50e6)}

    # centre tone at the end of the run
    final = time[-1] - span
    if final - shift < start + 0.99 * period:
        raise WaveformError(f"the run ends {(time[-1] - start) * 1e9:.0f} ns after the centre tone starts, "
                            f"too soon for its windows")
    gain = {0: settled(phasor, output, 0, final) - feed, **far}
    earlier = {0: settled(phasor, output, 0, final - shift) - feed_earlier, **far_earlier}
    check_settled(earlier, gain, "mismatch", 0.5)

    # The centre response and the f_lo output are checked tighter than the tones, because a given
    # pole that is wrong leaves a slow ring that moves them by a few tenths of a % only. The
    # centre response moves by up to 0.3% with the right poles, so it gets twice the tolerance.
    # The f_lo output is compared as a phasor, because it is subtracted as one.
    drifts = (("centre tone", abs(abs(gain[0]) - abs(earlier[0])), "the centre response changed in size", 2 * RING_TOLERANCE),
              ("feedthrough", abs(feed - feed_earlier), "the f_lo output moved", RING_TOLERANCE))
    for name, change, words, tolerance in drifts:
        if change > tolerance * abs(gain[0]):
            raise WaveformError(f"{name}: {words} by {change / abs(gain[0]):.2%} of the centre response between readings "
                                f"{shift * 1e9:g} ns apart, so it has not settled or the in-band poles are wrong")

    return {"rej50_db": response(gain)["rej50_db"], "feedthrough_db": db(feed) - db(gain[0]),
            "lo_leakage_dbm": port_dbm(leakage)}


def iip3_figures(path, centre, spacing, emf, small_emf, resistance=50.0, poles=None, gap=None):
    """Out-of-band IIP3 of two tones at centre + spacing and centre + 2 spacing, referred through the centre gain.

    emf is the peak EMF of each strong tone, small_emf that of the centre tone in the second filter.
    Given the in-band poles and a window gap, both are read with the ring of those poles cancelled,
    and the product must then hold within SETTLE_TOLERANCE between the last two readings.
    """
    time, columns = load(path, ["out", "small"])
    period = 1 / spacing
    if poles is None:
        def read(samples, begin):
            return phasor(time, samples, centre, begin, period)
        start, tolerance = time[-1] - period, PRODUCT_TOLERANCE
    else:
        def read(samples, begin):
            return ringless_phasor(phasor, time, samples, centre, 0, begin, period, poles, gap)
        start, tolerance = time[-1] - 2 * gap - period, SETTLE_TOLERANCE
    third = read(columns["out"], start)
    small = read(columns["small"], start) / (small_emf / 2)
    earlier = read(columns["out"], start - period)
    if abs(third - earlier) > tolerance * abs(third):
        raise WaveformError("iip3: the third-order product moved between the last two periods, so it has not settled")
    small_earlier = read(columns["small"], start - period) / (small_emf / 2)
    if abs(abs(small) - abs(small_earlier)) > SETTLE_TOLERANCE * abs(small):
        raise WaveformError("iip3: the centre gain changed in size between the last two periods, so it has not settled")
    available_dbm = 10 * math.log10((emf / 2) ** 2 / (2 * resistance) / 1e-3)
    referred_dbm = 10 * math.log10((abs(third) / abs(small)) ** 2 / (2 * resistance) / 1e-3)
    return {"oob_iip3_dbm": available_dbm + (available_dbm - referred_dbm) / 2, "centre_gain_db": db(small)}


def core_figures(path, centre, grid, emf, fit=False):
    """Rejection of the bank difference rfa - rfb of the core alone."""
    offsets = (0, 50e6, -50e6)
    time, columns = load(path, ["rfa", "rfb"])
    settled_gains = fitted_gains if fit else windowed_gains
    gain, _ = settled_gains(time, columns["rfa"] - columns["rfb"], centre, grid, offsets, emf, "rfa - rfb")
    return {"rej50_db": response(gain)["rej50_db"], "centre_db": db(gain[0])}


def ring_of(text):
    try:
        ring = [float(word) for word in text.split(",")]
    except ValueError:
        raise WaveformError(f"--ring must be numbers with commas between them, not {text}") from None
    if len(ring) != 2:
        raise WaveformError(f"the in-band ring needs two frequencies, not {text}")
    return ring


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
    parser.add_argument("--fit", action="store_true", help="filter and core: fit the in-band tones with the ring of the in-band poles")
    parser.add_argument("--ring", help="mismatch, iip3: the in-band pole pair's offsets from the centre in Hz, as A,B")
    parser.add_argument("--decay", type=float, help="mismatch, iip3: decay time of the in-band poles in s")
    parser.add_argument("--spacing", type=float, help="mismatch, iip3: spacing of the three ring-cancelling windows in s")
    args = parser.parse_args(argv)
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), args.file)
    print(f"measuring {args.kind} from {path}", file=sys.stderr)
    try:
        if args.kind == "filter":
            figures = filter_figures(path, args.centre, args.grid, args.emf, args.reference, args.power, args.lnta, args.banks, args.fit)
        elif args.kind == "core":
            figures = core_figures(path, args.centre, args.grid, args.emf, args.fit)
        elif args.kind == "mismatch":
            if args.ring is None or args.decay is None or args.spacing is None:
                parser.error("mismatch needs --ring, --decay and --spacing")
            figures = mismatch_figures(path, args.centre, args.grid, args.emf, ring_of(args.ring), args.decay, args.spacing)
        else:
            if args.small_emf is None:
                parser.error("iip3 needs --small-emf")
            given = [args.ring is not None, args.decay is not None, args.spacing is not None]
            if any(given) and not all(given):
                parser.error("iip3 needs all of --ring, --decay and --spacing or none of them")
            poles = in_band_poles(ring_of(args.ring), args.decay) if all(given) else None
            figures = iip3_figures(path, args.centre, args.grid, args.emf, args.small_emf, poles=poles, gap=args.spacing)
    except WaveformError as error:
        print(f"tones: {error}", file=sys.stderr)
        return 1
    report(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
