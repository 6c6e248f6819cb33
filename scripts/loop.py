#!/usr/bin/env python3
"""Closed-loop bench of the PLL on transistors, run by signoff as the command bench `loop`.

It reads $SIGNOFF_HEADER and $SIGNOFF_NETLIST, picks the band and the preset vctrl for
800 MHz from short oscillator runs at the corner, then runs the whole pll from those
presets with the reference 2 ns early and prints the locked figures.
"""

import argparse
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
F_REF = 50e6
RATIO = 16
F_TARGET = F_REF * RATIO
PROGRAM = {16: (4, 0), 12: (3, 0)}
CODE = 2
RESET_RELEASE = 1.1e-9
LOCK_LOW, LOCK_MID, LOCK_HIGH = 0.20, 0.325, 0.45
RECORDED = ["v(ref)", "v(xpll.div_out)", "v(phase0)", "v(xpll.vctrl)", "i(vdd)", "v(phase_ok)"]
BEHAVIOURAL = ("pfd", "charge_pump", "oscillator", "divider")


class BenchError(RuntimeError):
    pass


def corner():
    keys = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER")
    missing = [key for key in keys if not os.environ.get(key)]
    if missing:
        raise BenchError("not run by signoff: " + ", ".join(missing) + " unset")
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(os.environ[key]).is_file():
            raise BenchError(f"{key} names no file: {os.environ[key]}")
    return {
        "header": Path(os.environ["SIGNOFF_HEADER"]),
        "netlist": Path(os.environ["SIGNOFF_NETLIST"]),
        "dir": Path(os.environ["SIGNOFF_DIR"]),
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "name": os.environ["SIGNOFF_CORNER"],
    }


def run_ngspice(deck_text, name, work, minutes):
    deck = work / f"{name}.sp"
    log = work / f"{name}.log"
    deck.write_text(deck_text)
    wall = time.time()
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
    print(f"note: {name} took {time.time() - wall:.0f} s", file=sys.stderr)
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


def logic_drivers(vdd, pins):
    """Pins held at logic levels, each through a kit buffer as the logic's outputs will be."""
    lines = []
    for pin, level in pins.items():
        lines.append(f"vset_{pin} set_{pin} 0 {vdd if level else 0}")
        lines.append(f"xbuf_{pin} set_{pin} 0 0 vdd_logic vdd_logic {pin} sky130_fd_sc_hd__buf_2")
    return "\n".join(lines) + "\n"


# oscillator search

def oscillator_deck(setup, band, vctrl, behavioural, model_params):
    vdd = setup["vdd"]
    osc = "oscillator_behavioural " + model_params.get("oscillator", "") if "oscillator" in behavioural else "oscillator"
    pins = {"band0": 0, "band1": 0, "band2": 0, "enable": 1}
    for bit, level in enumerate(band_bits(band)):
        pins[f"band{bit}"] = level
    return f"""oscillator search, band {band}
{header_lines(setup)}{level_includes(behavioural)}
vdd vdd 0 {vdd}
vdd_logic vdd_logic 0 {vdd}
vdd_load vdd_load 0 {vdd}
{logic_drivers(vdd, pins)}
vctrl_source vctrl_drive 0 {vctrl}
rvctrl vctrl_drive vctrl 1k
xbias enable ibias_ring ibias_amp iref vdd 0 bias
rbias_amp ibias_amp vdd 100k
rbias_iref iref vdd 100k
vhold hold 0 pwl(0 {vdd} 2n {vdd} 2.1n 0)
xosc vctrl band0 band1 band2 hold ibias_ring phase0 phase1 phase2 phase3 phase4 phase5 phase6 phase7 div_clock vdd 0 {osc}
{"".join(f"xload{k} phase{k} vdd_load 0 sampler_load" + chr(10) for k in range(8))}
xclock_load div_clock vdd 0 clock_dummy
.option method=trap
.tran 20p 70n 0 20p
.control
set num_threads=1
run
meas tran t_first when v(phase0)={vdd / 2} rise=8
meas tran t_last when v(phase0)={vdd / 2} rise=28
if t_last > t_first
  let frequency = 20 / (t_last - t_first)
  echo "frequency_hz = $&frequency"
else
  echo "frequency_hz = failed"
end
.endc
.end
"""


def oscillator_frequency(setup, band, vctrl, behavioural, model_params, work):
    text = run_ngspice(oscillator_deck(setup, band, vctrl, behavioural, model_params),
                       f"oscillator_b{band}_{vctrl:.4f}", work, 10)
    found = re.findall(r"^frequency_hz = (\S+)", text, flags=re.M)
    if not found or found[-1] == "failed":
        raise BenchError(f"oscillator did not run in band {band} at vctrl {vctrl:.3f} V")
    return float(found[-1])


def preset(setup, behavioural, model_params, work):
    """Band nearest 800 MHz at mid-range, then vctrl by secant steps inside the lock range."""
    vdd = setup["vdd"]
    mid = LOCK_MID * vdd
    frequencies = {band: oscillator_frequency(setup, band, mid, behavioural, model_params, work)
                   for band in range(8)}
    for band, frequency in frequencies.items():
        print(f"f_b{band}_mid_mhz = {frequency / 1e6:.2f}")
    band = min(frequencies, key=lambda b: abs(np.log(frequencies[b] / F_TARGET)))

    points = [(mid, frequencies[band])]
    step = 0.05 * vdd if frequencies[band] > F_TARGET else -0.05 * vdd
    points.append((mid + step, oscillator_frequency(setup, band, mid + step, behavioural, model_params, work)))
    for _ in range(3):
        (v1, f1), (v2, f2) = points[-2], points[-1]
        if abs(f2 / F_TARGET - 1) < 2e-3:
            break
        slope = (np.log(f2) - np.log(f1)) / (v2 - v1)
        v3 = float(np.clip(v2 + (np.log(F_TARGET) - np.log(f2)) / slope, 0.5 * LOCK_LOW * vdd, 1.2 * LOCK_HIGH * vdd))
        points.append((v3, oscillator_frequency(setup, band, v3, behavioural, model_params, work)))
    vctrl, frequency = min(points, key=lambda p: abs(p[1] - F_TARGET))
    (v1, f1), (v2, f2) = sorted(points[-2:])
    gain = (f2 - f1) / (v2 - v1)
    print(f"preset_band = {band}")
    print(f"preset_vctrl_v = {vctrl:.4f}")
    print(f"preset_frequency_mhz = {frequency / 1e6:.3f}")
    print(f"kvco_mhz_per_v = {gain / 1e6:.1f}")
    return band, vctrl


# closed loop

def loop_deck(setup, band, vctrl, reference_delay, stop, behavioural, model_params, pump_on, record):
    """pump_on is the time at which the pump is enabled; a time past stop leaves it off."""
    vdd = setup["vdd"]
    program, swallow = PROGRAM[RATIO]
    pins = {"code0": CODE & 1, "code1": CODE >> 1, "enable": 1, "ladder_enable": 0,
            "force_low": 0, "force_mid": 0, "force_high": 0, "ring_hold": 0}
    for bit, level in enumerate(band_bits(band)):
        pins[f"band{bit}"] = level
    for bit in range(3):
        pins[f"p{bit}"] = (program >> bit) & 1
        pins[f"s{bit}"] = (swallow >> bit) & 1
    period = 1 / F_REF
    half = period / 2
    return f"""closed loop at {setup['name']}
{header_lines(setup)}{level_includes(behavioural)}
{pll_text(behavioural, model_params)}
vdd vdd 0 {vdd}
vdd_logic vdd_logic 0 {vdd}
vdd_load vdd_load 0 {vdd}
{logic_drivers(vdd, pins)}
* reference with real edges through a kit buffer
vref_source ref_source 0 pulse(0 {vdd} {reference_delay} 100p 100p {half - 100e-12} {period})
rref_source ref_source ref_pad 50
xref_buffer ref_pad 0 0 vdd_logic vdd_logic ref sky130_fd_sc_hd__buf_2
vreset_source reset_source 0 pwl(0 {vdd} {RESET_RELEASE - 100e-12} {vdd} {RESET_RELEASE} 0)
xreset_buffer reset_source 0 0 vdd_logic vdd_logic divider_reset sky130_fd_sc_hd__buf_2
vpump_source pump_source 0 pwl(0 0 {pump_on - 100e-12} 0 {pump_on} {vdd})
xpump_buffer pump_source 0 0 vdd_logic vdd_logic pump_enable sky130_fd_sc_hd__buf_2
xpll ref phase0 phase1 phase2 phase3 phase4 phase5 phase6 phase7 div phase_ok band0 band1 band2 code0 code1 p0 p1 p2 s0 s1 s2
+ force_low force_mid force_high ladder_enable pump_enable divider_reset ring_hold enable vdd 0 pll
{"".join(f"xload{k} phase{k} vdd_load 0 sampler_load" + chr(10) for k in range(8))}
xdiv_load div 0 0 vdd_logic vdd_logic div_logic sky130_fd_sc_hd__buf_2
.ic v(xpll.vctrl)={vctrl} v(xpll.cap_top)={vctrl}
.option method=trap
.tran 25p {stop} 0 25p
.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata {record} {" ".join(RECORDED)}
.endc
.end
"""


def first_divided_edge(setup, band, vctrl, behavioural, model_params, work):
    record = work / "first_edge.txt"
    run_ngspice(loop_deck(setup, band, vctrl, 30e-9, 45e-9, behavioural, model_params, 1.0, record.name),
                "first_edge", work, 20)
    t, waves = measure.read_wrdata(record, RECORDED, t_stop=45e-9)
    edges = measure.crossings(t, waves["v(xpll.div_out)"], setup["vdd"] / 2)
    edges = edges[edges > RESET_RELEASE + 2e-9]
    if len(edges) == 0:
        raise BenchError("the divider gave no edge in the first 45 ns")
    return float(edges[0])


def figures(setup, record, stop, pump_on):
    vdd = setup["vdd"]
    t, waves = measure.read_wrdata(record, RECORDED, t_stop=stop)
    reference = measure.crossings(t, waves["v(ref)"], vdd / 2)
    divided = measure.crossings(t, waves["v(xpll.div_out)"], vdd / 2)
    output = measure.crossings(t, waves["v(phase0)"], vdd / 2)
    if len(reference) < 12 or len(divided) < 12:
        raise BenchError(f"too few edges: {len(reference)} reference, {len(divided)} divided")

    # last ten reference cycles
    window = reference[-11:]
    t0, t1 = float(window[0]), float(window[-1])
    errors = measure.phase_errors_s(window[:-1], measure.edges_between(divided, t0 - 10e-9, t1))
    phase_error = float(np.max(np.abs(errors)))
    f_reference = measure.frequency_hz(window)
    out_window = measure.edges_between(output, t0, t1)
    ppm = measure.frequency_error_ppm(out_window, RATIO * f_reference)
    spur = measure.spur_dbc(out_window, RATIO * f_reference, f_reference)
    supply = -waves["i(vdd)"]
    power = measure.average_power_mw(t, supply, vdd, t0, t1)

    # settling trace for the plot and the notes
    compared = reference[(reference > pump_on)][:-1]
    all_errors = measure.phase_errors_s(compared, divided)
    trace = np.column_stack([compared, all_errors, np.interp(compared, t, waves["v(xpll.vctrl)"])])
    np.savetxt(setup["dir"] / "lock_trace.txt", trace, header="t_s phase_error_s vctrl_v")
    try:
        settle = measure.settle_time_s(compared, all_errors, 100e-12, min_settled=10)
        print(f"settle_ns = {(settle - compared[0]) * 1e9:.1f}")
    except measure.MeasureError as error:
        print(f"note: phase error never settled under 100 ps: {error}", file=sys.stderr)
    print(f"first_phase_error_ps = {all_errors[0] * 1e12:.1f}")
    print(f"phase_error_ps = {phase_error * 1e12:.2f}")
    print(f"frequency_error_ppm = {abs(ppm):.3f}")
    print(f"spur_dbc = {spur:.1f}")
    print(f"power_mw = {power:.3f}")
    print(f"vctrl_final_v = {float(np.mean(waves['v(xpll.vctrl)'][t >= t0])):.4f}")


def fitted_oscillator(setup, band, vctrl, work):
    """Exponential fit of the transistor oscillator about the preset, for the bring-up model."""
    vdd = setup["vdd"]
    low, high = vctrl - 0.03 * vdd, vctrl + 0.03 * vdd
    f_low = oscillator_frequency(setup, band, low, (), {}, work)
    f_high = oscillator_frequency(setup, band, high, (), {}, work)
    gain = (np.log(f_high) - np.log(f_low)) / (high - low)
    centre = np.exp(0.5 * (np.log(f_low) + np.log(f_high)))
    return f"fcentre={centre:.6g} vcentre={0.5 * (low + high):.6g} gain={gain:.6g}"


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--behavioural", default="", help="blocks run as bring-up models, comma separated")
    parser.add_argument("--stop-us", type=float, default=2.6, help="closed-loop run length")
    parser.add_argument("--probe-ns", type=float, default=0, help="time a short closed-loop run only")
    parser.add_argument("--preset", default="", help="band,vctrl to skip the oscillator search")
    args = parser.parse_args()

    setup = corner()
    work = setup["dir"]
    behavioural = tuple(block for block in args.behavioural.split(",") if block)
    for block in behavioural:
        if block not in BEHAVIOURAL:
            raise BenchError(f"no bring-up model for {block}")
    model_params = {"divider": f"ratio={RATIO} vhigh={setup['vdd']}"}

    if args.preset:
        band_text, vctrl_text = args.preset.split(",")
        band, vctrl = int(band_text), float(vctrl_text)
    else:
        band, vctrl = preset(setup, (), {}, work)
    if "oscillator" in behavioural:
        model_params["oscillator"] = fitted_oscillator(setup, band, vctrl, work)

    first = first_divided_edge(setup, band, vctrl, behavioural, model_params, work)
    reference_delay = first - 2e-9
    print(f"first_divided_edge_ns = {first * 1e9:.3f}")

    stop = reference_delay + (args.probe_ns * 1e-9 if args.probe_ns else args.stop_us * 1e-6)
    record = work / "loop.txt"
    wall = time.time()
    # the pfd starts in an unknown state, so the pump is enabled just before the second
    # reference edge, after one edge pair has cleared it
    pump_on = reference_delay + 1 / F_REF - 1e-9
    run_ngspice(loop_deck(setup, band, vctrl, reference_delay, stop, behavioural, model_params, pump_on, record.name),
                "loop", work, 100)
    minutes = (time.time() - wall) / 60
    print(f"loop_cpu_minutes = {minutes:.2f}")
    if args.probe_ns:
        print(f"probe_ns = {args.probe_ns:.0f}")
        return
    figures(setup, record, stop, pump_on)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasureError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
