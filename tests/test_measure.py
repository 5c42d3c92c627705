# ==============================================================================
# test_measure.py  known-answer tests of the waveform measurements
# ==============================================================================
import math
from pathlib import Path

import numpy as np
import pytest

from retap import measure
from retap.measure import MeasureError

CASES = Path(__file__).parent / "cases"


# ------------------------------------------------------------------ signal makers

def tone_burst(centre, sigma, delay=5e-9, span=10e-9, step=0.5e-12, amplitude=1.0):
    time = np.arange(0, span, step)
    envelope = np.exp(-0.5 * ((time - delay) / sigma) ** 2)
    return time, amplitude * envelope * np.cos(2 * math.pi * centre * (time - delay))


def dips(depths, spacing=250e-12, width=100e-12, start=1e-9, idle=1.8, step=1e-12):
    time = np.arange(0, start + spacing * (len(depths) + 4), step)
    voltage = np.full(time.size, idle)
    for index, depth in enumerate(depths):
        centre = start + index * spacing
        voltage -= depth * np.exp(-0.5 * ((time - centre) / (0.3 * width)) ** 2)
    return time, voltage


# ------------------------------------------------------------------ wrdata files

def test_read_pairs():
    time, columns = measure.read_wrdata(CASES / "wrdata_pairs.txt", ["load", "rfout"])
    assert time == pytest.approx([0, 1e-12, 2e-12])
    assert columns["load"] == pytest.approx([0, 0.2, 0.4])
    assert columns["rfout"] == pytest.approx([1.8, 1.6, 1.4])


def test_read_single_scale():
    time, columns = measure.read_wrdata(CASES / "wrdata_single.txt", ["load", "rfout"])
    assert time == pytest.approx([0, 1e-12, 2e-12])
    assert columns["rfout"] == pytest.approx([1.8, 1.6, 1.4])


@pytest.mark.parametrize("name, message", [
    ("wrdata_short.txt", "short column"),
    ("wrdata_garbled.txt", "not numeric"),
    ("wrdata_nan.txt", "non-finite"),
    ("wrdata_backwards.txt", "not increasing"),
    ("wrdata_absent.txt", "not found"),
])
def test_read_bad_files_fail(name, message):
    with pytest.raises(MeasureError, match=message):
        measure.read_wrdata(CASES / name, ["load", "rfout"])


def test_read_wrong_count_fails():
    with pytest.raises(MeasureError, match="columns"):
        measure.read_wrdata(CASES / "wrdata_pairs.txt", ["load", "rfout", "tap", "ring"])


def test_read_empty_file_fails(tmp_path):
    empty = tmp_path / "empty.txt"
    empty.write_text("")
    with pytest.raises(MeasureError, match="too few"):
        measure.read_wrdata(empty, ["load"])


# ------------------------------------------------------------------ crossings and spread

def test_crossings_edges():
    time = np.linspace(0, 10e-9, 10001)
    voltage = np.sin(2 * math.pi * 1e9 * time)
    rises = measure.crossings(time, voltage, 0.5, "rise")
    falls = measure.crossings(time, voltage, 0.5, "fall")
    assert rises[0] == pytest.approx(1e-9 / 12, abs=1e-13)
    assert falls[0] == pytest.approx(5e-9 / 12, abs=1e-13)
    assert rises.size == falls.size == 10


def test_worst_spread_both_orders():
    assert measure.worst_spread([[1.0, 1.2], [2.0, 2.5]]) == pytest.approx(0.5)
    assert measure.worst_spread([[2.0, 2.5], [1.0, 1.2]]) == pytest.approx(0.5)
    with pytest.raises(MeasureError):
        measure.worst_spread([[1.0]])


# ------------------------------------------------------------------ spectrum

def test_centroid_and_band_of_gaussian_burst():
    sigma = 0.5e-9
    time, voltage = tone_burst(4.05e9, sigma)
    centre, width = measure.spectrum_centroid(time, voltage)
    expected = 2 * math.sqrt(math.log(10)) / (2 * math.pi * sigma)
    assert centre == pytest.approx(4.05e9, rel=100e-6)
    assert width == pytest.approx(expected, rel=0.01)


@pytest.mark.parametrize("big, small", [(3.45e9, 4.65e9), (4.65e9, 3.45e9)])
def test_centroid_takes_largest_peak(big, small):
    time, loud = tone_burst(big, 1e-9)
    _, quiet = tone_burst(small, 1e-9, amplitude=0.5)
    centre, _ = measure.spectrum_centroid(time, loud + quiet)
    assert centre == pytest.approx(big, rel=500e-6)


def test_centroid_ignores_peak_below_2ghz():
    time, low = tone_burst(1.5e9, 0.5e-9, amplitude=3.0)
    _, high = tone_burst(4.05e9, 0.5e-9)
    centre, _ = measure.spectrum_centroid(time, low + high)
    assert centre == pytest.approx(4.05e9, rel=500e-6)


def test_centroid_follows_tilt():
    time, voltage = tone_burst(4.05e9, 0.5e-9)
    _, upper = tone_burst(4.3e9, 0.5e-9, amplitude=0.3)
    centre, _ = measure.spectrum_centroid(time, voltage + upper)
    assert centre > 4.06e9


def test_centroid_of_flat_signal_fails():
    time = np.linspace(0, 5e-9, 5001)
    with pytest.raises(MeasureError):
        measure.spectrum_centroid(time, np.full(time.size, 1.8))


# ------------------------------------------------------------------ ring

def test_ring_period():
    time = np.linspace(0, 50e-9, 50001)
    voltage = 0.9 + 0.9 * np.sin(2 * math.pi * 225e6 * time)
    assert measure.ring_period(time, voltage, 10e-9) == pytest.approx(1 / 225e6, rel=1e-5)


def test_ring_period_needs_four_cycles():
    time = np.linspace(0, 20e-9, 20001)
    voltage = 0.9 + 0.9 * np.sin(2 * math.pi * 225e6 * time)
    with pytest.raises(MeasureError, match="cycles"):
        measure.ring_period(time, voltage, 5e-9)


def test_ring_startup():
    period = 1 / 200e6
    time = np.linspace(0, 100e-9, 100001)
    grown = 12 * period
    amplitude = np.where(time < grown, 0.2, 0.9)
    voltage = 0.9 + amplitude * np.sin(2 * math.pi * time / period)
    assert measure.ring_startup(time, voltage, 20e-9, 1.8) == pytest.approx(grown - 20e-9, abs=2e-12)


def test_ring_startup_without_full_swing_fails():
    time = np.linspace(0, 100e-9, 100001)
    voltage = 0.9 + 0.5 * np.sin(2 * math.pi * 200e6 * time)
    with pytest.raises(MeasureError, match="90%"):
        measure.ring_startup(time, voltage, 0, 1.8)


# ------------------------------------------------------------------ burst

def test_burst_cycles_counts_eight():
    time, voltage = dips([0.4] * 8)
    assert measure.burst_cycles(time, voltage, idle=1.8) == 8


@pytest.mark.parametrize("depths", [[0.5, 0.2, 0.4, 0.4], [0.4, 0.4, 0.2, 0.5]])
def test_burst_cycles_half_of_largest_both_orders(depths):
    time, voltage = dips(depths)
    assert measure.burst_cycles(time, voltage, idle=1.8) == 3


def test_burst_cycles_on_rising_load_fails():
    time, voltage = dips([-0.4] * 8)
    with pytest.raises(MeasureError):
        measure.burst_cycles(time, voltage, idle=1.8)


def test_burst_cycles_on_ripple_fails():
    time, voltage = dips([0.5e-3] * 8)
    with pytest.raises(MeasureError, match="no burst"):
        measure.burst_cycles(time, voltage, idle=1.8)


def test_burst_shift_and_sign():
    time, voltage = tone_burst(4.05e9, 0.5e-9, delay=4e-9, span=12e-9)
    shift = 61.7e-12
    later = np.interp(time - 2e-9 - shift, time, voltage)
    forward = measure.burst_shift((time, voltage, 1e-9), (time, later, 3e-9), 8e-9)
    backward = measure.burst_shift((time, later, 3e-9), (time, voltage, 1e-9), 8e-9)
    assert forward == pytest.approx(shift, abs=0.05e-12)
    assert backward == pytest.approx(-shift, abs=0.05e-12)


def test_bpsk_error():
    assert measure.bpsk_error_pct(0.5 / 4.05e9, 4.05e9) == pytest.approx(0, abs=1e-9)
    assert measure.bpsk_error_pct(0.95 * 0.5 / 4.05e9, 4.05e9) == pytest.approx(5)
    assert measure.bpsk_error_pct(1.1 * 0.5 / 4.05e9, 4.05e9) == pytest.approx(10)


# ------------------------------------------------------------------ energy

def test_energy_per_pulse():
    time = np.linspace(0, 40e-9, 40001)
    idle = 10e-6
    current = np.full(time.size, idle)
    burst = (time > 5e-9) & (time < 7e-9)
    current[burst] += 5e-3
    energy = measure.energy_per_pulse(time, [(current, 1.8), (current / 2, 1.62)],
                                      2e-9, 20e-9, (30e-9, 40e-9))
    charge = 5e-3 * 2e-9 + idle * 60e-9
    assert energy == pytest.approx((1.8 + 0.81) * charge * 1e12, rel=2e-3)


def test_energy_with_reversed_current_fails():
    time = np.linspace(0, 40e-9, 40001)
    current = np.full(time.size, -1e-3)
    with pytest.raises(MeasureError, match="sign"):
        measure.energy_per_pulse(time, [(current, 1.8)], 2e-9, 20e-9, (30e-9, 40e-9))


def test_energy_window_longer_than_period_fails():
    time = np.linspace(0, 100e-9, 1001)
    current = np.full(time.size, 1e-3)
    with pytest.raises(MeasureError, match="period"):
        measure.energy_per_pulse(time, [(current, 1.8)], 0, 70e-9, (80e-9, 90e-9))


# ------------------------------------------------------------------ ring drift and tap interval

def ring_with_periods(periods, swing=1.8, step=1e-12):
    """A ring wave whose successive periods are the ones given."""
    edges = np.concatenate(([0.0], np.cumsum(periods)))
    time = np.arange(0.0, edges[-1], step)
    cycle = np.searchsorted(edges, time, side="right") - 1
    phase = (time - edges[cycle]) / np.asarray(periods)[cycle]
    return time, 0.5 * swing * (1 + np.sin(2 * np.pi * phase))


def test_ring_drift_of_a_ramping_ring():
    periods = 5e-9 * (1 + 1e-3 * np.arange(8))
    time, voltage = ring_with_periods(periods)
    assert measure.ring_drift(time, voltage, 0.0) == pytest.approx(1e3 / 1.0035, rel=0.02)


def test_ring_drift_sign_follows_the_ramp():
    periods = 5e-9 * (1 - 5e-4 * np.arange(8))
    time, voltage = ring_with_periods(periods)
    assert measure.ring_drift(time, voltage, 0.0) == pytest.approx(-5e2 / 0.99825, rel=0.02)


def test_ring_drift_of_a_steady_ring_is_zero():
    time, voltage = ring_with_periods(np.full(8, 5e-9))
    assert abs(measure.ring_drift(time, voltage, 0.0)) < 5


def test_ring_drift_needs_cycles():
    time, voltage = ring_with_periods(np.full(3, 5e-9))
    with pytest.raises(measure.MeasureError, match="at least 4"):
        measure.ring_drift(time, voltage, 0.0)


def step_at(time, when, rising=True, swing=1.8):
    wave = swing * (time >= when)
    return wave if rising else swing - wave


def test_tap_interval_known_answer():
    time = np.arange(0, 5e-9, 1e-12)
    # first tap: P side rises at 1.000 ns, N side falls at 1.010 ns; last tap 15 hops later
    first = (time, step_at(time, 1.000e-9), step_at(time, 1.010e-9, False))
    last = (time, step_at(time, 2.875e-9, False), step_at(time, 2.885e-9))
    assert measure.tap_interval(first, last, 0.5e-9, 15, 0.9) == pytest.approx(125e-12, abs=0.1e-12)


def test_tap_interval_skips_edges_before_start():
    time = np.arange(0, 5e-9, 1e-12)
    early = step_at(time, 0.2e-9) - step_at(time, 0.4e-9)
    first = (time, early + step_at(time, 1.0e-9), early + step_at(time, 1.0e-9))
    last = (time, step_at(time, 2.5e-9), step_at(time, 2.5e-9))
    assert measure.tap_interval(first, last, 0.5e-9, 15, 0.9) == pytest.approx(100e-12, abs=0.1e-12)


def test_tap_interval_refuses_swapped_taps():
    time = np.arange(0, 5e-9, 1e-12)
    first = (time, step_at(time, 2.5e-9), step_at(time, 2.5e-9))
    last = (time, step_at(time, 1.0e-9), step_at(time, 1.0e-9))
    with pytest.raises(measure.MeasureError, match="never crosses"):
        measure.tap_interval(first, last, 0.5e-9, 15, 0.9)


def test_tap_interval_skips_a_late_edge_at_the_last_tap():
    time = np.arange(0, 5e-9, 1e-12)
    # the last tap still moves at 0.6 ns from the wave before, then the measured wave
    late = step_at(time, 0.6e-9, False)
    first = (time, step_at(time, 1.0e-9), step_at(time, 1.0e-9))
    last = (time, late + step_at(time, 2.5e-9), late + step_at(time, 2.5e-9))
    assert measure.tap_interval(first, last, 0.5e-9, 15, 0.9) == pytest.approx(100e-12, abs=0.1e-12)


def test_tap_interval_refuses_a_still_tap():
    time = np.arange(0, 5e-9, 1e-12)
    first = (time, step_at(time, 1.0e-9), step_at(time, 1.0e-9))
    last = (time, np.zeros_like(time), step_at(time, 2.5e-9))
    with pytest.raises(measure.MeasureError, match="never crosses"):
        measure.tap_interval(first, last, 0.5e-9, 15, 0.9)


# ------------------------------------------------------------------ mean level

def test_mean_level_of_a_ramp():
    time = np.linspace(0, 10e-9, 1001)
    assert measure.mean_level(time, time * 1e8, 2e-9, 6e-9) == pytest.approx(0.4, rel=1e-9)


def test_mean_level_refuses_an_empty_window():
    time = np.linspace(0, 10e-9, 1001)
    with pytest.raises(measure.MeasureError, match="empty"):
        measure.mean_level(time, time, 6e-9, 6e-9)
