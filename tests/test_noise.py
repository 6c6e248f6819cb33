import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import noise
from noise import NoiseError

CASES = ROOT / "tests" / "cases"
PERIOD = 1.25e-9
Q_MAX = 50e-15


def isf_shape(x):
    return 8e12 * (np.sin(2 * np.pi * x) + 0.4 * np.cos(4 * np.pi * x) + 0.2)


def kicked_record(isf, kicks=20, settle_error=0.0, drift=0.0):
    """Crossings of 16 kinds of an ideal ring kicked at node 0, with the time shifts isf gives.
    drift is a slow settling of the period, as a fraction of it."""
    def slow(t):
        return drift * 20 * PERIOD * (1 - np.exp(-t / (20 * PERIOD)))

    times = noise.START + np.arange(kicks) * (noise.KICK_SPACING_CYCLES + 1 / kicks) * PERIOD
    charges = np.array([(1 if k % 2 == 0 else -1) * 1e-15 for k in range(kicks)])
    phases = np.zeros(kicks)
    shifts = np.zeros(kicks)
    for k in range(kicks):
        phases[k] = np.mod((times[k] - 0.3e-12 - slow(times[k]) - shifts[:k].sum()) / PERIOD, 1.0)
        shifts[k] = -isf(phases[k]) * charges[k] * PERIOD / (2 * np.pi)
    crossings = []
    cycles = np.arange(int((times[-1] + 3 * PERIOD) / PERIOD))
    for kind in range(16):
        base = 0.3e-12 + cycles * PERIOD + kind * PERIOD / 16
        moved = base + slow(base)
        for time, shift in zip(times, shifts):
            moved[moved > time] += shift
        after = np.array([np.any((t - times > 0) & (t - times < 1.5 * PERIOD)) for t in moved])
        moved[after] += settle_error
        crossings.append(moved)
    return crossings, times, charges, phases


# impulse sensitivity

def test_isf_recovered_with_sign_and_scale():
    crossings, times, charges, phases = kicked_record(isf_shape)
    found_phases, found, period, _ = noise.isf_from_crossings(crossings, times, charges, PERIOD, guard=10e-12)
    assert period == pytest.approx(PERIOD, rel=1e-9)
    assert np.allclose(found_phases, phases, atol=1e-6)
    assert np.allclose(found, isf_shape(phases), rtol=1e-6, atol=1e6)


def test_isf_recovered_under_drift():
    crossings, times, charges, phases = kicked_record(isf_shape, drift=-4e-3)
    _, found, _, _ = noise.isf_from_crossings(crossings, times, charges, PERIOD, guard=10e-12)
    assert np.allclose(found, isf_shape(phases), rtol=0.05, atol=0.03 * 8e12)


def test_isf_sign_follows_the_shift():
    crossings, times, charges, phases = kicked_record(lambda x: -isf_shape(x))
    _, found, _, _ = noise.isf_from_crossings(crossings, times, charges, PERIOD, guard=10e-12)
    assert np.allclose(found, -isf_shape(phases), rtol=1e-6, atol=1e6)


def test_isf_unsettled_kicks_fail():
    crossings, times, charges, _ = kicked_record(isf_shape, settle_error=3e-12)
    with pytest.raises(NoiseError):
        noise.isf_from_crossings(crossings, times, charges, PERIOD, settle_cycles=1.0, guard=10e-12)


def test_isf_needs_crossings_before_the_kicks():
    crossings, times, charges, _ = kicked_record(isf_shape)
    late = [values[values > times[0]] for values in crossings]
    with pytest.raises(NoiseError):
        noise.isf_from_crossings(late, times, charges, PERIOD, guard=10e-12)


# conversion to phase noise

def test_white_noise_against_closed_form():
    phases = np.sort(np.random.default_rng(5).uniform(0, 1, 400))
    gamma = 0.6 * np.cos(2 * np.pi * phases) + 0.25
    gamma_rms_squared = 0.25 ** 2 + 0.6 ** 2 / 2
    density = 4e-24
    offsets = np.array([1e5, 1e6])
    found = noise.white_phase_noise(phases, gamma / Q_MAX, np.full(phases.size, density), offsets)
    expected = gamma_rms_squared * density / (Q_MAX ** 2 * (2 * np.pi * offsets) ** 2)
    assert found == pytest.approx(expected, rel=2e-3)
    # L = S_phi / 2 gives the single-sideband form Gamma_rms^2 i^2 / (2 q_max^2 w^2)
    ssb = gamma_rms_squared * density / (2 * Q_MAX ** 2 * (2 * np.pi * offsets) ** 2)
    assert found / 2 == pytest.approx(ssb, rel=2e-3)


def test_flicker_noise_takes_the_dc_value():
    phases = np.linspace(0, 1, 64, endpoint=False)
    gamma = 0.6 * np.cos(2 * np.pi * phases) + 0.25
    offsets = np.array([1e4, 1e6])
    density = np.outer(np.ones(phases.size), 1e-18 / offsets)
    found = noise.flicker_phase_noise(phases, gamma / Q_MAX, density, offsets)
    expected = 0.25 ** 2 * 1e-18 / offsets / (Q_MAX ** 2 * (2 * np.pi * offsets) ** 2)
    assert found == pytest.approx(expected, rel=1e-9)


def test_cycle_mean_uneven_phases():
    phases = np.array([0.0, 0.1, 0.5, 0.9])
    assert noise.cycle_mean(phases, np.ones(4)) == pytest.approx(1.0)
    assert noise.cycle_mean(phases, np.sin(2 * np.pi * phases) + 2) == pytest.approx(2.0, abs=0.05)


# ngspice output

@pytest.mark.parametrize("name", ["noise_spectra.spectrum", "noise_spectra_ascii.spectrum"])
def test_device_spectra_split(name):
    frequency, devices = noise.device_spectra(CASES / name)
    assert list(frequency) == [1e3, 1e5, 1e7]
    white, flicker = devices["m.xa.mnfet"]
    assert white == pytest.approx([2e-24] * 3, rel=1e-6)
    assert flicker == pytest.approx([1e-20, 1e-22, 1e-24], rel=1e-6)
    white, flicker = devices["r.xb.r1"]
    assert white == pytest.approx([3e-24] * 3, rel=1e-6)
    assert not np.any(flicker)
    assert set(devices) == {"m.xa.mnfet", "r.xb.r1"}


@pytest.mark.parametrize("name", ["noise_spectra_truncated.spectrum", "noise_spectra_garbled.spectrum", "no_such_file.spectrum"])
def test_bad_raw_fails(name):
    with pytest.raises(NoiseError):
        noise.device_spectra(CASES / name)


def test_grid_must_be_covered():
    with pytest.raises(NoiseError):
        noise.on_grid(np.array([1e4, 1e8]), np.array([1.0, 1.0]))
    power = noise.on_grid(np.array([1e3, 1e8]), np.array([1e-10, 1e-20]))
    assert power[10] == pytest.approx(1e-12, rel=1e-9)


# parameters and noise file

def test_operating_point():
    point = noise.operating_point(noise.read_parameters(CASES / "noise_parameters.txt"), 1.8)
    assert point == {"band": 3, "vctrl": 0.585, "code": 2, "frequency": 8e8}


def test_truncated_parameters_fail():
    with pytest.raises(NoiseError):
        noise.read_parameters(CASES / "noise_parameters_truncated.txt")


def test_missing_operating_point_fails():
    with pytest.raises(NoiseError):
        noise.operating_point({"c2_f": [["1e-12"]]}, 1.8)


def test_noise_file(tmp_path):
    setup = {"name": "tt", "vdd": 1.8, "temp": 25.0}
    point = {"band": 3, "vctrl": 0.585, "code": 2, "frequency": 8e8}
    flat = np.full(noise.OFFSETS.size, 1e-20)
    path = noise.write_noise_file(tmp_path / "noise.txt", setup, point, 8e8, {("phase_noise", "ring"): flat})
    lines = path.read_text().splitlines()
    assert lines[-1] == "end"
    assert lines[1].startswith("operating_point band 3 vctrl 0.585 frequency_hz 8e+08 vdd 1.8 temperature_c 25")
    offsets = [float(line.split()[2]) for line in lines if line.startswith("phase_noise ring")]
    assert offsets[0] == pytest.approx(1e3) and offsets[-1] == pytest.approx(1e8)
    assert len(offsets) >= 51
    with pytest.raises(NoiseError):
        noise.write_noise_file(tmp_path / "bad.txt", setup, point, 8e8, {("phase_noise", "ring"): flat * np.nan})


def test_noise_file_needs_a_temperature(tmp_path):
    setup = {"name": "tt", "vdd": 1.8}
    point = {"band": 3, "vctrl": 0.585, "code": 2, "frequency": 8e8}
    flat = np.full(noise.OFFSETS.size, 1e-20)
    with pytest.raises(NoiseError):
        noise.write_noise_file(tmp_path / "noise.txt", setup, point, 8e8, {("phase_noise", "ring"): flat})
