import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import loop  # noqa: E402

CASES = ROOT / "tests" / "cases"
PS = 1e-12


def step_text(values, end=True):
    lines = [f"cycle {k} phase_error_ps {value:.3f}" for k, value in enumerate(values)]
    return "\n".join(lines + (["end"] if end else [])) + "\n"


def decaying_step():
    cycles = np.arange(loop.STEP_CYCLES)
    return -500 * np.exp(-cycles / 6.0) * np.cos(cycles / 8.0)


# model step output

def test_step_output_read_in_seconds():
    values = decaying_step()
    read = loop.read_step(step_text(values))
    assert read == pytest.approx(values * PS, abs=1e-3 * PS)


def test_truncated_step_output_fails():
    with pytest.raises(loop.BenchError, match="end"):
        loop.read_step(step_text(decaying_step(), end=False))


def test_short_step_output_fails():
    with pytest.raises(loop.BenchError, match="cycles"):
        loop.read_step(step_text(decaying_step()[:-3]))


def test_garbled_step_output_fails():
    text = step_text(decaying_step()).replace("cycle 7 phase_error_ps", "cycle 7 phase_error")
    with pytest.raises(loop.BenchError, match="garbled"):
        loop.read_step(text)
    with pytest.raises(loop.BenchError, match="not a number"):
        loop.read_step(step_text(decaying_step()).replace("cycle 3 phase_error_ps -", "cycle 3 phase_error_ps x"))


# comparison

def test_known_shift():
    model = decaying_step() * PS
    assert loop.step_error_pct(model, model + 50 * PS) == pytest.approx(10.0)
    assert loop.step_error_pct(model + 50 * PS, model) == pytest.approx(10.0)


def test_sign_swap_is_caught():
    model = decaying_step() * PS
    assert loop.step_error_pct(model, -model) == pytest.approx(200.0)


def test_truncated_record_fails():
    model = decaying_step() * PS
    with pytest.raises(loop.BenchError):
        loop.step_error_pct(model, model[:-1])
    with pytest.raises(loop.BenchError):
        loop.step_error_pct(model[:-1], model[:-1])
    broken = model.copy()
    broken[4] = np.nan
    with pytest.raises(loop.BenchError):
        loop.step_error_pct(model, broken)


def operating_point(parameters):
    for line in parameters.read_text().splitlines():
        fields = line.split()
        if fields[:1] == ["operating_point"]:
            values = dict(zip(fields[1::2], fields[2::2]))
            return int(values["band"]), int(values["code"]), float(values["vctrl"])
    raise AssertionError(f"{parameters} has no operating_point line")


@pytest.mark.xfail(raises=AssertionError, strict=True,
                   reason="with the tt parameters of the block benches (band 0, code 0, vctrl 0.688 V) a ring gain "
                          "0.7 times too low moves the 25-cycle step response, each from its own settled level, by "
                          "16.9% of the step, under the 20% of model_agreement")
def test_ring_gain_error_fails_agreement():
    # a ring gain 0.7 times the table on one side must not pass as agreement
    parameters = CASES / "loop_parameters_tt.txt"
    band, code, vctrl = operating_point(parameters)
    nominal = loop.model_step_response(parameters, band, code, vctrl)
    scaled = loop.model_step_response(parameters, band, code, vctrl, ring_gain_scale=0.7)
    assert loop.step_error_pct(nominal, nominal) == 0
    assert loop.step_error_pct(nominal, scaled) > 20


# count and correction sign

def synthetic_edges(cycles=12, missing_output=None, missing_divided=None, offset=20 * PS):
    reference = 100e-9 + np.arange(cycles + 1) / loop.F_REF
    divided = reference + offset
    # the divider's delay puts each divided edge 0.4 ns after an output edge
    output = divided[0] - 0.4e-9 + np.arange(cycles * loop.RATIO + 1) / loop.F_TARGET
    if missing_output is not None:
        output = np.delete(output, missing_output)
    if missing_divided is not None:
        divided = np.delete(divided, missing_divided)
    return reference, divided, output


def test_right_count_gives_no_error():
    assert loop.count_errors(*synthetic_edges()) == 0


def test_missing_output_edge_is_counted():
    assert loop.count_errors(*synthetic_edges(missing_output=40)) == 1


def test_missing_divided_edge_is_counted():
    assert loop.count_errors(*synthetic_edges(missing_divided=5)) >= 1


def filter_waves(reference, errors, rate):
    """vctrl stepping by rate x error at each pulse, cap_top still, with 800 MHz ripple."""
    t = np.arange(0, reference[-1] + 30e-9, 5 * PS)
    vctrl = 0.585 + 2e-3 * np.sin(2 * np.pi * loop.F_TARGET * t)
    for edge, error in zip(reference, errors):
        vctrl = vctrl + rate * error * (t > max(edge, edge + error) + 0.3e-9)
    return t, {"v(xpll.vctrl)": vctrl, "v(xpll.cap_top)": np.full_like(t, 0.585)}


def test_right_correction_sign():
    reference = 100e-9 + np.arange(6) / loop.F_REF
    errors = np.array([10, -300, 250, -150, 5, 400]) * PS
    # a late divided edge must lower vctrl
    t, waves = filter_waves(reference, errors, rate=-1e7)
    judged, wrong = loop.correction_signs(t, waves, reference, reference + errors, errors, 0.0)
    assert (judged, wrong) == (4, 0)


def test_wrong_correction_sign_is_counted():
    reference = 100e-9 + np.arange(6) / loop.F_REF
    errors = np.array([10, -300, 250, -150, 5, 400]) * PS
    t, waves = filter_waves(reference, errors, rate=1e7)
    judged, wrong = loop.correction_signs(t, waves, reference, reference + errors, errors, 0.0)
    assert (judged, wrong) == (4, 4)


def test_correction_judged_from_the_static_offset():
    reference = 100e-9 + np.arange(4) / loop.F_REF
    errors = np.array([-60, -60, -60, -60]) * PS
    t, waves = filter_waves(reference, errors, rate=-1e7)
    judged, _ = loop.correction_signs(t, waves, reference, reference + errors, errors, -60 * PS)
    assert judged == 0
