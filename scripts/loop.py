#!/usr/bin/env python3
"""Closed-loop bench of the PLL, run by signoff as the command bench `loop`."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "build" / "model" / "pll_model"
F_REF = 50e6
RATIO = 16
F_TARGET = F_REF * RATIO
PROGRAM = {16: (4, 0), 12: (3, 0)}
CODE = 2
RESET_RELEASE = 13e-9
SETTLING_RELEASE = 25e-9
EARLY = 2e-9
RING_RELEASE = 2.1e-9
# the pump is enabled well after the first edge pair has reset the pfd, so that its enable
# transient falls outside the window of the first judged correction
PUMP_LEAD = 5e-9
LOCK_LOW, LOCK_MID, LOCK_HIGH = 0.20, 0.325, 0.45
RECORDED = ["v(ref)", "v(xpll.div_out)", "v(phase0)", "v(xpll.vctrl)", "v(xpll.cap_top)", "i(vdd)"]
BEHAVIOURAL = ("pfd", "charge_pump", "oscillator", "divider")
SETTLING = ("oscillator", "divider")
SETTLING_PRESCALE = 8
SETTLING_STEP = 100e-12

# The transistor loop settles from the start for SETTLE_CYCLES with the pump on, because its
# blocks sit a little off the bring-up models and the pump's enable kicks vctrl. Then come the
# locked cycles and the step.
SETTLE_CYCLES = 24
LOCKED_START = 1 + SETTLE_CYCLES
LOCKED_EDGES = 11
STEP_EDGE = LOCKED_START + LOCKED_EDGES
STEP = 500e-12
STEP_CYCLES = 25
LOCKED_SLOPE = 0.2e-12
# The settling run pauses every SETTLE_CHECK cycles and ends once the phase error fitted over
# its last SETTLE_WINDOW cycles moves less than SETTLE_SLOPE a cycle.
SETTLE_CHECK = 10
SETTLE_WINDOW = 40
SETTLE_SLOPE = 0.1e-12
SETTLE_LIMIT = 250
# the settling run starts near the settled phase, since a 2 ns start slips cycles on the way in
SETTLING_EARLY = 0.5e-9
SETTLED_DRIFT = 10e-12
SIGN_THRESHOLD = 100e-12
C1_OVER_C2 = 20


class BenchError(RuntimeError):
    pass


corner = measure.corner


def cpu_seconds():
    times = os.times()
    return times.user + times.system + times.children_user + times.children_system


def run_ngspice(deck_text, name, work, minutes):
    deck = work / f"{name}.sp"
    log = work / f"{name}.log"
    deck.write_text(deck_text)
    start = cpu_seconds()
    with open(log, "w") as handle:
        try:
            result = subprocess.run(["ngspice", "-b", deck.name], cwd=work, stdout=handle,
                                    stderr=subprocess.STDOUT, timeout=minutes * 60)
        except subprocess.TimeoutExpired:
            raise BenchError(f"{name}: ngspice passed {minutes} minutes, see {log}")
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise BenchError(f"{name}: ngspice exit {result.returncode}, see {log}")
    for pattern in ("timestep too small", "simulation aborted", "error:", "singular matrix",
                    "could not find a valid modelname", "unknown subckt", "no such vector"):
        if pattern in text.lower():
            raise BenchError(f"{name}: ngspice reported '{pattern}', see {log}")
    print(f"note: {name} took {cpu_seconds() - start:.0f} s of CPU", file=sys.stderr)
    return text


def header_lines(setup):
    return (f".include {setup['header']}\n"
            f".include {setup['netlist']}\n"
            f".include {ROOT / 'benches' / 'sampler_load.spice'}\n")


def level_includes(behavioural):
    lines = [f".include {ROOT / 'circuits' / 'ring.spice'}",
             f".include {ROOT / 'circuits' / 'oscillator.spice'}",
             f".include {ROOT / 'circuits' / 'divider.spice'}"]
    for block in behavioural:
        lines.append(f".include {ROOT / 'benches' / 'behavioural' / (block + '_behavioural.spice')}")
    return "\n".join(lines) + "\n"


def pll_text(behavioural, model_params):
    """The analog top, with the chosen blocks swapped for their bring-up models."""
    text = (ROOT / "circuits" / "pll.spice").read_text()
    for block in behavioural:
        text, count = re.subn(rf"^(x\S+ .*) {block}$", rf"\1 {block}_behavioural {model_params.get(block, '')}",
                              text, flags=re.M)
        if count != 1:
            raise BenchError(f"pll.spice has {count} instances of {block}")
    return text


def band_bits(band):
    return [(band >> bit) & 1 for bit in range(3)]


def logic_drivers(vdd):
    """Static pins are held through a kit buffer as the logic's outputs will be. They carry no
    current, so one buffer serves each level, which saves some 120 devices a run."""
    return (f"vset_high set_high 0 {vdd}\n"
            f"xbuf_high set_high 0 0 vdd_logic vdd_logic logic_high sky130_fd_sc_hd__buf_2\n"
            f"vset_low set_low 0 0\n"
            f"xbuf_low set_low 0 0 vdd_logic vdd_logic logic_low sky130_fd_sc_hd__buf_2\n")


def level(bit):
    return "logic_high" if bit else "logic_low"


def sampler_loads():
    return "".join(f"xload{k} phase{k} vdd_load 0 sampler_load\n" for k in range(8))


# oscillator search

def oscillator_deck(setup, band, vctrl, behavioural, model_params, record, loads=True, step=20e-12, stop=40e-9,
                    vectors=("v(phase0)",)):
    vdd = setup["vdd"]
    osc = "oscillator_behavioural " + model_params.get("oscillator", "") if "oscillator" in behavioural else "oscillator"
    bands = " ".join(level(bit) for bit in band_bits(band))
    return f"""oscillator search, band {band}
{header_lines(setup)}{level_includes(behavioural)}
vdd vdd 0 {vdd}
vdd_logic vdd_logic 0 {vdd}
vdd_load vdd_load 0 {vdd}
{logic_drivers(vdd)}
vctrl_source vctrl_drive 0 {vctrl}
rvctrl vctrl_drive vctrl 1k
xbias logic_high ibias_ring ibias_amp iref vdd 0 bias
rbias_amp ibias_amp vdd 100k
rbias_iref iref vdd 100k
vhold hold 0 pwl(0 {vdd} 2n {vdd} 2.1n 0)
xosc vctrl {bands} hold ibias_ring phase0 phase1 phase2 phase3 phase4 phase5 phase6 phase7 div_clock vdd 0 {osc}
{sampler_loads() if loads else ""}
xclock_load div_clock vdd 0 clock_dummy
.option method=trap klu
.tran {step:.3g} {stop:.3g} 0 {step:.3g}
.control
set num_threads=1
save {" ".join(vectors)}
run
set wr_singlescale
set wr_vecnames
wrdata {record} {" ".join(vectors)}
.endc
.end
"""


def oscillator_frequency(setup, band, vctrl, work, behavioural=(), model_params=None):
    name = f"oscillator_b{band}_{vctrl:.4f}" + ("_behavioural" if behavioural else "")
    record = work / f"{name}.txt"
    # the bring-up oscillator is run as in the settling run, unloaded, prescaled and with its step
    stop = 40e-9 * (SETTLING_PRESCALE if behavioural else 1)
    deck = (oscillator_deck(setup, band, vctrl, behavioural, model_params, record.name, False, SETTLING_STEP, stop)
            if behavioural else oscillator_deck(setup, band, vctrl, (), {}, record.name))
    run_ngspice(deck, name, work, 10)
    t, waves = measure.read_wrdata(record, ["v(phase0)"], t_stop=stop)
    edges = measure.crossings(t, waves["v(phase0)"], setup["vdd"] / 2)
    edges = edges[edges > 10e-9]
    if len(edges) < 10:
        raise BenchError(f"oscillator gave {len(edges)} edges after 10 ns in band {band} at vctrl {vctrl:.3f} V")
    return measure.frequency_hz(edges) * (SETTLING_PRESCALE if behavioural else 1)


def preset(setup, work):
    """Band nearest 800 MHz at mid-range by successive approximation, then vctrl by secant steps.

    Returns the band, the preset vctrl and the measured (vctrl, frequency) points of that band.
    """
    vdd = setup["vdd"]
    mid = LOCK_MID * vdd
    frequencies = {}

    def at_mid(band):
        if band not in frequencies:
            frequencies[band] = oscillator_frequency(setup, band, mid, work)
            print(f"f_b{band}_mid_mhz = {frequencies[band] / 1e6:.2f}")
        return frequencies[band]

    # larger codes add bank capacitance and run slower
    band = 0
    for bit in (4, 2, 1):
        if at_mid(band | bit) >= F_TARGET:
            band |= bit
    neighbours = [b for b in (band, band + 1) if b < 8]
    band = min(neighbours, key=lambda b: abs(np.log(at_mid(b) / F_TARGET)))

    points = [(mid, frequencies[band])]
    step = 0.05 * vdd if frequencies[band] > F_TARGET else -0.05 * vdd
    points.append((mid + step, oscillator_frequency(setup, band, mid + step, work)))
    for _ in range(3):
        (v1, f1), (v2, f2) = points[-2], points[-1]
        if abs(f2 / F_TARGET - 1) < 2e-3:
            break
        slope = (np.log(f2) - np.log(f1)) / (v2 - v1)
        v3 = float(np.clip(v2 + (np.log(F_TARGET) - np.log(f2)) / slope, 0.5 * LOCK_LOW * vdd, 1.2 * LOCK_HIGH * vdd))
        points.append((v3, oscillator_frequency(setup, band, v3, work)))
    vctrl, frequency = min(points, key=lambda p: abs(np.log(p[1] / F_TARGET)))
    print(f"preset_band = {band}")
    print(f"preset_vctrl_v = {vctrl:.4f}")
    print(f"preset_frequency_mhz = {frequency / 1e6:.3f}")
    return band, vctrl, points


def oscillator_fit(points, vctrl):
    """Exponential through the search point at the preset, with the gain of its nearest neighbour."""
    centre = [p for p in points if p[0] == vctrl][0]
    other = min((p for p in points if p[0] != vctrl), key=lambda p: abs(p[0] - vctrl))
    gain = (np.log(other[1]) - np.log(centre[1])) / (other[0] - centre[0])
    if not gain < 0:
        raise BenchError(f"oscillator gain {gain:.3f} /V about the preset is not negative")
    print(f"kvco_mhz_per_v = {gain * centre[1] / 1e6:.1f}")
    return {"fcentre": centre[1], "vcentre": centre[0], "gain": gain}


def fit_text(fit, divide=1):
    return f"fcentre={fit['fcentre']:.8g} vcentre={fit['vcentre']:.6g} gain={fit['gain']:.6g} divide={divide}"


def calibrated_fit(setup, band, fit, work):
    """Trap integration slows the bring-up oscillator a little, so its centre is rescaled from one
    run of the model at the preset with the settling run's step."""
    model_params = {"oscillator": fit_text(fit, SETTLING_PRESCALE)}
    frequency = oscillator_frequency(setup, band, fit["vcentre"], work, ("oscillator",), model_params)
    corrected = dict(fit, fcentre=fit["fcentre"] ** 2 / frequency)
    print(f"note: bring-up oscillator ran at {frequency / 1e6:.3f} MHz for {fit['fcentre'] / 1e6:.3f} MHz",
          file=sys.stderr)
    return corrected


# closed loop

def reference_source(vdd, edges, stop):
    """Reference with 100 ps edges, rising at the given times and falling half a period later."""
    half = 0.5 / F_REF
    points = [(0.0, 0.0)]
    for edge in edges:
        points += [(edge, 0.0), (edge + 100e-12, vdd), (edge + half, vdd), (edge + half + 100e-12, 0.0)]
    if points[-1][0] < stop:
        points.append((stop, 0.0))
    return "pwl(" + " ".join(f"{t:.6e} {v:g}" for t, v in points) + ")"


def plain_control(record):
    return f"""save {" ".join(RECORDED)}
run
rusage all
set wr_singlescale
set wr_vecnames
wrdata {record} {" ".join(RECORDED)}
"""


def settling_control(setup, record, reference, judged_from):
    """Pauses every SETTLE_CHECK reference edges from judged_from on, measures the phase error of
    each new cycle and resumes until the fitted slope of the last SETTLE_WINDOW cycles is under
    SETTLE_SLOPE, or the reference runs out."""
    vh = setup["vdd"] / 2
    edges = reference[judged_from:]
    lines = [f"save {' '.join(RECORDED)}", f"let edges = vector({len(edges)})"]
    lines += [f"let edges[{k}] = {edge:.9e}" for k, edge in enumerate(edges)]
    lines += [f"let errors = vector({len(edges)})",
              "let measured = 0",
              "let settled = 0",
              "let slope = 0",
              "let failed = 0",
              f"let upto = {SETTLE_CHECK}",
              f"let pause = edges[{SETTLE_CHECK - 1}] + 5e-9",
              "stop when time > $&pause",
              "run",
              "while settled eq 0 and failed eq 0",
              "  while measured lt upto",
              "    let reference_at = edges[measured] - 2e-9",
              "    let divided_from = edges[measured] - 10e-9",
              "    let reference_edge = -1",
              "    let divided_edge = -1",
              f"    meas tran reference_edge when v(ref)={vh:g} rise=1 td=$&reference_at",
              f"    meas tran divided_edge when v(xpll.div_out)={vh:g} rise=1 td=$&divided_from",
              "    if reference_edge lt 0 or divided_edge lt 0",
              "      let failed = 1",
              "    end",
              "    let errors[measured] = divided_edge - reference_edge",
              "    let measured = measured + 1",
              "  end",
              f"  if measured ge {SETTLE_WINDOW} and failed eq 0",
              f"    let low = measured - {SETTLE_WINDOW}",
              "    let high = measured - 1",
              "    let window = errors[$&low,$&high]",
              f"    let cycle = vector({SETTLE_WINDOW})",
              "    let cycle_mean = mean(cycle)",
              "    let error_mean = mean(window)",
              "    let slope = mean((cycle - cycle_mean) * (window - error_mean)) / mean((cycle - cycle_mean) * (cycle - cycle_mean))",
              f"    if abs(slope) lt {SETTLE_SLOPE:.6g}",
              "      let settled = 1",
              "    end",
              "  end",
              "  if settled eq 0 and failed eq 0",
              f"    if upto ge {len(edges)}",
              "      let failed = 2",
              "    else",
              f"      let upto = upto + {SETTLE_CHECK}",
              f"      if upto gt {len(edges)}",
              f"        let upto = {len(edges)}",
              "      end",
              "      let pause = edges[upto - 1] + 5e-9",
              "      delete all",
              "      stop when time > $&pause",
              "      resume",
              "    end",
              "  end",
              "end",
              "let slope_ps = slope * 1e12",
              'echo "settling_cycles_run = $&measured"',
              'echo "settling_state = $&failed"',
              'echo "settling_run_slope_ps = $&slope_ps"',
              "rusage all",
              "set wr_singlescale",
              "set wr_vecnames",
              f"wrdata {record} {' '.join(RECORDED)}"]
    return "\n".join(lines) + "\n"


def loop_deck(setup, band, state, reference, stop, behavioural, model_params, pump_on, record, loads=True, step=25e-12,
              release=RESET_RELEASE, control=None, tolerances=""):
    """pump_on is the time at which the pump is enabled; a time past stop leaves it off.

    state holds the initial vctrl and cap_top, reference the source's rising edge times.
    """
    vdd = setup["vdd"]
    program, swallow = PROGRAM[RATIO]
    pins = ([level(bit) for bit in band_bits(band)] + [level(CODE & 1), level(CODE >> 1)]
            + [level((program >> bit) & 1) for bit in range(3)] + [level((swallow >> bit) & 1) for bit in range(3)]
            + ["logic_low"] * 4 + ["pump_enable", "divider_reset", "ring_hold", "logic_high"])
    return f"""closed loop at {setup['name']}
{header_lines(setup)}{level_includes(behavioural)}
{pll_text(behavioural, model_params)}
vdd vdd 0 {vdd}
vdd_logic vdd_logic 0 {vdd}
vdd_load vdd_load 0 {vdd}
{logic_drivers(vdd)}
* reference with real edges through a kit buffer
vref_source ref_source 0 {reference_source(vdd, reference, stop)}
rref_source ref_source ref_pad 50
xref_buffer ref_pad 0 0 vdd_logic vdd_logic ref sky130_fd_sc_hd__buf_2
vreset_source reset_source 0 pwl(0 {vdd} {release - 100e-12} {vdd} {release} 0)
xreset_buffer reset_source 0 0 vdd_logic vdd_logic divider_reset sky130_fd_sc_hd__buf_2
* the ring sits at its operating point until hold is released, as the logic's start step does
vhold_source hold_source 0 pwl(0 {vdd} {RING_RELEASE - 100e-12} {vdd} {RING_RELEASE} 0)
xhold_buffer hold_source 0 0 vdd_logic vdd_logic ring_hold sky130_fd_sc_hd__buf_2
vpump_source pump_source 0 pwl(0 0 {pump_on - 100e-12} 0 {pump_on} {vdd})
xpump_buffer pump_source 0 0 vdd_logic vdd_logic pump_enable sky130_fd_sc_hd__buf_2
xpll ref phase0 phase1 phase2 phase3 phase4 phase5 phase6 phase7 div phase_ok
+ {" ".join(pins)} vdd 0 pll
{sampler_loads() if loads else ""}
xdiv_load div 0 0 vdd_logic vdd_logic div_logic sky130_fd_sc_hd__buf_2
.ic v(xpll.vctrl)={state['vctrl']:.6g} v(xpll.cap_top)={state['cap_top']:.6g}
.option method=trap klu{" " + tolerances if tolerances else ""}
.tran {step:.3g} {stop:.9g} 0 {step:.3g}
.control
set num_threads=1
{control or plain_control(record)}.endc
.end
"""


def measure_value(text, key):
    found = re.findall(rf"^{key} = (\S+)", text, flags=re.M)
    if len(found) != 1:
        raise BenchError(f"ngspice printed '{key}' {len(found)} times")
    try:
        return float(found[0])
    except ValueError:
        raise BenchError(f"ngspice printed '{key} = {found[0]}'")


def newton_load(text):
    """Newton iterations a time point and the share of rejected points, from rusage."""
    def value(key):
        found = re.findall(rf"^{key}\s*=\s*(\S+)", text, flags=re.M)
        if not found:
            raise BenchError(f"ngspice printed no '{key}'")
        return float(found[-1])
    points = value("Transient timepoints")
    return value("Transient iterations") / points, value("Rejected timepoints") / (points + value("Rejected timepoints"))


def edges_of(setup, record, stop):
    vdd = setup["vdd"]
    t, waves = measure.read_wrdata(record, RECORDED, t_stop=stop)
    return t, waves, {
        "reference": measure.crossings(t, waves["v(ref)"], vdd / 2),
        "divided": measure.crossings(t, waves["v(xpll.div_out)"], vdd / 2),
        "output": measure.crossings(t, waves["v(phase0)"], vdd / 2),
    }


def first_divided_edge(setup, band, state, behavioural, model_params, work, name, loads=True, stop=45e-9,
                       step=25e-12, release=RESET_RELEASE, tolerances=""):
    record = work / f"{name}.txt"
    run_ngspice(loop_deck(setup, band, state, [], stop, behavioural, model_params, 1.0, record.name, loads, step,
                          release, tolerances=tolerances), name, work, 60 if tolerances else 20)
    _, _, edges = edges_of(setup, record, stop)
    divided = edges["divided"][edges["divided"] > release]
    if len(divided) == 0:
        raise BenchError(f"{name}: the divider gave no edge in the first {stop * 1e9:.0f} ns")
    # an earlier edge would set the pfd before the first reference edge and slip the pairing
    if divided[0] < EARLY + 1e-9:
        raise BenchError(f"{name}: first divided edge at {divided[0] * 1e9:.2f} ns, too soon to place the reference before it")
    output = edges["output"][edges["output"] > 15e-9]
    return float(divided[0]), output


def reference_edges(first, count, step_edge=None):
    """Rising reference edges from first, with a priming edge one period before it.

    The divider is held in reset long enough for the priming edge to come before its first
    edge. That edge leaves the pfd with up set, or clears a down set at time zero, so the
    first divided edge is paired with the first reference edge whatever the pfd's starting
    state."""
    edges = first + np.arange(-1, count) / F_REF
    if step_edge is not None:
        edges[step_edge + 1:] += STEP
    if edges[0] < 0.5e-9:
        raise BenchError(f"priming reference edge at {edges[0] * 1e9:.2f} ns, before the run starts")
    return edges


def settled_state(setup, t, waves, reference, errors):
    """Filter voltages just before the last reference edge, and the phase error it ends with.

    The bring-up divider's edges carry up to a step of timing noise, so settling is judged on
    the drift of the ten-cycle mean and not on single cycles."""
    tail = errors[-10:]
    drift = float(np.mean(tail) - np.mean(errors[-20:-10]))
    print(f"settling_spread_ps = {(np.max(tail) - np.min(tail)) * 1e12:.2f}")
    print(f"settling_drift_ps = {drift * 1e12:.2f}")
    if abs(drift) > SETTLED_DRIFT:
        raise BenchError(f"settling run: the mean phase error still moves {drift * 1e12:.1f} ps in ten cycles")
    sample = reference[-1] - 2e-9
    return {"vctrl": float(np.interp(sample, t, waves["v(xpll.vctrl)"])),
            "cap_top": float(np.interp(sample, t, waves["v(xpll.cap_top)"])),
            "phase_error": float(np.mean(tail))}


def settling_run(setup, band, vctrl, fit, work):
    """Oscillator and divider behavioural, everything else on transistors, from the preset.

    The bring-up oscillator runs eight times slower and the bring-up divider divides by two,
    which gives the same divided phase with a tenth of the divider events and time points.
    """
    model_params = {"oscillator": fit_text(fit, SETTLING_PRESCALE),
                    "divider": f"ratio={RATIO // SETTLING_PRESCALE} vhigh={setup['vdd']}"}
    start = {"vctrl": vctrl, "cap_top": vctrl}
    first, _ = first_divided_edge(setup, band, start, SETTLING, model_params, work, "settling_first_edge", loads=False,
                               stop=70e-9, step=SETTLING_STEP, release=SETTLING_RELEASE)
    reference = reference_edges(first - SETTLING_EARLY, SETTLE_LIMIT + 2)
    stop = reference[-1] + 2e-9
    pump_on = reference[2] - PUMP_LEAD
    record = work / "settling.txt"
    # the bring-up phases are ideal sources, so the sampler loads are left off
    control = settling_control(setup, record.name, reference, 2)
    text = run_ngspice(loop_deck(setup, band, start, reference, stop, SETTLING, model_params, pump_on, record.name,
                                 False, SETTLING_STEP, SETTLING_RELEASE, control), "settling", work, 60)
    cycles = int(measure_value(text, "settling_cycles_run"))
    state = int(measure_value(text, "settling_state"))
    print(f"settling_cycles = {cycles}")
    if state == 1:
        raise BenchError("settling run: a reference or divided edge was not found")
    if state == 2:
        raise BenchError(f"settling run: the phase error still moved "
                         f"{measure_value(text, 'settling_run_slope_ps'):.3f} ps a cycle after {cycles} cycles")
    stop = reference[1 + cycles] + 4e-9

    t, waves, edges = edges_of(setup, record, stop)
    compared = edges["reference"][edges["reference"] > pump_on]
    errors = measure.phase_errors_s(compared, edges["divided"])
    np.savetxt(setup["dir"] / "settling_trace.txt",
               np.column_stack([compared, errors, np.interp(compared, t, waves["v(xpll.vctrl)"])]),
               header="t_s phase_error_s vctrl_v")
    settle = measure.settle_time_s(compared, errors, 100e-12, min_settled=10)
    print(f"settle_ns = {(settle - compared[0]) * 1e9:.1f}")
    print(f"settling_first_error_ps = {errors[0] * 1e12:.1f}")

    # buffer delay from the source edge to the reference at the pfd
    delays = edges["reference"][:len(reference)] - (reference[:len(edges["reference"])] + 50e-12)
    state = settled_state(setup, t, waves, compared, errors)
    state["buffer_delay"] = float(np.median(delays))
    print(f"settled_vctrl_v = {state['vctrl']:.4f}")
    print(f"settled_phase_error_ps = {state['phase_error'] * 1e12:.2f}")
    return state


def count_errors(reference, divided, output):
    """Cycles with other than one divided edge, and divided periods with other than RATIO output edges."""
    errors = 0
    for start, stop in zip(reference[:-1], reference[1:]):
        inside = divided[(divided >= start - 0.5 / F_REF) & (divided < stop - 0.5 / F_REF)]
        errors += len(inside) != 1
    in_range = divided[(divided >= reference[0] - 0.5 / F_REF) & (divided <= reference[-1] + 0.5 / F_REF)]
    for start, stop in zip(in_range[:-1], in_range[1:]):
        errors += np.count_nonzero((output >= start) & (output < stop)) != RATIO
    return int(errors)


def filter_charge(t, vctrl, cap_top, start, stop):
    """Charge change on the filter over [start, stop], in units of C2, each end averaged over
    one output period so that the ring's ripple on vctrl cancels."""
    def mean(node, t0):
        window = np.linspace(t0, t0 + 1 / F_TARGET, 21)
        return float(np.mean(np.interp(window, t, node)))
    period = 1 / F_TARGET
    return ((mean(vctrl, stop) - mean(vctrl, start - period))
            + C1_OVER_C2 * (mean(cap_top, stop) - mean(cap_top, start - period)))


def correction_signs(t, waves, reference, divided, errors, offset):
    """Cycles whose error from the static offset exceeds SIGN_THRESHOLD, and those among them whose
    pump charge has the wrong sign. A late divided edge must lower vctrl (negative Kvco)."""
    judged = wrong = 0
    for ref_edge, error in zip(reference, errors):
        if abs(error - offset) < SIGN_THRESHOLD:
            continue
        div_edge = ref_edge + error
        charge = filter_charge(t, waves["v(xpll.vctrl)"], waves["v(xpll.cap_top)"],
                               min(ref_edge, div_edge) - 0.2e-9, max(ref_edge, div_edge) + 1.5e-9)
        judged += 1
        wrong += np.sign(charge) != -np.sign(error - offset)
    return judged, int(wrong)


def retuned(state, first, frequency, fit):
    """Filter voltages moved through the fit to bring the ring to F_TARGET, and the first divided
    edge moved with them. The ring's phase runs from its release, so that edge time scales with
    the period."""
    shift = float(np.log(F_TARGET / frequency) / fit["gain"])
    moved = dict(state, vctrl=state["vctrl"] + shift, cap_top=state["cap_top"] + shift)
    return moved, RING_RELEASE + (first - RING_RELEASE) * frequency / F_TARGET


def transistor_run(setup, band, state, fit, work, tolerances=""):
    """Every block on transistors, from the settled filter voltages, with the first divided edge
    placed at the settled phase; settling cycles, ten locked cycles, then the phase step."""
    # the ring in the pll runs a few tenths of a percent off the oscillator bench, so the start
    # is moved through the fit from a short check at the transistor run's own tolerances, since
    # the ring's period moves with them
    first, output = first_divided_edge(setup, band, state, (), {}, work, "transistor_ring_check", tolerances=tolerances)
    frequency = measure.frequency_hz(output, min_edges=10)
    print(f"ring_offset_pct = {(frequency / F_TARGET - 1) * 100:.3f}")
    state, first = retuned(state, first, frequency, fit)
    count = STEP_EDGE + STEP_CYCLES + 1
    reference_at_pfd = reference_edges(first - state["phase_error"], count, STEP_EDGE)
    reference = reference_at_pfd - state["buffer_delay"] - 50e-12
    stop = reference_at_pfd[-1] + 2e-9
    pump_on = reference_at_pfd[2] - PUMP_LEAD
    record = work / "transistor.txt"
    text = run_ngspice(loop_deck(setup, band, state, reference, stop, (), {}, pump_on, record.name, tolerances=tolerances),
                       "transistor", work, 280 if tolerances else 60)
    iterations, _ = newton_load(text)
    print(f"transistor_iterations_per_point = {iterations:.2f}")

    t, waves, edges = edges_of(setup, record, stop)
    measured = edges["reference"]
    if len(measured) != count + 1:
        raise BenchError(f"transistor run: {len(measured)} reference edges, {count + 1} expected")
    measured = measured[1:]
    errors = measure.phase_errors_s(measured, edges["divided"])
    np.savetxt(setup["dir"] / "transistor_trace.txt",
               np.column_stack([measured, errors, np.interp(measured, t, waves["v(xpll.vctrl)"])]),
               header="t_s phase_error_s vctrl_v")
    print(f"start_error_ps = {errors[0] * 1e12:.1f}")

    # locked cycles
    locked = slice(LOCKED_START, LOCKED_START + LOCKED_EDGES)
    window = measured[locked]
    t0, t1 = float(window[0]), float(window[-1])
    lock_errors = errors[locked]
    offset = float(np.mean(lock_errors))
    slope = float(np.polyfit(np.arange(LOCKED_EDGES), lock_errors, 1)[0])
    print(f"locked_slope_ps = {abs(slope) * 1e12:.3f}")
    print(f"note: the locked cycles' fitted slope is {slope * 1e12:+.3f} ps a cycle", file=sys.stderr)
    f_reference = measure.frequency_hz(window)
    out_window = measure.edges_between(edges["output"], t0, t1)
    print(f"phase_error_ps = {np.max(np.abs(lock_errors)) * 1e12:.2f}")
    print(f"static_offset_ps = {offset * 1e12:.2f}")
    print(f"frequency_error_ppm = {abs(measure.frequency_error_ppm(out_window, RATIO * f_reference)):.3f}")
    print(f"spur_dbc = {measure.spur_dbc(out_window, RATIO * f_reference, f_reference):.1f}")
    print(f"power_mw = {measure.average_power_mw(t, -waves['i(vdd)'], setup['vdd'], t0, t1):.3f}")
    vctrl = float(np.mean(waves["v(xpll.vctrl)"][(t >= t0) & (t <= t1)]))
    print(f"locked_vctrl_v = {vctrl:.4f}")

    # count and correction over the locked and the step cycles
    compared = measured[1:]
    print(f"count_errors = {count_errors(compared, edges['divided'], edges['output'])}")
    judged, wrong = correction_signs(t, waves, compared, edges["divided"], errors[1:], offset)
    if judged == 0:
        raise BenchError("transistor run: no cycle moved far enough from lock to judge the correction sign")
    print(f"correction_cycles = {judged}")
    print(f"correction_sign_errors = {wrong}")
    # the step response is judged from the run's own settled pre-step level
    return {"vctrl": vctrl, "step": errors[STEP_EDGE:STEP_EDGE + STEP_CYCLES] - offset}


# model comparison

def read_step(text, cycles=STEP_CYCLES):
    """Phase errors in s from the model's step output; anything but exactly the expected lines fails."""
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if not lines or lines[-1] != ["end"]:
        raise BenchError("model step output does not end with 'end'")
    body = lines[:-1]
    if len(body) != cycles:
        raise BenchError(f"model step output has {len(body)} cycles, {cycles} expected")
    values = []
    for k, fields in enumerate(body):
        if len(fields) != 4 or fields[0] != "cycle" or fields[1] != str(k) or fields[2] != "phase_error_ps":
            raise BenchError(f"model step output line {k + 1} is garbled: {' '.join(fields)}")
        try:
            value = float(fields[3])
        except ValueError:
            raise BenchError(f"model step output line {k + 1} is not a number: {fields[3]}")
        if not np.isfinite(value):
            raise BenchError(f"model step output line {k + 1} is not finite")
        values.append(value * 1e-12)
    return np.array(values)


def model_step(parameters, band, code, vctrl, ring_gain_scale=1.0, model=MODEL, step=STEP):
    if not Path(model).is_file():
        raise BenchError(f"no model binary at {model} (make model)")
    command = [str(model), "step", str(parameters), "--band", str(band), "--code", str(code),
               "--ratio", str(RATIO), "--vctrl", f"{vctrl:.6g}", "--step-ps", f"{step * 1e12:g}",
               "--cycles", str(STEP_CYCLES)]
    if ring_gain_scale != 1.0:
        command += ["--ring-gain-scale", f"{ring_gain_scale:g}"]
    result = subprocess.run(command, capture_output=True, text=True, timeout=600)
    if result.returncode != 0:
        raise BenchError(f"model step failed ({result.returncode}): {result.stderr.strip()}")
    return read_step(result.stdout)


def model_step_response(parameters, band, code, vctrl, ring_gain_scale=1.0, model=MODEL):
    """The model's step response as its deviation from its own settled level, which a run with no
    step gives cycle by cycle."""
    level = model_step(parameters, band, code, vctrl, ring_gain_scale, model, step=0.0)
    return model_step(parameters, band, code, vctrl, ring_gain_scale, model) - float(np.mean(level))


def step_error_pct(model, transistor, step=STEP):
    model = np.asarray(model, dtype=float)
    transistor = np.asarray(transistor, dtype=float)
    if model.shape != transistor.shape or model.size < STEP_CYCLES:
        raise BenchError(f"step records of {model.size} and {transistor.size} cycles, {STEP_CYCLES} each expected")
    if not (np.all(np.isfinite(model)) and np.all(np.isfinite(transistor))):
        raise BenchError("step record holds NaN or infinity")
    return float(np.max(np.abs(model - transistor)) / step * 100)


def compare_with_model(setup, band, transistor, work):
    sys.path.insert(0, str(ROOT / "scripts"))
    import blocks
    start = cpu_seconds()
    try:
        # the step runs at the corner's own temperature, so the end tables are left out
        parameters = blocks.write_parameters(setup, work / "blocks", ends=False)
    except blocks.BlockError as error:
        raise BenchError(f"block benches for the model failed: {error}")
    print(f"blocks_cpu_minutes = {(cpu_seconds() - start) / 60:.2f}")
    model = model_step_response(parameters, band, CODE, transistor["vctrl"])
    np.savetxt(setup["dir"] / "step_response.txt",
               np.column_stack([np.arange(STEP_CYCLES), transistor["step"] * 1e12, model * 1e12]),
               header="cycle transistor_ps model_ps")
    print(f"step_error_pct = {step_error_pct(model, transistor['step']):.2f}")


# single whole-transistor run

def single_figures(setup, record, stop, pump_on):
    t, waves, edges = edges_of(setup, record, stop)
    reference, divided, output = edges["reference"], edges["divided"], edges["output"]
    if len(reference) < 12 or len(divided) < 12:
        raise BenchError(f"too few edges: {len(reference)} reference, {len(divided)} divided")

    window = reference[-11:]
    t0, t1 = float(window[0]), float(window[-1])
    errors = measure.phase_errors_s(window[:-1], measure.edges_between(divided, t0 - 10e-9, t1))
    f_reference = measure.frequency_hz(window)
    out_window = measure.edges_between(output, t0, t1)

    compared = reference[(reference > pump_on)][:-1]
    all_errors = measure.phase_errors_s(compared, divided)
    np.savetxt(setup["dir"] / "lock_trace.txt",
               np.column_stack([compared, all_errors, np.interp(compared, t, waves["v(xpll.vctrl)"])]),
               header="t_s phase_error_s vctrl_v")
    try:
        settle = measure.settle_time_s(compared, all_errors, 100e-12, min_settled=10)
        print(f"settle_ns = {(settle - compared[0]) * 1e9:.1f}")
    except measure.MeasureError as error:
        print(f"note: phase error never settled under 100 ps: {error}", file=sys.stderr)
    print(f"first_phase_error_ps = {all_errors[0] * 1e12:.1f}")
    print(f"phase_error_ps = {np.max(np.abs(errors)) * 1e12:.2f}")
    print(f"static_offset_ps = {np.mean(errors) * 1e12:.2f}")
    print(f"frequency_error_ppm = {abs(measure.frequency_error_ppm(out_window, RATIO * f_reference)):.3f}")
    print(f"spur_dbc = {measure.spur_dbc(out_window, RATIO * f_reference, f_reference):.1f}")
    print(f"power_mw = {measure.average_power_mw(t, -waves['i(vdd)'], setup['vdd'], t0, t1):.3f}")
    print(f"vctrl_final_v = {float(np.mean(waves['v(xpll.vctrl)'][t >= t0])):.4f}")


def single_run(setup, band, vctrl, points, behavioural, args, work):
    model_params = {"divider": f"ratio={RATIO} vhigh={setup['vdd']}"}
    if "oscillator" in behavioural:
        model_params["oscillator"] = fit_text(oscillator_fit(points, vctrl))
    start = {"vctrl": vctrl, "cap_top": vctrl}
    first, _ = first_divided_edge(setup, band, start, behavioural, model_params, work, "first_edge")
    print(f"first_divided_edge_ns = {first * 1e9:.3f}")
    length = args.probe_ns * 1e-9 if args.probe_ns else args.stop_us * 1e-6
    reference = reference_edges(first - EARLY, int(length * F_REF) + 2)
    stop = reference[1] + length
    pump_on = reference[2] - PUMP_LEAD
    record = work / "loop.txt"
    text = run_ngspice(loop_deck(setup, band, start, reference, stop, behavioural, model_params, pump_on, record.name),
                       "loop", work, 150)
    iterations, rejected = newton_load(text)
    print(f"iterations_per_point = {iterations:.2f}")
    print(f"rejected_points_pct = {rejected * 100:.1f}")
    if not args.probe_ns:
        single_figures(setup, record, stop, pump_on)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--single", action="store_true", help="one whole-transistor run from the preset instead of two runs")
    parser.add_argument("--behavioural", default="", help="with --single, blocks run as bring-up models, comma separated")
    parser.add_argument("--stop-us", type=float, default=2.6, help="with --single, closed-loop run length")
    parser.add_argument("--probe-ns", type=float, default=0, help="with --single, time a short run only")
    parser.add_argument("--tight", action="store_true", help="the transistor run at reltol 1e-4 and chgtol 1e-16")
    parser.add_argument("--mid", action="store_true", help="the transistor run at reltol 3e-4 and chgtol 3e-16")
    args = parser.parse_args()

    setup = corner()
    work = setup["dir"]
    behavioural = tuple(block for block in args.behavioural.split(",") if block)
    for block in behavioural:
        if block not in BEHAVIOURAL:
            raise BenchError(f"no bring-up model for {block}")
    if behavioural and not args.single:
        raise BenchError("--behavioural needs --single")

    band, vctrl, points = preset(setup, work)
    if args.single:
        single_run(setup, band, vctrl, points, behavioural, args, work)
    else:
        fit = calibrated_fit(setup, band, oscillator_fit(points, vctrl), work)
        state = settling_run(setup, band, vctrl, fit, work)
        print("note: settle_ns and settled_* come from the settling run (behavioural oscillator and divider); "
              "every other figure below comes from the transistor run")
        tolerances = "reltol=1e-4 chgtol=1e-16" if args.tight else "reltol=3e-4 chgtol=3e-16" if args.mid else ""
        transistor = transistor_run(setup, band, state, fit, work, tolerances)
        compare_with_model(setup, band, transistor, work)
    print(f"loop_cpu_minutes = {cpu_seconds() / 60:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasureError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
