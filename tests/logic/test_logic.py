import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "scripts"))

import logic
from logic import BenchError

HERE = Path(__file__).resolve().parent


# figure parsing

def test_figure_reads_the_count():
    text = "unknown in reset: band[0] = x\nreset_unknowns = 3\nend of run\n"
    assert logic.figure(text, "reset_unknowns") == 3


def test_figure_missing_line_fails():
    with pytest.raises(BenchError):
        logic.figure("reset_test.sv:95: $finish called at 605000 (1ps)\n", "reset_unknowns")


def test_figure_garbled_value_fails():
    with pytest.raises(BenchError):
        logic.figure("reset_unknowns = x\n", "reset_unknowns")
    with pytest.raises(BenchError):
        logic.figure("reset_unknowns = -1\n", "reset_unknowns")


def test_figure_repeated_line_fails():
    with pytest.raises(BenchError):
        logic.figure("reset_unknowns = 0\nreset_unknowns = 0\n", "reset_unknowns")


def test_missing_sources_fail(tmp_path):
    with pytest.raises(BenchError):
        logic.reset_test(tmp_path, rtl=tmp_path)


# the reset test on planted copies

def planted_copy(tmp_path, patch):
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "rtl", copy / "rtl")
    subprocess.run(["patch", "-p1", "-s", "-d", str(copy), "-i", str(HERE / patch)], check=True)
    return copy / "rtl"


@pytest.mark.parametrize("patch, unknowns", [
    ("unconnected_output.patch", 1),
    ("missing_reset.patch", 3),
])
def test_reset_test_counts_planted_unknowns(tmp_path, patch, unknowns):
    rtl = planted_copy(tmp_path, patch)
    assert logic.reset_test(tmp_path, rtl) == {"reset_unknowns": unknowns}


# one cold start on the behavioural loop

def test_cold_start_locks(tmp_path):
    output = logic.icarus("sequence_test.sv", "sequence_test", tmp_path)
    assert logic.figure(output, "sequence_failures") == 0
