import pathlib
import shutil
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import phases
from measure import MeasureError

CASES = ROOT / "tests" / "cases"


@pytest.mark.parametrize("case, skew", [
    ("phases_early_late", {1: 2.0, 6: -3.0}),
    ("phases_late_early", {1: -3.0, 6: 2.0}),
])
def test_known_skew_in_both_orders(case, skew):
    result = phases.spacing(CASES / case)
    expected = np.full(8, 45.0)
    expected[0] += skew[1]
    expected[1] -= skew[1]
    expected[5] += skew[6]
    expected[6] -= skew[6]
    assert result["spacing_error_deg"] == pytest.approx(3.0, abs=0.05)
    assert result["spacings"] == pytest.approx(expected, abs=0.05)
    assert result["frequency_mhz"] == pytest.approx(800.0, abs=0.01)
    assert result["frequency_error_pct"] < 0.01


def test_frequency_error_is_judged(tmp_path):
    shutil.copy(CASES / "phases_early_late" / "phases.txt", tmp_path)
    log = (CASES / "phases_early_late" / "run.log").read_text()
    (tmp_path / "run.log").write_text(log.replace("target_mhz = 800", "target_mhz = 880"))
    result = phases.spacing(tmp_path)
    assert result["frequency_error_pct"] == pytest.approx(100 * 80 / 880, abs=0.01)


@pytest.mark.parametrize("case, message", [
    ("phases_truncated", "ends at"),
    ("phases_garbled", "non-numeric"),
])
def test_bad_records_fail(case, message):
    with pytest.raises(MeasureError, match=message):
        phases.spacing(CASES / case)


def test_missing_record_fails(tmp_path):
    shutil.copy(CASES / "phases_early_late" / "run.log", tmp_path)
    with pytest.raises(MeasureError, match="cannot read"):
        phases.spacing(tmp_path)


def test_missing_setting_fails(tmp_path):
    shutil.copy(CASES / "phases_early_late" / "phases.txt", tmp_path)
    log = (CASES / "phases_early_late" / "run.log").read_text()
    (tmp_path / "run.log").write_text(log.replace("record_stop_ns", "record_end_ns"))
    with pytest.raises(MeasureError, match="record_stop_ns"):
        phases.spacing(tmp_path)


def test_script_exits_non_zero_on_a_bad_record():
    command = [sys.executable, str(ROOT / "scripts" / "phases.py")]
    bad = subprocess.run(command, env={"SIGNOFF_DIR": str(CASES / "phases_garbled")},
                         capture_output=True, text=True)
    assert bad.returncode != 0
    assert "spacing_error_deg" not in bad.stdout
    good = subprocess.run(command, env={"SIGNOFF_DIR": str(CASES / "phases_early_late")},
                          capture_output=True, text=True)
    assert good.returncode == 0
    printed = dict(line.split(" = ") for line in good.stdout.splitlines())
    assert float(printed["spacing_error_deg"]) == pytest.approx(3.0, abs=0.05)
