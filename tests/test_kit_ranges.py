import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import kit_ranges

CASES = ROOT / "tests" / "cases"


def test_circuits_inside_drawn_ranges():
    found = []
    netlists = sorted((ROOT / "circuits").glob("*.spice"))
    assert netlists
    for path in netlists:
        found += kit_ranges.violations(path.read_text(), path.name)
    assert found == []


def test_outside_devices_are_refused():
    found = kit_ranges.violations((CASES / "kit_ranges_outside.spice").read_text())
    names = sorted({line.split(":")[1].strip() for line in found})
    assert names == ["xlarge", "xodd", "xsmall", "xwide"]
    assert sum("xsmall" in line for line in found) == 2
    assert sum("xlarge" in line for line in found) == 1


def test_unreadable_side_fails():
    with pytest.raises(kit_ranges.NetlistError):
        kit_ranges.violations((CASES / "kit_ranges_expression.spice").read_text())
