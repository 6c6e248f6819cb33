import math
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import model  # noqa: E402

CASES = ROOT / "tests" / "cases"
BINARY = ROOT / "build" / "model" / "pll_model"
VDD = 1.8


@pytest.fixture(scope="module")
def binary():
    result = subprocess.run(["make", "-s", "model", "build/model/known_answers"], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return BINARY


def run(binary, *arguments):
    return subprocess.run([str(binary)] + [str(a) for a in arguments], capture_output=True, text=True)


def parameters_file(path, gain=0.55, steps=1.12):
    """Exponential bands, band 2 at 800 MHz mid-range, at 25, -40 and 125 C."""
    lines = ["corner tt", f"vdd_v {VDD}", "temperature_c 25", "lock_range_v 0.36 0.81"]
    for temperature, shift in ((25, 1.0), (-40, 1.01), (125, 0.99)):
        for band in range(8):
            for vctrl in (0.27, 0.36, 0.585, 0.81, 0.9):
                f = 800e6 * shift * steps ** (2 - band) * math.exp(-gain * (vctrl - 0.585))
                lines.append(f"oscillator_hz {temperature} {band} {vctrl} {f:.6g}")
    for code, current in enumerate((6.7e-6, 9.0e-6, 12.0e-6, 16.1e-6)):
        for vctrl in (0.36, 0.585, 0.81):
            lines += [f"pump_up_a {code} {vctrl} {current:.4g}", f"pump_down_a {code} {vctrl} {current:.4g}"]
    lines += ["operating_point band 2 vctrl 0.585 code 2 frequency_hz 8e8",
              "pfd_reset_s 3e-10", "pfd_dead_s 1e-9", "pfd_sample_delay_s 1e-9", "divider_delay_s 5e-10",
              "filter_r_ohm 25e3", "filter_c1_f 20e-12", "filter_c2_f 1e-12",
              "ladder_tap_v low 0.36", "ladder_tap_v mid 0.585", "ladder_tap_v high 0.81",
              "ladder_thevenin_ohm low 3e3", "ladder_thevenin_ohm mid 3e3", "ladder_thevenin_ohm high 3e3", "end"]
    path.write_text("\n".join(lines) + "\n")
    return path


def noise_file(path):
    """Flat spectra at band 2, 800 MHz, on the grid of scripts/noise.py."""
    offsets = [1e3 * 10 ** (k / 10) for k in range(51)]
    sources = [("phase_noise", "ring", 1e-12), ("phase_noise", "bias", 1e-13), ("current_noise", "pump_on", 1e-24),
               ("timing_noise", "divider", 1e-30), ("timing_noise", "pfd", 1e-30), ("phase_noise", "buffer", 1e-16)]
    lines = ["operating_point band 2 vctrl 0.585 frequency_hz 8e8 vdd 1.8 temperature_c 25"]
    for kind, name, density in sources:
        lines += [f"{kind} {name} {offset:.6e} {density:.3e}" for offset in offsets]
    path.write_text("\n".join(lines + ["end"]) + "\n")
    return path


def step_record(binary, path, *extra):
    result = run(binary, "step", path, "--band", 2, "--code", 2, "--ratio", 16, "--vctrl", 0.585, *extra)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.split("\n")
    assert lines[25] == "end"
    return [float(line.split()[3]) for line in lines[:25]]


# linear loop

def test_bandwidth_of_the_review_case(binary):
    result = run(binary, "linear", "--icp", 21e-6, "--kvco", -300e6, "--r", 25e3, "--c1", 20e-12,
                 "--c2", 1e-12, "--ratio", 16)
    values = model.read_output(result.stdout, "linear")
    assert values["bandwidth_mhz"] == pytest.approx(2.21, rel=0.01)
    assert values["crossover_mhz"] == pytest.approx(1.49, rel=0.01)
    assert values["phase_margin_deg"] == pytest.approx(65, abs=1)


def test_bandwidth_follows_pump_current(binary):
    low = model.read_output(run(binary, "linear", "--icp", 10.5e-6, "--kvco", 300e6, "--r", 25e3, "--c1",
                                20e-12, "--c2", 1e-12, "--ratio", 16).stdout, "linear")
    assert low["bandwidth_mhz"] < 0.7 * 2.21


def test_known_answers(binary):
    result = subprocess.run([str(ROOT / "build" / "model" / "known_answers")], capture_output=True, text=True)
    assert result.returncode == 0, result.stdout
    assert "0 failed" in result.stdout


# event engine

def test_step_starts_at_minus_the_step(binary, tmp_path):
    errors = step_record(binary, parameters_file(tmp_path / "p.txt"))
    # the reference is delayed, so the divided edge comes early by the step
    assert errors[0] == pytest.approx(-500, abs=20)
    assert abs(errors[-1]) < 0.3 * 500
    assert max(errors) > 0


def test_step_depends_on_ring_gain(binary, tmp_path):
    path = parameters_file(tmp_path / "p.txt")
    nominal = step_record(binary, path)
    scaled = step_record(binary, path, "--ring-gain-scale", 0.7)
    assert max(abs(a - b) for a, b in zip(nominal, scaled)) > 20


def test_calibration_picks_the_band_at_800_mhz(binary, tmp_path):
    result = run(binary, "calibrate", parameters_file(tmp_path / "p.txt"), "--ratio", 16)
    assert result.returncode == 0, result.stderr
    values = model.read_output(result.stdout, "calibrate")
    assert values["band"] == 2
    assert values["lock_vctrl_v"] == pytest.approx(0.585, abs=0.01)


def test_lock_point_on_a_table_that_folds_below_the_lock_range(binary, tmp_path):
    # every band runs 3% slower at 0.27 V than at 0.36 V, so both straight ends fall below the target
    path = parameters_file(tmp_path / "p.txt")
    lines = []
    for line in path.read_text().splitlines():
        words = line.split()
        if words[:2] == ["oscillator_hz", "25"] and words[3] == "0.27":
            f = 800e6 * 1.12 ** (2 - int(words[2])) * math.exp(-0.55 * (0.36 - 0.585))
            line = f"oscillator_hz 25 {words[2]} 0.27 {0.97 * f:.6g}"
        lines.append(line)
    path.write_text("\n".join(lines) + "\n")
    values = model.read_output(run(binary, "calibrate", path, "--ratio", 16).stdout, "calibrate")
    assert values["band"] == 2
    assert values["lock_vctrl_v"] == pytest.approx(0.585, abs=0.01)


# reference frequency and faults

def status(result):
    """The state that trace prints on stderr at the end of its run."""
    lines = [line for line in result.stderr.splitlines() if line.startswith("status: ")]
    assert len(lines) == 1, result.stderr
    values = {}
    for item in lines[0].split(", "):
        words = item.split()
        values[words[-2]] = float(words[-1])
    return values


def test_reference_frequency_moves_the_band(binary, tmp_path):
    # 16 x 45 MHz = 720 MHz lies nearest band 3 at mid-range
    result = run(binary, "calibrate", parameters_file(tmp_path / "p.txt"), "--reference-mhz", 45)
    assert result.returncode == 0, result.stderr
    values = model.read_output(result.stdout, "calibrate")
    assert values["band"] == 3
    assert values["calibration_failed"] == 0
    assert values["lock_vctrl_in_tables"] == 1


@pytest.mark.parametrize("level", ["high", "low"])
def test_reference_that_never_comes_leaves_the_reset_values(binary, tmp_path, level):
    result = run(binary, "calibrate", parameters_file(tmp_path / "p.txt"), "--stuck", level)
    assert result.returncode == 1
    values = model.read_output(result.stdout, "calibrate")
    assert values == {"band": 4, "code": 2, "calibration_done": 0, "calibration_failed": 0, "ring_hold": 1,
                      "pump_enable": 0, "reference_present": 0}


def test_stop_without_end_ends_with_the_run(binary, tmp_path):
    result = subprocess.run([str(binary), "trace", str(parameters_file(tmp_path / "p.txt")), "--stop-from-us", "0",
                             "--run-us", "5"], capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    values = status(result)
    assert values["time_us"] == pytest.approx(5, abs=0.01)
    assert (values["band"], values["code"], values["ring_hold"], values["reference_present"]) == (4, 2, 1, 0)


def test_stop_during_calibration_restarts_it_and_locks(binary, tmp_path):
    result = run(binary, "trace", parameters_file(tmp_path / "p.txt"), "--stop-from-us", 1, "--stop-until-us", 2,
                 "--hold-us", 1)
    assert result.returncode == 0, result.stderr
    values = status(result)
    assert values["locked"] == 1 and values["reference_present"] == 1
    assert values["band"] == 2


def test_reference_stuck_high_in_lock_holds_vctrl(binary, tmp_path):
    result = run(binary, "trace", parameters_file(tmp_path / "p.txt"), "--stuck", "high", "--stuck-from-us", 20,
                 "--run-us", 25, "--hold-us", 10)
    assert result.returncode == 0, result.stderr
    rows = [line.split() for line in result.stdout.splitlines()[1:] if len(line.split()) == 8]
    before = [row for row in rows if float(row[0]) < 20]
    assert before and before[-1][7] == "1"
    values = status(result)
    assert values["locked"] == 0 and values["pump_enable"] == 0 and values["reference_present"] == 0
    assert values["vctrl_v"] == pytest.approx(float(before[-1][1]), abs=0.02)


def test_target_beyond_the_tables_fails_and_never_locks(binary, tmp_path):
    # 16 x 72 MHz is above band 0 at the low end of the lock range
    path = parameters_file(tmp_path / "p.txt")
    result = run(binary, "calibrate", path, "--reference-mhz", 72)
    values = model.read_output(result.stdout, "calibrate")
    assert values["calibration_failed"] == 1
    assert values["lock_vctrl_in_tables"] == 0
    assert "beyond the tables" in result.stderr
    traced = run(binary, "trace", path, "--reference-mhz", 72, "--run-us", 30)
    values = status(traced)
    assert values["calibration_failed"] == 1 and values["locked"] == 0 and values["pump_enable"] == 0


# process sweep

@pytest.fixture(scope="module")
def figures(binary, tmp_path_factory):
    folder = tmp_path_factory.mktemp("figures")
    result = run(binary, "figures", parameters_file(folder / "p.txt"), noise_file(folder / "noise.txt"))
    assert result.returncode == 0, result.stderr
    return model.read_output(result.stdout, "figures")


def test_sweep_crosses_the_outer_band_boundaries(figures):
    # bands 1.12 apart with band 2 at 800 MHz: the 0/1 boundary is 949.8 MHz and the 6/7 boundary 481.4 MHz
    assert figures["sweep_scale_min"] == pytest.approx(0.83)
    assert figures["sweep_scale_max"] == pytest.approx(1.26)
    assert figures["sweep_calibration_failures"] == 0


def test_sweep_keeps_the_lock_within_half_a_band_step(figures):
    # half a step (ln 1.12 / 2 over 0.55 /V) is 0.103 V from mid-range and one count in 32 another 0.056 V,
    # against the half lock range of 0.225 V
    assert 0.225 - 0.103 - 0.056 < figures["sweep_vctrl_margin_v"] < 0.225 - 0.02
    assert figures["lock_vctrl_margin_v"] <= figures["sweep_vctrl_margin_v"]
    assert figures["bandwidth_min_mhz"] <= figures["sweep_bandwidth_min_mhz"]
    assert figures["bandwidth_max_mhz"] >= figures["sweep_bandwidth_max_mhz"]


def test_pump_scale_moves_the_bandwidth(binary, figures, tmp_path):
    arguments = ["figures", parameters_file(tmp_path / "p.txt"), noise_file(tmp_path / "noise.txt")]
    nominal = figures
    halved = model.read_output(run(binary, *arguments, "--pump-scale", "0.5,0.5,0.5,0.5").stdout, "figures")
    assert halved["n16_bandwidth_mhz"] < 0.75 * nominal["n16_bandwidth_mhz"]
    assert run(binary, *arguments, "--pump-scale", "1,1,1").returncode != 0


# inputs that must fail

@pytest.mark.parametrize("name", ["model_parameters_truncated.txt", "model_parameters_garbled.txt"])
def test_bad_parameters_fail(binary, name):
    result = run(binary, "check", CASES / name)
    assert result.returncode != 0
    assert "pll_model:" in result.stderr


def test_missing_parameters_fail(binary, tmp_path):
    result = run(binary, "step", tmp_path / "none.txt", "--band", 2, "--code", 2, "--ratio", 16, "--vctrl", 0.5)
    assert result.returncode != 0


@pytest.mark.parametrize("line", ["filter_c2_f 1e-12", "pfd_dead_s 1e-9"])
def test_missing_key_fails(binary, tmp_path, line):
    path = parameters_file(tmp_path / "p.txt")
    text = path.read_text()
    assert line + "\n" in text
    path.write_text(text.replace(line + "\n", ""))
    assert run(binary, "check", path).returncode != 0


def test_truncated_model_output_fails():
    with pytest.raises(model.ModelError):
        model.read_output("jitter_ps 8.1\n", "figures")


def test_garbled_model_output_fails():
    with pytest.raises(model.ModelError):
        model.read_output("jitter_ps 8.1 ps\nend\n", "figures")
    with pytest.raises(model.ModelError):
        model.read_output("jitter_ps nine\nend\n", "figures")
