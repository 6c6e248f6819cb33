import pathlib
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import plots  # noqa: E402
from plots import TraceError  # noqa: E402

CASES = ROOT / "tests" / "cases"
HEADER = "time_us vctrl_v ring_mhz band code tap pump locked"


def trace_text(taps, enable=0.25, end=True):
    """One row every 20 ns, the tap of each row given, pump on after the last forced tap."""
    rows = [HEADER]
    forced = [k for k, tap in enumerate(taps) if tap != "off"]
    for k, tap in enumerate(taps):
        pump = int(bool(forced) and k > forced[-1] + 1)
        locked = int(pump and k == len(taps) - 1)
        rows.append(f"{0.02 * (k + 1):.4f} 0.5 800.0 1 1 {tap} {pump} {locked}")
    rows.append(f"enable_written_us {enable}")
    if end:
        rows.append("end")
    return "\n".join(rows) + "\n"


TAPS = ["off"] * 15 + ["mid"] * 10 + ["low"] * 5 + ["high"] * 5 + ["mid"] * 3 + ["off"] * 6


@pytest.fixture(scope="module")
def binary():
    result = subprocess.run(["make", "-s", "model"], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return ROOT / "build" / "model" / "pll_model"


def test_trace_columns_and_steps():
    trace, enable = plots.read_trace(trace_text(TAPS))
    assert enable == 0.25
    assert trace["time_us"].size == len(TAPS)
    assert list(trace["tap"][24:27]) == ["mid", "low", "low"]
    steps = dict((name, (begin, end)) for name, begin, end in plots.lock_steps(trace, enable))
    assert steps["band search"] == (0.25, pytest.approx(0.52))
    assert steps["trim low"] == (pytest.approx(0.52), pytest.approx(0.62))
    assert steps["trim high"] == (pytest.approx(0.62), pytest.approx(0.72))
    assert steps["close"] == (pytest.approx(0.72), pytest.approx(0.80))


def test_trims_in_the_wrong_order_fail():
    swapped = ["off"] * 15 + ["mid"] * 10 + ["high"] * 5 + ["low"] * 5 + ["mid"] * 3 + ["off"] * 6
    trace, enable = plots.read_trace(trace_text(swapped))
    with pytest.raises(TraceError, match="out of order"):
        plots.lock_steps(trace, enable)


def test_trace_without_a_trim_fails():
    trace, enable = plots.read_trace(trace_text(["off"] * 15 + ["mid"] * 10 + ["off"] * 6))
    with pytest.raises(TraceError, match="never reached"):
        plots.lock_steps(trace, enable)


@pytest.mark.parametrize("text, message", [
    (trace_text(TAPS, end=False), "truncated"),
    (trace_text(TAPS).replace(" low ", " lo "), "garbled"),
    (trace_text(TAPS).replace("0.0600 0.5", "0.0600 0.5x"), "not a number"),
    (trace_text(TAPS).replace("0.0600 0.5", "0.0600 nan"), "NaN"),
    (trace_text(TAPS).replace(HEADER, HEADER.replace("band code", "code band")), "column names"),
    (trace_text(TAPS).replace("enable_written_us", "enable_us"), "enable_written_us"),
    ("", "column names"),
])
def test_bad_trace_fails(text, message):
    with pytest.raises(TraceError, match=message):
        plots.read_trace(text)


def test_model_cold_start_at_tt(binary):
    result = subprocess.run([str(binary), "trace", str(CASES / "loop_parameters_tt.txt"), "--ratio", "16"],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    trace, enable = plots.read_trace(result.stdout)
    steps = dict((name, (begin, end)) for name, begin, end in plots.lock_steps(trace, enable))

    # at tt no trial band counts 32 edges at N = 16, so band 0 is counted too and calibration
    # takes 13.94 us from the bias step to the run state (the logic notes, Calibration and lock sequence)
    bias = trace["time_us"][np.argmax(trace["tap"] == "mid")]
    assert steps["run"][0] - bias == pytest.approx(13.94, abs=0.021)
    assert steps["trim high"][0] - steps["trim low"][0] == pytest.approx(3.12, abs=0.021)

    last = {name: values[-1] for name, values in trace.items()}
    assert (last["band"], last["code"], last["locked"]) == (0, 0, 1)
    assert last["ring_mhz"] == pytest.approx(800, rel=1e-3)
    assert 0.36 < last["vctrl_v"] < 0.81


def test_lock_plot_is_small(binary, tmp_path):
    plots.lock(CASES / "loop_parameters_tt.txt", tmp_path, 16)
    assert 10e3 < (tmp_path / "lock.png").stat().st_size < 100e3
