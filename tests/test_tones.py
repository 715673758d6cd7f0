# Multitone measurement tests

import cmath
import math
from pathlib import Path

import numpy as np
import pytest

from measure import tones
from measure.waveform import WaveformError, load, phasor, tapered_phasor

CASES = Path(__file__).parent / "cases"
GENERATED = CASES / "generated"
CENTRE, GRID, EMF, STEP = 400e6, 5e6, 10e-3, 10e-12


def write(name, time, columns):
    GENERATED.mkdir(parents=True, exist_ok=True)
    path = GENERATED / name
    header = "time " + " ".join(columns)
    table = np.column_stack([time, *columns.values()])
    np.savetxt(path, table, header=header, comments=" ", fmt="%.8e")
    print(f"wrote {path.name} with {len(time)} samples")
    return path


def multitone(levels, time, phases=None):
    """Output of a filter with these gains in dB at each offset, for EMF/2 of available input."""
    phases = phases or {}
    total = np.zeros_like(time)
    for offset, level in levels.items():
        amplitude = EMF / 2 * 10 ** (level / 20)
        total += amplitude * np.cos(2 * math.pi * (CENTRE + offset) * time + phases.get(offset, 0.3 * offset / 1e6))
    return total


def grid_time(periods=3):
    return np.arange(int(round(periods / GRID / STEP)) + 1) * STEP


LEVELS = {0: -1.0, 5e6: -2.0, -5e6: -2.5, 10e6: -6.0, -10e6: -5.0, 50e6: -41.0, -50e6: -39.0}


def test_known_response():
    time = grid_time()
    path = write("known.dat", time, {"out": multitone(LEVELS, time)})
    figures = tones.filter_figures(path, CENTRE, GRID, EMF)
    print(figures)
    assert figures["gain_db"] == pytest.approx(-1.0, abs=0.01)
    assert figures["dev5_db"] == pytest.approx(1.5, abs=0.01)
    assert figures["asym5_db"] == pytest.approx(0.5, abs=0.01)
    assert figures["drop10_db"] == pytest.approx(4.0, abs=0.01)
    assert figures["rej50_db"] == pytest.approx(38.0, abs=0.01)


def test_tone_signs_are_kept():
    time = grid_time(1)
    output = multitone({5e6: -3.0, -5e6: -9.0}, time)
    plus = phasor(time, output, CENTRE + 5e6, 0, 1 / GRID) / (EMF / 2)
    minus = phasor(time, output, CENTRE - 5e6, 0, 1 / GRID) / (EMF / 2)
    assert tones.db(plus) == pytest.approx(-3.0, abs=0.01)
    assert tones.db(minus) == pytest.approx(-9.0, abs=0.01)


@pytest.mark.parametrize("weaker", [50e6, -50e6])
def test_rejection_takes_the_worse_side(weaker):
    levels = {**LEVELS, 50e6: -45.0, -50e6: -45.0}
    levels[weaker] = -37.0
    time = grid_time()
    figures = tones.filter_figures(write(f"worse{weaker:+.0f}.dat", time, {"out": multitone(levels, time)}), CENTRE, GRID, EMF)
    assert figures["rej50_db"] == pytest.approx(36.0, abs=0.01)


@pytest.mark.parametrize("low", [10e6, -10e6])
def test_edge_and_passband_take_the_worse_side(low):
    levels = {**LEVELS, 10e6: -8.0, -10e6: -8.0, 5e6: -1.5, -5e6: -1.5}
    levels[low] = -3.0
    levels[5e6 if low > 0 else -5e6] = -4.0
    time = grid_time()
    figures = tones.filter_figures(write(f"edge{low:+.0f}.dat", time, {"out": multitone(levels, time)}), CENTRE, GRID, EMF)
    assert figures["drop10_db"] == pytest.approx(2.0, abs=0.01)
    assert figures["dev5_db"] == pytest.approx(3.0, abs=0.01)
    assert figures["asym5_db"] == pytest.approx(2.5, abs=0.01)


def test_reference_power_and_lnta():
    time = grid_time()
    single = {**LEVELS, 50e6: -12.0, -50e6: -11.0}
    columns = {"out": multitone(LEVELS, time), "ref": multitone(single, time), "power": np.full_like(time, 6.5e-3),
               "lnta_p": np.full_like(time, 0.58), "lnta_n": np.full_like(time, 0.66), "trip": np.full_like(time, 0.6)}
    figures = tones.filter_figures(write("reference.dat", time, columns), CENTRE, GRID, EMF, True, True, True)
    assert figures["ref_rej50_db"] == pytest.approx(10.0, abs=0.01)
    assert figures["improvement_db"] == pytest.approx(28.0, abs=0.02)
    assert figures["power_mw"] == pytest.approx(6.5, rel=1e-6)
    assert figures["lnta_offset_v"] == pytest.approx(0.06, abs=1e-6)


def test_bank_nodes():
    time = grid_time()
    floor = {offset: -9.0 for offset in LEVELS}
    bank_a = {**floor, 0: -2.0}
    bank_b = {**floor, 0: -2.5}
    columns = {"out": multitone(LEVELS, time), "rfa": multitone(bank_a, time), "rfb": multitone(bank_b, time, {0: 2.0})}
    figures = tones.filter_figures(write("banks.dat", time, columns), CENTRE, GRID, EMF, banks=True)
    assert figures["rfa_centre_db"] == pytest.approx(-2.0, abs=0.01)
    assert figures["rfb_centre_db"] == pytest.approx(-2.5, abs=0.01)
    assert figures["rfa_floor_db"] == pytest.approx(-9.0, abs=0.01)
    expected = abs(10 ** (-2.0 / 20) * np.exp(0j) - 10 ** (-2.5 / 20) * np.exp(2j))
    assert figures["bank_difference_db"] == pytest.approx(20 * math.log10(expected), abs=0.01)


def test_unsettled_run_fails():
    time = grid_time()
    output = multitone(LEVELS, time) * (1 + np.exp(-time / 100e-9))
    with pytest.raises(WaveformError, match="not settled"):
        tones.filter_figures(write("unsettled.dat", time, {"out": output}), CENTRE, GRID, EMF)


def slow_ring_case():
    """A window ending at 540 ns on a turning point of a slow in-band ring, as filter400 had at slow_cold."""
    time = np.arange(int(round(540e-9 / STEP)) + 1) * STEP
    ring = 0.015 * EMF / 2 * np.exp(-(time - 540e-9) / 150e-9) * np.cos(2 * math.pi * (CENTRE - 4.35e6) * time + 4.014)
    return time, multitone(LEVELS, time) + ring


def test_turning_point_of_a_slow_ring_fails():
    time, output = slow_ring_case()
    period = 1 / GRID
    start = time[-1] - period
    offsets = tones.FILTER_OFFSETS
    last = tones.tone_gains(time, output, CENTRE, GRID, offsets, EMF, start)
    quarter = tones.tone_gains(time, output, CENTRE, GRID, offsets, EMF, start - period / 4)
    error = tones.response(last)["dev5_db"] - 1.5
    print(f"dev5 is {error:+.3f} dB off")
    assert error < -0.14
    # a quarter period alone does not see it
    tones.check_settled(quarter, last, "filter", 0.25)
    with pytest.raises(WaveformError, match="0.5 grid period apart.*not settled"):
        tones.filter_figures(write("slow_ring.dat", time, {"out": output}), CENTRE, GRID, EMF)


def test_far_tones_are_read_tapered():
    time = grid_time()
    dying = 0.1 * EMF / 2 * np.cos(2 * math.pi * (CENTRE + 4.35e6) * time + 0.4) * np.exp(-time / 150e-9)
    figures = tones.filter_figures(write("far_tapered.dat", time, {"out": multitone(LEVELS, time) + dying}), CENTRE, GRID, EMF)
    assert figures["rej50_db"] == pytest.approx(38.0, abs=0.02)


def test_far_tone_with_a_neighbour_fails():
    with pytest.raises(WaveformError, match="neighbour"):
        tones.tone_reading(50e6, (0, 45e6, 50e6), GRID)


def ringing_multitone(stop, third=0.0):
    """Filter output whose tones start at 0 and ring with a pole pair, as the whole filter does."""
    time = np.arange(int(round(stop / STEP)) + 1) * STEP
    output = multitone(LEVELS, time)
    for index, frequency in enumerate((4.2e6, -4.5e6)):
        output += 0.5 * EMF / 2 * np.exp(-time / 70e-9) * np.cos(2 * math.pi * (CENTRE + frequency) * time + index)
    # a third in-band pole, which the fitted pair can't describe
    output += third * EMF / 2 * np.exp(-time / 150e-9) * np.cos(2 * math.pi * (CENTRE + 1.5e6) * time + 0.7)
    return time, output


def test_fit_reads_through_the_ring():
    time, output = ringing_multitone(400e-9)
    path = write("ringing.dat", time, {"out": output})
    with pytest.raises(WaveformError, match="not settled"):
        tones.filter_figures(path, CENTRE, GRID, EMF)
    figures = tones.filter_figures(path, CENTRE, GRID, EMF, fit=True)
    print(figures)
    assert figures["gain_db"] == pytest.approx(-1.0, abs=0.01)
    assert figures["dev5_db"] == pytest.approx(1.5, abs=0.01)
    assert figures["asym5_db"] == pytest.approx(0.5, abs=0.01)
    assert figures["drop10_db"] == pytest.approx(4.0, abs=0.01)
    assert figures["rej50_db"] == pytest.approx(38.0, abs=0.02)


def test_fit_refuses_a_change_it_can_not_describe():
    time, output = ringing_multitone(400e-9, third=0.3)
    with pytest.raises(WaveformError, match="between fits.*not settled"):
        tones.filter_figures(write("ringing_slow.dat", time, {"out": output}), CENTRE, GRID, EMF, fit=True)


def test_fit_refuses_a_short_run():
    time, output = ringing_multitone(250e-9)
    with pytest.raises(WaveformError, match="too soon"):
        tones.filter_figures(write("ringing_short.dat", time, {"out": output}), CENTRE, GRID, EMF, fit=True)


def test_fit_refuses_an_output_it_does_not_describe():
    time, output = ringing_multitone(400e-9)
    output = output + 0.2 * EMF / 2 * np.cos(2 * math.pi * (CENTRE + 25e6) * time)
    with pytest.raises(WaveformError, match="unexplained"):
        tones.filter_figures(write("ringing_extra.dat", time, {"out": output}), CENTRE, GRID, EMF, fit=True)


RING = (4.33e6, -4.44e6)
DECAY = 55e-9
SPACING = 40e-9
MISMATCH_GRID = 25e6


def ring(time, start, size, phase=0.0):
    """Both in-band poles ringing from start on, size relative to EMF/2 at that moment."""
    after = time >= start
    total = np.zeros_like(time)
    for index, frequency in enumerate(RING):
        decay = np.exp(-(time - start) / DECAY) * after
        total += size * EMF / 2 * decay * np.cos(2 * math.pi * (CENTRE + frequency) * time + phase + index)
    return total


def mismatch_case(start=160e-9, stop=340e-9, feedthrough_drift=0.0, leakage=2e-3):
    time = np.arange(int(round(stop / STEP)) + 1) * STEP
    on = time > start
    drive = EMF * np.sin(2 * math.pi * CENTRE * time + 0.5) * on
    # rings out of the operating point and from the centre tone's start
    rings = ring(time, 0.0, 0.3) + ring(time, start, 0.8, 1.3)
    feedthrough = 0.2 * EMF / 2 * (1 + feedthrough_drift * time / 100e-9) * np.cos(2 * math.pi * CENTRE * time + 1.1)
    centre = EMF / 2 * 10 ** (-1 / 20) * np.cos(2 * math.pi * CENTRE * time) * on
    far = sum(EMF / 2 * 10 ** (level / 20) * np.cos(2 * math.pi * (CENTRE + offset) * time) for offset, level in ((50e6, -40.0), (-50e6, -42.0)))
    port = leakage * np.cos(2 * math.pi * CENTRE * time - 0.4) + 0.05 * np.cos(2 * math.pi * (CENTRE + 50e6) * time)
    return time, {"out": feedthrough + centre + far + rings, "rf": port, "drive": drive}


def mismatch(path, ring_frequencies=RING, decay=DECAY):
    return tones.mismatch_figures(path, CENTRE, MISMATCH_GRID, EMF, list(ring_frequencies), decay, SPACING)


def test_ring_weights_pass_a_steady_phasor_and_cancel_the_poles():
    poles = tones.in_band_poles(RING, DECAY)
    for offset in (0.0, 50e6):
        weights = tones.ring_weights(poles, SPACING, offset)
        assert sum(weights) == pytest.approx(1.0, abs=1e-12)
        for pole in poles:
            turn = cmath.exp((pole - 2j * math.pi * offset) * SPACING)
            assert abs(sum(weight * turn ** index for index, weight in enumerate(weights))) < 1e-12


# The first timing, and that of benches/mismatch400.sp: centre tone start, run end, window spacing
TIMINGS = [(160e-9, 340e-9, SPACING), (120e-9, 280e-9, 20e-9)]


@pytest.mark.parametrize("start, stop, spacing", TIMINGS)
def test_mismatch_removes_feedthrough_and_ring(start, stop, spacing):
    time, columns = mismatch_case(start=start, stop=stop)
    path = write("mismatch.dat", time, columns)
    figures = tones.mismatch_figures(path, CENTRE, MISMATCH_GRID, EMF, list(RING), DECAY, spacing)
    print(figures)
    assert figures["rej50_db"] == pytest.approx(39.0, abs=0.02)
    assert figures["feedthrough_db"] == pytest.approx(20 * math.log10(0.2) + 1.0, abs=0.02)


def test_plain_windows_would_read_the_ring():
    time, columns = mismatch_case()
    output = columns["out"]
    period = 1 / MISMATCH_GRID
    plain = phasor(time, output, CENTRE, time[-1] - period, period) - phasor(time, output, CENTRE, 160e-9 - period, period)
    error = abs(abs(plain) / (EMF / 2 * 10 ** (-1 / 20)) - 1)
    print(f"plain reading of the centre tone is {error:.1%} off")
    assert error > 0.03


def test_port_leakage_in_dbm():
    time, columns = mismatch_case(leakage=2e-3)
    figures = mismatch(write("leakage.dat", time, columns))
    # 2 mV peak across 50 ohm is 40 nW
    assert figures["lo_leakage_dbm"] == pytest.approx(10 * math.log10(40e-9 / 1e-3), abs=0.01)
    assert figures["lo_leakage_dbm"] == pytest.approx(-43.98, abs=0.01)


def test_drifting_feedthrough_fails():
    time, columns = mismatch_case(feedthrough_drift=0.3)
    with pytest.raises(WaveformError, match="not settled"):
        mismatch(write("drifting.dat", time, columns))


@pytest.mark.parametrize("ring_frequencies, decay", [(RING, 45e-9), ((4.0e6, -4.1e6), DECAY)])
def test_wrong_poles_fail(ring_frequencies, decay):
    time, columns = mismatch_case()
    with pytest.raises(WaveformError, match="poles are wrong|not settled"):
        mismatch(write("wrongpoles.dat", time, columns), ring_frequencies, decay)


@pytest.mark.parametrize("start, stop, spacing", [(160e-9, 300e-9, SPACING), (120e-9, 250e-9, 20e-9)])
def test_run_too_short_after_the_centre_tone_fails(start, stop, spacing):
    time, columns = mismatch_case(start=start, stop=stop)
    path = write("short_run.dat", time, columns)
    with pytest.raises(WaveformError, match="too soon"):
        tones.mismatch_figures(path, CENTRE, MISMATCH_GRID, EMF, list(RING), DECAY, spacing)


def test_centre_tone_on_from_the_start_fails():
    time, columns = mismatch_case(start=-1.0)
    with pytest.raises(WaveformError, match="on from the start"):
        mismatch(write("early.dat", time, columns))


def test_command_line_needs_the_poles(monkeypatch):
    time, columns = mismatch_case()
    write("mismatch_cli.dat", time, columns)
    monkeypatch.setenv("SIGNOFF_DIR", str(GENERATED))
    with pytest.raises(SystemExit):
        tones.main(["mismatch", "--file", "mismatch_cli.dat", "--centre", "4e8", "--grid", "25e6", "--emf", "0.01"])
    assert tones.main(["mismatch", "--file", "mismatch_cli.dat", "--centre", "4e8", "--grid", "25e6", "--emf", "0.01",
                       "--ring", "4.33e6,-4.44e6", "--decay", "55e-9", "--spacing", "40e-9"]) == 0


def test_hann_phasor_keeps_the_tone_and_drops_a_dying_neighbour():
    grid = 10e6
    time = np.arange(int(round(2 / grid / STEP)) + 1) * STEP
    far = 1e-2 * np.cos(2 * math.pi * (CENTRE + 50e6) * time + 0.7)
    dying = np.cos(2 * math.pi * (CENTRE + 4.4e6) * time) * np.exp(-time / 60e-9)
    expected = 1e-2 * np.exp(0.7j)
    assert tapered_phasor(time, far, CENTRE + 50e6, 1 / grid, 1 / grid) == pytest.approx(expected, abs=1e-8)
    plain = phasor(time, far + dying, CENTRE + 50e6, 1 / grid, 1 / grid)
    tapered = tapered_phasor(time, far + dying, CENTRE + 50e6, 1 / grid, 1 / grid)
    print(f"error of the far tone: {abs(plain / expected - 1):.1%} plain, {abs(tapered / expected - 1):.1%} tapered")
    assert abs(tapered / expected - 1) < 0.05
    assert abs(plain - expected) > 10 * abs(tapered - expected)


def test_iip3_known_answer():
    spacing, strong, gain_db, third = 50e6, 0.2, -1.0, 1e-4
    time = np.arange(int(round(4 / spacing / STEP)) + 1) * STEP
    small = EMF / 2 * 10 ** (gain_db / 20) * np.cos(2 * math.pi * CENTRE * time)
    path = write("iip3.dat", time, {"out": third * np.cos(2 * math.pi * CENTRE * time), "small": small})
    figures = tones.iip3_figures(path, CENTRE, spacing, strong, EMF)
    available = 10 * math.log10((strong / 2) ** 2 / 100 / 1e-3)
    referred = 10 * math.log10((third / 10 ** (gain_db / 20)) ** 2 / 100 / 1e-3)
    assert available == pytest.approx(-10.0, abs=0.01)
    assert figures["centre_gain_db"] == pytest.approx(gain_db, abs=0.01)
    assert figures["oob_iip3_dbm"] == pytest.approx(available + (available - referred) / 2, abs=0.01)


def iip3_case(third_decay=None, small_decay=None):
    spacing, third, gain_db = 50e6, 1e-4, -1.0
    time = np.arange(int(round(4 / spacing / STEP)) + 1) * STEP
    product = third * np.cos(2 * math.pi * CENTRE * time)
    small = EMF / 2 * 10 ** (gain_db / 20) * np.cos(2 * math.pi * CENTRE * time)
    if third_decay:
        product *= 1 + np.exp(-time / third_decay)
    if small_decay:
        small *= 1 + np.exp(-time / small_decay)
    return time, {"out": product, "small": small}


def test_iip3_moving_product_fails():
    time, columns = iip3_case(third_decay=30e-9)
    with pytest.raises(WaveformError, match="product moved"):
        tones.iip3_figures(write("iip3_product.dat", time, columns), CENTRE, 50e6, 0.2, EMF)


def test_iip3_moving_centre_gain_fails():
    time, columns = iip3_case(small_decay=30e-9)
    with pytest.raises(WaveformError, match="centre gain changed"):
        tones.iip3_figures(write("iip3_small.dat", time, columns), CENTRE, 50e6, 0.2, EMF)


def test_iip3_reads_through_the_ring():
    spacing, third, gain_db = 50e6, 1e-4, -1.0
    time = np.arange(int(round(280e-9 / STEP)) + 1) * STEP
    product = third * np.cos(2 * math.pi * CENTRE * time) + ring(time, 40e-9, 0.2)
    small = EMF / 2 * 10 ** (gain_db / 20) * np.cos(2 * math.pi * CENTRE * time) + ring(time, 0.0, 0.8)
    path = write("iip3_ring.dat", time, {"out": product, "small": small})
    with pytest.raises(WaveformError, match="not settled"):
        tones.iip3_figures(path, CENTRE, spacing, 0.2, EMF)
    poles = tones.in_band_poles(RING, DECAY)
    figures = tones.iip3_figures(path, CENTRE, spacing, 0.2, EMF, poles=poles, gap=SPACING)
    settled = tones.iip3_figures(write("iip3_settled.dat", *iip3_case()), CENTRE, spacing, 0.2, EMF)
    assert figures["centre_gain_db"] == pytest.approx(gain_db, abs=0.01)
    assert figures["oob_iip3_dbm"] == pytest.approx(settled["oob_iip3_dbm"], abs=0.01)


def test_iip3_needs_all_ring_options(monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(GENERATED))
    with pytest.raises(SystemExit):
        tones.main(["iip3", "--file", "iip3.dat", "--centre", "4e8", "--grid", "50e6", "--emf", "0.2", "--small-emf", "0.01",
                    "--ring", "4.33e6,-4.44e6"])


def test_missing_file_fails():
    with pytest.raises(WaveformError, match="can't read"):
        load(GENERATED / "absent.dat", ["out"])


@pytest.mark.parametrize("case, words", [("garbled.dat", "not a number"), ("short.dat", "only"),
                                         ("nonuniform.dat", "not uniformly"), ("noheader.dat", "no header"),
                                         ("wrongcolumn.dat", "no column")])
def test_bad_files_fail(case, words):
    with pytest.raises(WaveformError, match=words):
        load(CASES / case, ["out"], least_rows=4)


def test_command_line_fails_on_a_bad_file(monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(CASES))
    assert tones.main(["filter", "--file", "garbled.dat", "--centre", "4e8", "--grid", "5e6", "--emf", "0.01"]) == 1
    assert "not a number" in capsys.readouterr().err


def test_core_difference():
    grid = 10e6
    time = np.arange(int(round(3 / grid / STEP)) + 1) * STEP
    floor = multitone({0: -20.0, 50e6: -12.0, -50e6: -13.0}, time, {0: 1.0})
    level = {0: -3.0, 50e6: -45.0, -50e6: -41.0}
    path = write("core.dat", time, {"rfa": floor + multitone(level, time), "rfb": floor})
    figures = tones.core_figures(path, CENTRE, grid, EMF)
    print(figures)
    assert figures["rej50_db"] == pytest.approx(38.0, abs=0.01)
    assert figures["centre_db"] == pytest.approx(-3.0, abs=0.01)
    swapped = write("core_swapped.dat", time, {"rfa": floor, "rfb": floor + multitone(level, time)})
    assert tones.core_figures(swapped, CENTRE, grid, EMF)["rej50_db"] == pytest.approx(38.0, abs=0.01)


def test_core_needs_both_banks():
    with pytest.raises(WaveformError, match="no column"):
        tones.core_figures(CASES / "garbled.dat", CENTRE, 10e6, EMF)
