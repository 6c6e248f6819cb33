import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import measure
from measure import MeasureError

CASES = ROOT / "tests" / "cases"


def edge_train(f_hz, count, start=1e-9):
    return start + np.arange(count) / f_hz


def eight_phases(f_hz, cycles, skew_deg=None):
    period = 1 / f_hz
    skew_deg = skew_deg or {}
    return [edge_train(f_hz, cycles) + (k * 45 + skew_deg.get(k, 0.0)) / 360 * period
            for k in range(8)]


# crossings and frequency

def test_crossings_and_frequency_on_sine():
    f = 733e6
    t = np.linspace(0, 20e-9, 20001)
    v = 0.9 + 0.9 * np.sin(2 * np.pi * f * t)
    rising = measure.crossings(t, v, 0.9)
    falling = measure.crossings(t, v, 0.9, rising=False)

    assert rising.size == 14
    assert rising[0] == pytest.approx(1 / f, abs=1e-15)
    assert falling[0] == pytest.approx(0.5 / f, abs=1e-15)
    assert measure.frequency_hz(rising) == pytest.approx(f, rel=1e-6)
    assert measure.period_stats(rising)["mean_s"] == pytest.approx(1 / f, rel=1e-6)
    assert measure.period_stats(rising)["peak_to_peak_s"] < 1e-15


def test_crossings_on_ramp():
    t = np.array([0.0, 1e-9, 2e-9, 3e-9, 4e-9])
    v = np.array([0.0, 1.0, 0.0, 1.0, 0.0])
    assert measure.crossings(t, v, 0.25) == pytest.approx([0.25e-9, 2.25e-9])
    assert measure.crossings(t, v, 0.25, rising=False) == pytest.approx([1.75e-9, 3.75e-9])


def test_frequency_error_ppm_sign():
    fast = edge_train(800e6 * (1 + 50e-6), 400)
    slow = edge_train(800e6 * (1 - 20e-6), 400)
    assert measure.frequency_error_ppm(fast, 800e6) == pytest.approx(50, abs=1e-3)
    assert measure.frequency_error_ppm(slow, 800e6) == pytest.approx(-20, abs=1e-3)


def test_edges_between():
    edges = edge_train(1e9, 10, start=0.0)
    assert measure.edges_between(edges, 2e-9, 5e-9) == pytest.approx([2e-9, 3e-9, 4e-9, 5e-9])


# wrdata files

def test_read_wrdata_single_scale():
    t, vectors = measure.read_wrdata(CASES / "wrdata_single.txt", ["v(out)", "i(vdd)"], t_stop=40e-9)
    assert t[-1] == pytest.approx(40e-9)
    edges = measure.crossings(t, vectors["v(out)"], 0.9)
    assert edges == pytest.approx([2.5e-9, 12.5e-9, 22.5e-9, 32.5e-9], abs=1e-14)
    assert measure.frequency_hz(edges) == pytest.approx(100e6, rel=1e-6)
    power = measure.average_power_mw(t, -vectors["i(vdd)"], 1.8, 0.0, 40e-9)
    assert power == pytest.approx(1.8, rel=1e-6)


def test_read_wrdata_pairs_and_names():
    t, single = measure.read_wrdata(CASES / "wrdata_single.txt", ["out", "vdd#branch"])
    t_pairs, pairs = measure.read_wrdata(CASES / "wrdata_pairs.txt", ["V(OUT)", "i(vdd)"])
    assert np.array_equal(t, t_pairs)
    assert np.array_equal(single["out"], pairs["V(OUT)"])
    assert np.array_equal(single["vdd#branch"], pairs["i(vdd)"])


# phase error

def test_phase_errors_late_and_early():
    ref = edge_train(50e6, 20)
    late = ref + 120e-12
    early = ref - 80e-12
    assert measure.phase_errors_s(ref, late) == pytest.approx(np.full(20, 120e-12), abs=1e-18)
    assert measure.phase_errors_s(ref, early) == pytest.approx(np.full(20, -80e-12), abs=1e-18)
    assert measure.phase_errors_s(late, ref) == pytest.approx(np.full(20, -120e-12), abs=1e-18)


def test_phase_errors_pick_nearest_edge():
    ref = edge_train(50e6, 10)
    div = edge_train(50e6, 12, start=ref[0] - 2 / 50e6) + 3e-9
    assert measure.phase_errors_s(ref, div) == pytest.approx(np.full(10, 3e-9), abs=1e-18)


# phase spacing

@pytest.mark.parametrize("early, late, worst", [(2.0, -3.0, 3.0), (-3.0, 2.0, 3.0)])
def test_spacing_worst_in_both_orders(early, late, worst):
    error, spacings = measure.spacing_error_deg(eight_phases(800e6, 16, {1: early, 6: late}))
    expected = np.full(8, 45.0)
    expected[0] += early
    expected[1] -= early
    expected[5] += late
    expected[6] -= late
    assert error == pytest.approx(worst, abs=1e-6)
    assert spacings == pytest.approx(expected, abs=1e-6)


def test_spacing_skew_on_last_phase_wraps():
    error, spacings = measure.spacing_error_deg(eight_phases(800e6, 16, {7: 1.5}))
    assert error == pytest.approx(1.5, abs=1e-6)
    assert spacings[7] == pytest.approx(43.5, abs=1e-6)


def test_spacing_swapped_phases_fail():
    phases = eight_phases(800e6, 16)
    phases[3], phases[4] = phases[4], phases[3]
    error, _ = measure.spacing_error_deg(phases)
    assert error == pytest.approx(90.0, abs=1e-6)


def test_spacing_clean_phases():
    error, _ = measure.spacing_error_deg(eight_phases(800e6, 16))
    assert error < 1e-6


# reference spur

@pytest.mark.parametrize("amplitude, expected", [(1e-12, -52.00), (2e-12, -45.98)])
def test_spur_of_known_modulation(amplitude, expected):
    ideal = edge_train(800e6, 800)
    edges = ideal + amplitude * np.sin(2 * np.pi * 50e6 * ideal + 0.4)
    beta = 2 * math.pi * 800e6 * amplitude
    assert measure.spur_dbc(edges, 800e6, 50e6) == pytest.approx(20 * math.log10(beta / 2), abs=0.01)
    assert measure.spur_dbc(edges, 800e6, 50e6) == pytest.approx(expected, abs=0.01)


def test_spur_ignores_other_tones():
    ideal = edge_train(800e6, 800)
    edges = ideal + 1e-12 * np.sin(2 * np.pi * 100e6 * ideal)
    assert measure.spur_dbc(edges, 800e6, 50e6) < -110


def test_spur_of_clean_train():
    assert measure.spur_dbc(edge_train(800e6, 800), 800e6, 50e6) < -150


# jitter integration

def test_jitter_flat_spectrum():
    freq = np.array([1e3, 1e5, 1e8])
    level = np.full(3, -100.0)
    sigma = measure.integrated_jitter_s(freq, level, 800e6, 10e3, 25e6)
    assert sigma == pytest.approx(math.sqrt(2 * 1e-10 * 24.99e6) / (2 * math.pi * 8e8), rel=1e-6)
    assert sigma == pytest.approx(14.07e-12, abs=0.01e-12)


def test_jitter_one_over_f_squared():
    freq = np.logspace(3, 8, 6)
    level = -90 - 20 * np.log10(freq / 1e5)
    sigma = measure.integrated_jitter_s(freq, level, 800e6, 10e3, 25e6)
    variance = 2 * 1e-9 * 1e5**2 * (1 / 10e3 - 1 / 25e6)
    assert sigma == pytest.approx(math.sqrt(variance) / (2 * math.pi * 8e8), rel=1e-5)


def test_jitter_band_not_covered():
    freq = np.array([20e3, 1e8])
    with pytest.raises(MeasureError, match="not the band"):
        measure.integrated_jitter_s(freq, np.full(2, -100.0), 800e6, 10e3, 25e6)


# power

def test_average_power_on_ramp_current():
    t = np.linspace(0, 10e-9, 11)
    i_vdd = -1e-3 * t / 10e-9
    power = measure.average_power_mw(t, -i_vdd, 1.8, 2.5e-9, 7.5e-9)
    assert power == pytest.approx(1.8 * 0.5, rel=1e-9)


def test_average_power_wrong_sign():
    t = np.linspace(0, 10e-9, 11)
    with pytest.raises(MeasureError, match="negative"):
        measure.average_power_mw(t, np.full(11, -2e-3), 1.8, 0.0, 10e-9)


# settling

def test_settle_time():
    times = np.arange(10) * 20e-9
    errors = np.array([2e-9, -1e-9, 0.5e-9, -30e-12, 0.2e-9, 20e-12, -10e-12, 5e-12, 2e-12, 1e-12])
    assert measure.settle_time_s(times, errors, 50e-12) == pytest.approx(100e-9)
    with pytest.raises(MeasureError, match="does not settle"):
        measure.settle_time_s(times, errors, 50e-12, min_settled=6)


# failures

@pytest.mark.parametrize("name, message", [
    ("missing.txt", "cannot read"),
    ("wrdata_empty.txt", "empty"),
    ("wrdata_garbled.txt", "non-numeric"),
    ("wrdata_nan.txt", "NaN"),
    ("wrdata_columns.txt", "fields"),
])
def test_bad_files(name, message):
    with pytest.raises(MeasureError, match=message):
        measure.read_wrdata(CASES / name, ["v(out)", "i(vdd)"])


def test_wrong_names_and_count():
    with pytest.raises(MeasureError, match="header"):
        measure.read_wrdata(CASES / "wrdata_single.txt", ["v(out)", "i(vss)"])
    with pytest.raises(MeasureError, match="columns"):
        measure.read_wrdata(CASES / "wrdata_single.txt", ["v(out)"])


def test_truncated_waveform():
    with pytest.raises(MeasureError, match="ends at"):
        measure.read_wrdata(CASES / "wrdata_single.txt", ["v(out)", "i(vdd)"], t_stop=50e-9)


def test_too_few_edges():
    with pytest.raises(MeasureError):
        measure.frequency_hz([1e-9])
    with pytest.raises(MeasureError):
        measure.phase_errors_s(edge_train(50e6, 5), [])
    with pytest.raises(MeasureError, match="whole cycles"):
        phases = eight_phases(800e6, 2)
        phases[7] = phases[7] + 1 / 800e6
        measure.spacing_error_deg(phases)
    with pytest.raises(MeasureError, match="reference periods"):
        measure.spur_dbc(edge_train(800e6, 10), 800e6, 50e6)
    with pytest.raises(MeasureError, match="outside"):
        measure.average_power_mw([0.0, 1e-9], [1e-3, 1e-3], 1.8, 0.0, 2e-9)
