import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import blocks  # noqa: E402
import loop  # noqa: E402
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402


@pytest.fixture
def signoff_corner(monkeypatch, tmp_path):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    settings = {"SIGNOFF_HEADER": header, "SIGNOFF_NETLIST": netlist, "SIGNOFF_DIR": tmp_path,
                "SIGNOFF_VDD": "1.71", "SIGNOFF_CORNER": "slow", "SIGNOFF_TEMP": "-40", "SIGNOFF_PROCESS": "ss"}
    for key, value in settings.items():
        monkeypatch.setenv(key, str(value))
    return settings


def test_both_benches_share_one_reader():
    assert blocks.corner is measure.corner
    assert loop.corner is measure.corner


def test_given_corner_is_read(signoff_corner):
    setup = measure.corner()
    assert setup["header"] == signoff_corner["SIGNOFF_HEADER"]
    assert setup["dir"] == signoff_corner["SIGNOFF_DIR"]
    assert setup["vdd"] == 1.71
    assert setup["temp"] == -40
    assert setup["name"] == "slow"
    assert setup["process"] == "ss"


@pytest.mark.parametrize("key", ["SIGNOFF_TEMP", "SIGNOFF_PROCESS", "SIGNOFF_VDD"])
def test_missing_variable_fails(signoff_corner, monkeypatch, key):
    monkeypatch.delenv(key)
    with pytest.raises(MeasureError, match=key):
        measure.corner()


def test_empty_variable_fails(signoff_corner, monkeypatch):
    monkeypatch.setenv("SIGNOFF_PROCESS", "")
    with pytest.raises(MeasureError, match="SIGNOFF_PROCESS"):
        loop.corner()


@pytest.mark.parametrize("value", ["hot", "nan"])
def test_temperature_that_is_no_number_fails(signoff_corner, monkeypatch, value):
    monkeypatch.setenv("SIGNOFF_TEMP", value)
    with pytest.raises(MeasureError, match="SIGNOFF_TEMP"):
        blocks.corner()


def test_missing_header_file_fails(signoff_corner, monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "absent.spice"))
    with pytest.raises(MeasureError, match="SIGNOFF_HEADER names no file"):
        measure.corner()
