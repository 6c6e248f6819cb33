#!/usr/bin/env python3
"""Block benches at one corner, written into a parameters file for the loop model."""

import argparse
import os
import re
import subprocess
import sys
import threading
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
LOCK_LOW, LOCK_MID, LOCK_HIGH = 0.20, 0.325, 0.45
GRID = [0.15, 0.20, 0.25, 0.30, 0.35, 0.40, 0.45, 0.50]
END_GRID = [0.15, 0.2667, 0.3833, 0.50]
RUNAWAY_GRID = [0.0]
PUMP_POINTS = [LOCK_LOW, LOCK_MID, LOCK_HIGH]
TEMPERATURE_ENDS = (-40.0, 125.0)
NOMINAL_CODE = 2
HOLD_RELEASE = 0.5e-9
# The window opens this long after the release of hold, as in the vco bench. vring has settled
# by then and the ring runs within 0.1% of its frequency 20 ns after the release (direct runs at
# slow, bands 0 and 7, at -40 and 125 C).
SETTLED_AFTER_RELEASE = 4e-9
STEPS_PER_CYCLE = (50, 54)
# The delay is taken to the last div_clock edge before each divided edge, so the input period
# must exceed the delay. At 800 MHz the slow corner's 1.34 ns read as 91 ps.
DIVIDER_INPUT_HZ = 400e6
ADMITTANCE_RUNS = """.control
set num_threads=1
ac lin 1 1k 1k
let y_low = -i(vtest)
let real_low = real(y_low)
let imag_low = imag(y_low)
echo "y_low = $&real_low $&imag_low"
destroy all
ac lin 1 50meg 50meg
let y_high = -i(vtest)
let real_high = real(y_high)
let imag_high = imag(y_high)
echo "y_high = $&real_high $&imag_high"
.endc
.end
"""
# signoff counts a command bench as one job of its -j, so the decks run one at a time by default
PARALLEL = int(os.environ.get("BLOCKS_PARALLEL", "1"))
ERROR_PATTERNS = ("timestep too small", "simulation aborted", "error:", "singular matrix",
                  "could not find a valid modelname", "unknown subckt", "no such vector",
                  "unable to find definition")


class BlockError(RuntimeError):
    pass


corner = measure.corner


# ngspice

class Runner:
    def __init__(self, work):
        self.work = Path(work)
        self.started = os.times()

    def cpu(self):
        now = os.times()
        return (now.children_user - self.started.children_user) + (now.children_system - self.started.children_system)

    def run(self, name, text, minutes=10):
        deck = self.work / f"{name}.sp"
        log = self.work / f"{name}.log"
        deck.write_text(text)
        with open(log, "w") as handle:
            try:
                result = subprocess.run(["ngspice", "-b", deck.name], cwd=self.work, stdout=handle,
                                        stderr=subprocess.STDOUT, timeout=minutes * 60)
            except subprocess.TimeoutExpired:
                raise BlockError(f"{name}: ngspice passed {minutes} minutes, see {log}")
        output = log.read_text(errors="replace")
        if result.returncode != 0:
            raise BlockError(f"{name}: ngspice exit {result.returncode}, see {log}")
        check_output(name, output, log)
        return output

    def session(self, name, text, minutes=10):
        return Session(self.work, name, text, minutes)


def check_output(name, output, log):
    lowered = output.lower()
    for pattern in ERROR_PATTERNS:
        if pattern in lowered:
            raise BlockError(f"{name}: ngspice reported '{pattern}', see {log}")


class Session:
    """One ngspice on one netlist, fed its analyses through a pipe, so that the kit's models and
    the netlist are read once and not once a run."""

    def __init__(self, work, name, text, minutes):
        self.name = name
        deck = Path(work) / f"{name}.sp"
        deck.write_text(text)
        self.log_path = deck.with_suffix(".log")
        self.log = open(self.log_path, "w")
        self.process = subprocess.Popen(["ngspice", "-p", deck.name], cwd=work, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        # the same limit as a batch run, on the whole session
        self.timer = threading.Timer(minutes * 60, self.process.kill)
        self.timer.start()
        self.minutes = minutes
        self.count = 0
        self.run("")

    def run(self, commands):
        self.count += 1
        marker = f"session step {self.count} done"
        try:
            self.process.stdin.write(f"{commands}\necho {marker}\n")
            self.process.stdin.flush()
        except (BrokenPipeError, OSError):
            self.close(failed=True)
            raise BlockError(f"{self.name}: ngspice ended early, see {self.log_path}")
        lines = []
        for line in self.process.stdout:
            self.log.write(line)
            if line.strip() == marker:
                break
            lines.append(line)
        else:
            self.close(failed=True)
            raise BlockError(f"{self.name}: ngspice ended or passed {self.minutes} minutes, see {self.log_path}")
        output = "".join(lines)
        try:
            check_output(self.name, output, self.log_path)
        except BlockError:
            self.close(failed=True)
            raise
        return output

    def close(self, failed=False):
        if self.log.closed:
            return
        if self.process.poll() is None and not failed:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.close()
            except (BrokenPipeError, OSError):
                pass
            self.log.write(self.process.stdout.read())
            self.process.wait()
        else:
            self.process.kill()
            self.process.wait()
        self.timer.cancel()
        self.log.close()
        if not failed and self.process.returncode != 0:
            raise BlockError(f"{self.name}: ngspice exit {self.process.returncode}, see {self.log_path}")


def parallel(jobs):
    """Run callables on up to PARALLEL threads; the first failure is raised."""
    results, failures = {}, []
    pending = list(jobs.items())
    lock = threading.Lock()

    def worker():
        while True:
            with lock:
                if not pending or failures:
                    return
                key, job = pending.pop(0)
            try:
                value = job()
            except Exception as error:  # handed back to the caller below
                with lock:
                    failures.append(error)
                return
            with lock:
                results[key] = value

    threads = [threading.Thread(target=worker) for _ in range(min(PARALLEL, len(jobs)))]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    if failures:
        raise failures[0]
    return results


def head(setup, title, temperature=None, levels=("ring", "oscillator")):
    lines = [title, f".include {setup['header']}", f".include {setup['netlist']}"]
    lines += [f".include {ROOT / 'circuits' / (level + '.spice')}" for level in levels]
    lines.append(f".include {ROOT / 'benches' / 'sampler_load.spice'}")
    if temperature is not None:
        # the header sets the corner's .temp and a later card overrides it
        lines.append(f".temp {temperature:g}")
    lines.append(".option method=trap")
    return "\n".join(lines) + "\n"


def driven(vdd, pins):
    """Logic levels through kit buffers, as the control logic drives them."""
    lines = []
    for pin, level in pins.items():
        lines.append(f"v{pin}_source {pin}_source 0 {vdd if level else 0}")
        lines.append(f"x{pin}_drive {pin}_source 0 0 vdd vdd {pin} sky130_fd_sc_hd__buf_2")
    return "\n".join(lines) + "\n"


def measured(text, name):
    found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)", text, flags=re.M)
    if not found:
        raise BlockError(f"no value printed for {name}")
    try:
        value = float(found[-1])
    except ValueError:
        raise BlockError(f"{name} printed as {found[-1]}")
    if not np.isfinite(value):
        raise BlockError(f"{name} is not finite")
    return value


# oscillator

def band_pins(band, enable=True):
    pins = {f"band{bit}": (band >> bit) & 1 for bit in range(3)}
    pins["enable"] = int(enable)
    return pins


def oscillator_deck(setup, temperature):
    """The oscillator on its bias, loads and held start; each run sets its band and vctrl."""
    vdd = setup["vdd"]
    loads = "".join(f"xload{k} phase{k} vdd 0 sampler_load\n" for k in range(8))
    phases = " ".join(f"v(phase{k})" for k in range(8))
    nodes = " ".join(f"v(xosc.node{k})=0" for k in range(8))
    return f"""{head(setup, f"oscillator table, {temperature:g} C", temperature)}.option klu
vdd vdd 0 {vdd}
{driven(vdd, band_pins(0))}
vhold_source hold_source 0 pwl(0 {vdd} {HOLD_RELEASE:.3g} {vdd} {HOLD_RELEASE + 50e-12:.3g} 0)
xhold_drive hold_source 0 0 vdd vdd hold sky130_fd_sc_hd__buf_2
xbias enable ibias_ring ibias_amp iref vdd 0 bias
xpump_diode iref iref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xamp_diode ibias_amp ibias_amp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
vctrl_source vctrl_drive 0 dc 0
rvctrl vctrl_drive vctrl 1k
cvctrl vctrl 0 1p
xosc vctrl band0 band1 band2 hold ibias_ring phase0 phase1 phase2 phase3 phase4 phase5 phase6 phase7 div_clock vdd 0 oscillator
{loads}xdivider_load div_clock vdd 0 clock_dummy
cw_div_clock div_clock 0 10f
* With every ring node at 0 V in the operating point, the bank plates rise with their nodes under
* hold and start at their running level. Without it the plates under the held-high nodes start
* at 0 V and the ring creeps for microseconds after the release.
.ic {nodes}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save {phases} v(vctrl) v(xosc.xring.vring)
.endc
.end
"""


def oscillator_runs(setup, band, levels, stops, steps, stem):
    """One transient a vctrl level, each from its own operating point with the ring held."""
    vdd = setup["vdd"]
    phases = " ".join(f"v(phase{k})" for k in range(8))
    lines = [f"alter vband{bit}_source dc = {vdd if (band >> bit) & 1 else 0}" for bit in range(3)]
    for k, (level, stop, step) in enumerate(zip(levels, stops, steps)):
        lines += [f"alter vctrl_source dc = {level:.6g}",
                  f"tran {step:.4g} {stop:.6g} 0 {step:.4g}",
                  f"wrdata {stem}_{k}.txt {phases} v(vctrl) v(xosc.xring.vring)",
                  "destroy all"]
    return "\n".join(lines)


def read_oscillator(setup, paths, stops, settles):
    names = [f"v(phase{k})" for k in range(8)] + ["v(vctrl)", "v(xosc.xring.vring)"]
    half = setup["vdd"] / 2
    results = []
    for path, t0, t1 in zip(paths, settles, stops):
        t, waves = measure.read_wrdata(path, names, t_stop=t1)
        # every phase runs at the same period, so any phase with a whole period in the window serves
        spans, count = 0.0, 0
        for k in range(8):
            edges = measure.crossings(t, waves[f"v(phase{k})"], half)
            inside = edges[(edges >= t0) & (edges <= t1)]
            if len(inside) >= 2:
                spans += inside[-1] - inside[0]
                count += len(inside) - 1
        if count == 0:
            results.append(None)
            continue
        window = (t >= t0) & (t <= t1)
        results.append({"vctrl": float(np.mean(waves["v(vctrl)"][window])), "frequency": count / spans,
                        "vring": float(np.mean(waves["v(xosc.xring.vring)"][window]))})
    return results


def oscillator_band(setup, session, work, temperature, band, fractions, period_guess):
    """One band at one temperature; a level is run again until its window holds a whole period
    of a phase at 50 to 54 steps of its own cycle."""
    vdd = setup["vdd"]
    levels = [fraction * vdd for fraction in fractions]
    guesses = list(period_guess)
    results = [None] * len(levels)
    pending = list(range(len(levels)))
    for attempt in range(3):
        # Every level starts from its own operating point, because vring settles over tens of ns
        # after a vctrl step. The window opens when the ring has settled after the release, and
        # with eight phases an eighth of a period apart a window of 1.15 periods holds a whole
        # period of at least one phase.
        steps = [guesses[k] / 52 for k in pending]
        settles = [HOLD_RELEASE + SETTLED_AFTER_RELEASE] * len(pending)
        stops = [settle + 1.15 * guesses[k] for settle, k in zip(settles, pending)]
        name = f"oscillator_{temperature:g}c_band{band}" + (f"_again{attempt}" if attempt else "")
        session.run(oscillator_runs(setup, band, [levels[k] for k in pending], stops, steps, name))
        paths = [work / f"{name}_{k}.txt" for k in range(len(pending))]
        again = []
        for k, step, point in zip(pending, steps, read_oscillator(setup, paths, stops, settles)):
            if point is None:
                guesses[k] *= 1.5
                again.append(k)
                continue
            results[k] = point
            low, high = STEPS_PER_CYCLE
            if not low <= 1 / point["frequency"] / step <= high:
                guesses[k] = 1 / point["frequency"]
                again.append(k)
        if not again:
            return results
        pending = again
    raise BlockError(f"band {band} at {temperature:g} C shows no whole period at 50 to 54 steps a cycle at some vctrl")


def oscillator_table(setup, runner, temperature, corner_temperature):
    """All bands at one temperature, fastest first, each band's period guess from the last two."""
    grid = GRID if corner_temperature else END_GRID
    session = runner.session(f"oscillator_{temperature:g}c", oscillator_deck(setup, temperature))
    try:
        table = oscillator_bands(setup, session, runner.work, temperature, corner_temperature, grid)
    except BaseException:
        session.close(failed=True)
        raise
    session.close()
    return table


def oscillator_bands(setup, session, work, temperature, corner_temperature, grid):
    table = {}
    guess = [2e-9] * len(grid)
    previous = None
    for band in range(8):
        fractions, band_guess = grid, guess
        if band == 0 and corner_temperature:
            fractions = RUNAWAY_GRID + grid
            band_guess = [1.1e-9] * len(RUNAWAY_GRID) + guess
        results = oscillator_band(setup, session, work, temperature, band, fractions, band_guess)
        table[band] = results
        # the next band is slower by the bank step, which shrinks from band to band
        periods = [1 / point["frequency"] for point in results[-len(grid):]]
        if previous is None:
            guess = [1.15 * period for period in periods]
        else:
            guess = [period * period / before for period, before in zip(periods, previous)]
        previous = periods
    return table


# pump

def pump_deck(setup):
    vdd = setup["vdd"]
    shares = " ".join(f"{share:g}" for share in PUMP_POINTS)
    return f"""{head(setup, "charge pump currents by code", levels=())}
.param share={LOCK_MID} bit0=0 bit1=1
vdd vdd 0 {vdd}
vvctrl vctrl_source 0 {{share*vdd}}
rvctrl vctrl_source vctrl 100
cvctrl vctrl 0 10p
vcode0 code0_source 0 {{bit0*vdd}}
vcode1 code1_source 0 {{bit1*vdd}}
xcode0_drive code0_source 0 0 vdd vdd code0 sky130_fd_sc_hd__buf_2
xcode1_drive code1_source 0 0 vdd vdd code1 sky130_fd_sc_hd__buf_2
{driven(vdd, {"enable": 1})}
* down alone for 2 and 6 ns at 10 and 40 ns, up alone at 70 and 100 ns
vup up_source 0 pwl(0 0 70n 0 70.05n {vdd} 72n {vdd} 72.05n 0 100n 0 100.05n {vdd} 106n {vdd} 106.05n 0)
vdown down_source 0 pwl(0 0 10n 0 10.05n {vdd} 12n {vdd} 12.05n 0 40n 0 40.05n {vdd} 46n {vdd} 46.05n 0)
xup_drive up_source 0 0 vdd vdd up sky130_fd_sc_hd__buf_2
xup_b_drive up_source 0 0 vdd vdd up_b sky130_fd_sc_hd__inv_2
xdown_drive down_source 0 0 vdd vdd down sky130_fd_sc_hd__buf_2
xdown_b_drive down_source 0 0 vdd vdd down_b sky130_fd_sc_hd__inv_2
xpump up up_b down down_b enable code0 code1 iref vctrl replica ngate vdd 0 charge_pump
xamp replica vctrl ngate ibias_amp vdd 0 replica_amp
xbias enable ibias_ring ibias_amp iref vdd 0 bias
xring_diode ibias_ring ibias_ring vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
.control
set num_threads=1
compose shares values {shares}
let code = 0
while code lt 4
  let share_index = 0
  while share_index lt {len(PUMP_POINTS)}
    let bit0 = code % 2
    let bit1 = floor(code / 2)
    let now = shares[share_index]
    alterparam bit0 = $&bit0
    alterparam bit1 = $&bit1
    alterparam share = $&now
    reset
    tran 0.2n 130n
    meas tran q_down1 integ i(vvctrl) from=9n to=39n
    meas tran q_down2 integ i(vvctrl) from=39n to=69n
    meas tran q_up1 integ i(vvctrl) from=69n to=99n
    meas tran q_up2 integ i(vvctrl) from=99n to=129n
    let down_a = (q_down2 - q_down1) / 4e-9
    let up_a = (q_up1 - q_up2) / 4e-9
    let vctrl_v = now * {vdd}
    echo "pump code $&code vctrl $&vctrl_v down $&down_a up $&up_a"
    destroy all
    let share_index = share_index + 1
  end
  let code = code + 1
end
.endc
.end
"""


def pump_currents(setup, runner):
    text = runner.run("pump", pump_deck(setup))
    found = re.findall(r"^pump code (\S+) vctrl (\S+) down (\S+) up (\S+)", text, flags=re.M)
    if len(found) != 4 * len(PUMP_POINTS):
        raise BlockError(f"pump bench printed {len(found)} of {4 * len(PUMP_POINTS)} points")
    currents = []
    for code, vctrl, down, up in found:
        values = [float(x) for x in (code, vctrl, down, up)]
        if not all(np.isfinite(values)) or values[2] <= 0 or values[3] <= 0:
            raise BlockError(f"pump current not positive at code {code}, vctrl {vctrl}")
        currents.append(values)
    return currents


# pfd and divider

def pfd_deck(setup):
    vdd = setup["vdd"]
    return f"""{head(setup, "pfd reset width and phase_ok sample delay", levels=())}
vdd vdd 0 {vdd}
vref ref_source 0 pulse(0 {vdd} 3n 50p 50p 6n 12n)
vdiv div_source 0 pulse(0 {vdd} 3n 50p 50p 6n 12n)
xref_drive ref_source 0 0 vdd vdd ref sky130_fd_sc_hd__buf_2
xdiv_drive div_source 0 0 vdd vdd div sky130_fd_sc_hd__buf_2
xdut ref div up up_b down down_b phase_ok vdd 0 pfd
{driven(vdd, {"enable": 1, "code0": 0, "code1": 1, "pump_enable": 1})}
xpump up up_b down down_b pump_enable code0 code1 iref vctrl replica ngate vdd 0 charge_pump
xamp replica cap_top ngate ibias_amp vdd 0 replica_amp
xbias enable ibias_ring ibias_amp iref vdd 0 bias
xfilter vctrl cap_top vdd 0 loop_filter
xring_diode ibias_ring ibias_ring vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ic v(vctrl)={LOCK_MID * vdd} v(cap_top)={LOCK_MID * vdd}
.tran 10p 19n
.control
set num_threads=1
run
* second cycle, after the first has cleared the flops
meas tran reset_s trig v(up) val={vdd / 2} td=14n rise=1 targ v(up) val={vdd / 2} td=14n fall=1
meas tran sample_delay_s trig v(ref) val={vdd / 2} td=14n rise=1 targ v(xdut.ref_late) val={vdd / 2} td=14n rise=1

* dead time, from the later flop setting to the release of reset_b
meas tran up_set when v(xdut.q_up)={vdd / 2} rise=1 td=14n
meas tran down_set when v(xdut.q_down)={vdd / 2} rise=1 td=14n
meas tran release when v(xdut.reset_b)={vdd / 2} rise=1 td=14n
let later = up_set
if down_set gt up_set
  let later = down_set
end
let dead_s = release - later
print dead_s
.endc
.end
"""


def divider_deck(setup, ring_swing):
    vdd = setup["vdd"]
    period = 1 / DIVIDER_INPUT_HZ
    high = period / 2 - 150e-12
    return f"""{head(setup, "divider delay at 400 MHz, N = 12", levels=("divider",))}
vdd vdd 0 {vdd}
* ring nodes with the ring's swing and edges
vnode0 node0 0 pulse(0 {ring_swing} 0.2n 150p 150p {high} {period})
vnode4 node4 0 pulse({ring_swing} 0 0.2n 150p 150p {high} {period})
xbuffer node0 node4 div_clock vdd 0 phase_buffer
cw_div_clock div_clock 0 15f
{driven(vdd, {"p0": 1, "p1": 1, "p2": 0, "s0": 0, "s1": 0, "s2": 0})}
vreset_source reset_source 0 pwl(0 {vdd} 1.9n {vdd} 2n 0)
xreset_drive reset_source 0 0 vdd vdd divider_reset sky130_fd_sc_hd__buf_2
xdivider div_clock p0 p1 p2 s0 s1 s2 divider_reset div_out vdd 0 divider
cw_div_out div_out 0 5f
xdiv_buffer div_out 0 0 vdd vdd div sky130_fd_sc_hd__buf_2
xpfd ref_low div_out up up_b down down_b phase_ok vdd 0 pfd
vref_low ref_low 0 0
.tran 20p 68n 0 20p
.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata divider.txt v(div_clock) v(div_out)
.endc
.end
"""


def divider_delay(setup, runner, ring_swing):
    runner.run("divider", divider_deck(setup, ring_swing))
    t, waves = measure.read_wrdata(runner.work / "divider.txt", ["v(div_clock)", "v(div_out)"], t_stop=68e-9)
    half = setup["vdd"] / 2
    clock = measure.crossings(t, waves["v(div_clock)"], half)
    out = measure.crossings(t, waves["v(div_out)"], half)
    out = out[out > 3e-9]
    if len(out) < 2:
        raise BlockError("divider gave fewer than two output edges")
    periods = np.diff(out)
    if np.any(np.abs(periods * DIVIDER_INPUT_HZ - 12) > 0.05):
        raise BlockError(f"divider periods {periods * 1e9} ns are not 12 input periods")
    delays = []
    for edge in out:
        before = clock[clock < edge]
        if len(before) == 0:
            raise BlockError("no div_clock edge before a divided edge")
        delays.append(edge - before[-1])
    return float(np.mean(delays))


# filter, C2 with the ring attached, and ladder

def filter_deck(setup, band, vctrl, vring, attached=True):
    vdd = setup["vdd"]
    if not attached:
        return f"""{head(setup, "filter alone", levels=())}
vdd vdd 0 {vdd}
xfilter vctrl cap_top vdd 0 loop_filter
cw_vctrl vctrl 0 20f
cw_cap_top cap_top 0 10f
vtest vctrl 0 dc {vctrl} ac 1
{ADMITTANCE_RUNS}"""
    return f"""{head(setup, "filter values and C2 with the ring source at the operating point", levels=("ring",))}
vdd vdd 0 {vdd}
{driven(vdd, dict(band_pins(band), hold=0, code0=0, code1=1, up=0, up_b=1, down=0, down_b=1))}
xbias enable ibias_ring ibias_amp iref vdd 0 bias
xring vctrl band0 band1 band2 hold ibias_ring node0 node1 node2 node3 node4 node5 node6 node7 vdd 0 ring
* The ring has no DC state that matches its oscillation, so its supply is held at
* the mean measured in the oscillator table to set the source's gate capacitance.
vring_hold xring.vring 0 {vring}
xpump up up_b down down_b enable code0 code1 iref vctrl replica ngate vdd 0 charge_pump
xamp replica cap_top ngate ibias_amp vdd 0 replica_amp
xfilter vctrl cap_top vdd 0 loop_filter
{driven(vdd, dict(ladder_enable=0, force_low=0, force_mid=0, force_high=0))}
xladder ladder_enable force_low force_mid force_high cap_top vdd 0 trim_ladder
cw_vctrl vctrl 0 20f
cw_cap_top cap_top 0 10f
vtest vctrl 0 dc {vctrl} ac 1
{ADMITTANCE_RUNS}"""


def admittances(text):
    values = {}
    for name in ("y_low", "y_high"):
        found = re.findall(rf"^{name} = (\S+) (\S+)", text, flags=re.M)
        if not found:
            raise BlockError(f"filter bench printed no {name}")
        values[name] = complex(float(found[-1][0]), float(found[-1][1]))
    return values


def filter_values(setup, runner, band, vctrl, vring):
    """R and C1 of the filter alone, then C2 at vctrl with the pump, amplifier and ring attached.
    R is not read from the attached run, because the ring's tuning device adds a real part at
    50 MHz (its gate capacitance into the degeneration) that would read as a lower R."""
    w_low, w_high = 2 * np.pi * 1e3, 2 * np.pi * 50e6
    alone = admittances(runner.run("filter_alone", filter_deck(setup, band, vctrl, vring, attached=False)))
    r, c1, _ = filter_branches(alone, w_low, w_high)
    attached = admittances(runner.run("filter", filter_deck(setup, band, vctrl, vring)))
    c2 = (attached["y_high"].imag - (1j * w_high * c1 / (1 + 1j * w_high * r * c1)).imag) / w_high
    if not c2 > 0:
        raise BlockError(f"C2 with the ring attached is not positive: {c2}")
    return r, c1, c2


def filter_branches(values, w_low, w_high):
    c2 = values["y_high"].imag / w_high
    c1 = values["y_low"].imag / w_low - c2
    r = 0.0
    # refine, since each branch leaks a little into the other's reading
    for _ in range(8):
        branch = values["y_high"] - 1j * w_high * c2
        r = (1 / branch).real
        c2 = (values["y_high"].imag - (1j * w_high * c1 / (1 + 1j * w_high * r * c1)).imag) / w_high
        c1 = (values["y_low"].imag - w_low * c2) / w_low
    if not (r > 0 and c1 > 0 and c2 > 0):
        raise BlockError(f"filter values not positive: R {r}, C1 {c1}, C2 {c2}")
    return r, c1, c2


def ladder_deck(setup):
    vdd = setup["vdd"]
    return f"""{head(setup, "trim ladder taps and Thevenin resistance", levels=())}
.param low=0 mid=0 high=0
vdd vdd 0 {vdd}
vlow low_source 0 {{low*vdd}}
vmid mid_source 0 {{mid*vdd}}
vhigh high_source 0 {{high*vdd}}
xlow_drive low_source 0 0 vdd vdd force_low sky130_fd_sc_hd__buf_2
xmid_drive mid_source 0 0 vdd vdd force_mid sky130_fd_sc_hd__buf_2
xhigh_drive high_source 0 0 vdd vdd force_high sky130_fd_sc_hd__buf_2
{driven(vdd, {"ladder_enable": 1})}
xladder ladder_enable force_low force_mid force_high cap_top vdd 0 trim_ladder
xfilter vctrl cap_top vdd 0 loop_filter
iprobe 0 cap_top dc 0
.control
set num_threads=1
let open_v = vector(2)
foreach tap low mid high
  alterparam low = 0
  alterparam mid = 0
  alterparam high = 0
  alterparam $tap = 1
  reset
  op
  let const.open_v[0] = v(cap_top)
  alter iprobe dc = 10u
  op
  let const.open_v[1] = (v(cap_top) - const.open_v[0]) / 10u
  alter iprobe dc = 0
  let tap_v = const.open_v[0]
  let thevenin_ohm = const.open_v[1]
  echo "ladder $tap $&tap_v $&thevenin_ohm"
end
.endc
.end
"""


def ladder_values(setup, runner):
    text = runner.run("ladder", ladder_deck(setup))
    found = re.findall(r"^ladder (low|mid|high) (\S+) (\S+)", text, flags=re.M)
    if [tap for tap, _, _ in found] != ["low", "mid", "high"]:
        raise BlockError("ladder bench did not print every tap")
    return {tap: (float(voltage), float(resistance)) for tap, voltage, resistance in found}


# parameters file

def operating_line(band, vctrl, code, frequency):
    return f"operating_point band {band} vctrl {vctrl:.6g} code {code} frequency_hz {frequency:.6g}"


def set_operating_point(path, band, vctrl, code, frequency):
    """Replace the operating point, for the band and code that the calibration picked."""
    path = Path(path)
    lines = path.read_text().splitlines()
    found = [k for k, line in enumerate(lines) if line.startswith("operating_point ")]
    if len(found) != 1:
        raise BlockError(f"{path}: {len(found)} operating_point lines")
    lines[found[0]] = operating_line(band, vctrl, code, frequency)
    path.write_text("\n".join(lines) + "\n")


def write_parameters(setup, work, ends=True):
    """ends=False leaves out the oscillator tables at the temperature ends, which only the
    model's drift figures read."""
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    runner = Runner(work)
    vdd = setup["vdd"]
    wall = time.time()

    temperatures = [setup["temp"]]
    if ends:
        temperatures += [t for t in TEMPERATURE_ENDS if abs(t - setup["temp"]) > 0.5]
    jobs = {("oscillator", t): (lambda t=t: oscillator_table(setup, runner, t, t == setup["temp"]))
            for t in temperatures}
    jobs[("pump",)] = lambda: pump_currents(setup, runner)
    jobs[("pfd",)] = lambda: runner.run("pfd", pfd_deck(setup))
    jobs[("ladder",)] = lambda: ladder_values(setup, runner)
    results = parallel(jobs)

    # operating point for C2: the band nearest 800 MHz at mid-range, as the search picks
    table = results[("oscillator", setup["temp"])]
    mid_index = GRID.index(LOCK_MID) if LOCK_MID in GRID else None

    def mid_point(band):
        points = table[band][-len(GRID):]
        if mid_index is not None:
            return points[mid_index]
        return min(points, key=lambda point: abs(point["vctrl"] - LOCK_MID * vdd))

    band = min(range(8), key=lambda b: abs(np.log(mid_point(b)["frequency"] / 800e6)))
    point = mid_point(band)
    grid = table[band][-len(GRID):]
    lock_vctrl = float(np.interp(np.log(800e6), np.log([p["frequency"] for p in grid[::-1]]),
                                 [p["vctrl"] for p in grid[::-1]]))
    follow = parallel({
        "filter": lambda: filter_values(setup, runner, band, LOCK_MID * vdd, point["vring"]),
        "divider": lambda: divider_delay(setup, runner, point["vring"]),
    })
    r, c1, c2 = follow["filter"]

    pfd_text = results[("pfd",)]
    reset = measured(pfd_text, "reset_s")
    sample_delay = measured(pfd_text, "sample_delay_s")
    dead = measured(pfd_text, "dead_s")
    if not dead > 0:
        raise BlockError(f"pfd dead time {dead} s is not positive")

    lines = [f"# generated by scripts/blocks.py from the block benches at {setup['name']}",
             f"corner {setup['name']}",
             f"vdd_v {vdd:g}",
             f"temperature_c {setup['temp']:g}",
             f"lock_range_v {LOCK_LOW * vdd:.6g} {LOCK_HIGH * vdd:.6g}",
             f"# oscillator bench: bias, ring, phase buffers, sampler loads and divider input load",
             f"# C2 operating point: band {band}, vctrl {LOCK_MID * vdd:.4g} V, vring {point['vring']:.4g} V",
             operating_line(band, lock_vctrl, NOMINAL_CODE, 800e6)]
    for temperature in temperatures:
        for b in range(8):
            for entry in results[("oscillator", temperature)][b]:
                lines.append(f"oscillator_hz {temperature:g} {b} {entry['vctrl']:.6g} {entry['frequency']:.8g}")
    for code, vctrl, down, up in results[("pump",)]:
        lines.append(f"pump_up_a {int(code)} {vctrl:.6g} {up:.6g}")
        lines.append(f"pump_down_a {int(code)} {vctrl:.6g} {down:.6g}")
    lines += [f"pfd_reset_s {reset:.6g}",
              f"pfd_dead_s {dead:.6g}",
              f"pfd_sample_delay_s {sample_delay:.6g}",
              f"divider_delay_s {follow['divider']:.6g}",
              f"filter_r_ohm {r:.6g}",
              f"filter_c1_f {c1:.6g}",
              f"filter_c2_f {c2:.6g}"]
    for tap, (voltage, resistance) in results[("ladder",)].items():
        lines.append(f"ladder_tap_v {tap} {voltage:.6g}")
        lines.append(f"ladder_thevenin_ohm {tap} {resistance:.6g}")
    lines.append(f"# block benches took {runner.cpu():.1f} s of ngspice CPU and {time.time() - wall:.1f} s of wall time")
    lines.append("end")

    path = work / f"loop_parameters_{setup['name']}.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", help="run folder (default: $SIGNOFF_DIR)")
    args = parser.parse_args()
    setup = corner()
    path = write_parameters(setup, Path(args.work) if args.work else setup["dir"])
    print(path)


if __name__ == "__main__":
    try:
        main()
    except (BlockError, measure.MeasureError) as error:
        print(f"block benches failed: {error}", file=sys.stderr)
        sys.exit(1)
