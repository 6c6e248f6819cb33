# derivedphaseclock

derivedphaseclock is an integer-N charge-pump PLL clock multiplier IP on SKY130 at 1.8 V (5% either way) for -40 to 125 °C. It multiplies a 50 MHz reference by N = 12 to 16 and delivers eight phases 45° apart at 600 to 800 MHz, one to each sampler of the serial receive lanes. The oscillator is a four-stage pseudo-differential ring whose eight nodes give the eight phases. The divider is built on the eight-transistor single-clock dynamic flop of "High Performance Dual-Modulus Prescaler with Low Power D-flipflops" (sections II.2 and III.1), with a 4/5 synchronous core followed by asynchronous program and swallow counters, N = 4P+S. The core flops keep the reference's shared clocked NMOS. The counters use a nine-transistor form of the flop with a clear, because a clear merged into the first stage stalls a ripple counter (the design notes of the divider).

```
            +-------+  up/down  +-------------+ vctrl +------------------------------+
 ref ------>|  pfd  |---------->| charge_pump |---+-->| oscillator: ring, 3-bit bank,|--> phase[7:0]
            +-------+           +-------------+   |   | lvt source on vctrl, buffers |
               ^   phase_ok        ^ code[1:0]    |   +------------------------------+
               |                   | iref         |    loop_filter (R, C1, C2)    | div_clock
               |                 +------+         |    cap_top <-- trim_ladder    v
               |                 | bias |         |
               |                 +------+         |
               |   div  +--------------------------------+                       |
               +--------| divider: prescaler45 (4/5) and  |<----------------------+
                        | program/swallow counters, P, S  |
                        +--------------------------------+
```

The ring slows as vctrl rises, so an up pulse (reference early) sinks current from vctrl. The circuits are hand-written SPICE under `circuits/`, one block a file, and the benches are ngspice decks under `benches/`.

## Results

Figures are from the schematic, from the extracted layout of the drawn prescaler core, and from the loop model fed by schematic block benches. Each comes from `signoff sim signoff/pll.toml BENCH --corner CORNER -j 1`, one run a bench and corner. The prescaler, divider and phases rows come from commit cb43989 with the extracted core (the prescaler row's extracted bench from `signoff run signoff/prescaler45.toml` on commit d81c4e6). The oscillator and bias rows come from the circuits of commit c4943b6, whose ring and bias this commit keeps. The model rows come from the circuits of commit eb6443a, the cascoded pump whose replica is held at cap_top (the pump notes), which this commit keeps. The loop rows come from the CI run of commit 65e02e6, with the extracted core. The pump rows come from runs of commit 3e6b57a and, for the pump history bench, of commit f05f0f5, which have the same circuits. The last column names the bench. Every run of the CI script leaves its own table of every row in `build/signoff/pll/spec/table.md`, and `signoff/pending` lists what is not met with its reason.

| Row | Limit | tt | slow | fast | Status | Run |
|---|---|---|---|---|---|---|
| range_low, lowest frequency of the slowest band (MHz) | at most 600 | 359 | 270 | 483 (481 at 125 °C) | met | vco bench, schematic |
| range_high, highest frequency of the fastest band (MHz) | at least 800 | 1038 (1057 at -40 °C) | 828 (836 at -40 °C) | 1320 (1197 at 125 °C) | met | vco bench, schematic |
| band_overlap, least overlap of adjacent bands (%) | at least 5 | 26.7 | 20.4 | 34.1 (26.8 at 125 °C) | met | vco bench, schematic |
| ring_start, worst start after the release of hold (ns) | at most 500 | 3.6 | 8.1 | 2.2 | met | vco bench, schematic |
| band_tuning, worse temperature end (project row) | at least 1 | 1.46 (1.63 at -40 °C) | 1.18 (1.31 at -40 °C) | 1.19 (1.37 at -40 °C) | met | vco bench, schematic |
| ring_tuning_mirror, vds less vdsat of the tuning mirror, worst end (mV, project row) | at least 50 | 156 | 115 | 195 | met | vco bench, schematic |
| ring_creep, band 0 from 0.5 to 3 us after a band change (%, project row) | at most 0.1 | 0.042 | 0.038 | 0.049 | met | vco bench, schematic |
| prescaler_high and prescaler_low, edges of the 4/5 core's band (MHz) | 1000 and 200 | 2000, 50 | 1250, 50 | 2500, 50 | met (50 MHz is the bottom of the sweep; first failures at 2250, 1500 and 2750 MHz) | prescaler bench, extracted core |
| prescaler_extracted, wrong output periods from 150 to 1100 MHz, both moduli | 0 | 0 | 0 | 0 | met | prescaler bench of the drawn core, extracted |
| divider_ratios and divider_runaway, wrong periods | 0 | 0, 0 | 0, 0 | 0, 0 | met | divider bench, extracted core |
| phase_spacing, worst of 16 mismatch samples (deg) | at most 4 | 2.74 | 2.70 | 2.54 | met | phases bench, extracted core as the divider buffer's load |
| bandwidth_low and bandwidth_high, N = 12 to 16 after trim (MHz) | 1.2 to 3 | 1.42 to 1.96 | 1.57 to 1.86 | 1.53 to 1.63 | met | model bench (model) |
| phase_margin (deg) | at least 55 | 64.3 | 63.3 | 61.3 | met | model bench (model) |
| lock_time, cold start with search and trim (us) | at most 20 | 17.26 | 17.26 | 15.26 | met | model bench (model), logic with holdover (commits f7e5064 at tt, 637b9d0 at slow and fast) |
| jitter, 10 kHz to 25 MHz, estimate (ps) | at most 14 (10 stretch) | 10.37 | 10.74 | 8.16 | met, stretch missed at tt and slow | model bench (model, from .noise and the ring's ISF) |
| lock_typical_phase and lock_phase, phase error over ten locked cycles (ps) | at most 100 | 7.4 | 16.7 | 41.3 | met | loop bench, transistor run (extracted core, CI run of 65e02e6) |
| lock_typical_frequency and lock_frequency (ppm) | at most 100 | 0.71 | 0.62 | 52.4 | met | loop bench, transistor run (extracted core, CI run of 65e02e6) |
| reference_spur (dBc) | at most -32 | -80.8 | -79.1 | -63.0 | met | loop bench, transistor run (extracted core, CI run of 65e02e6) |
| power, 800 MHz, all buffers loaded (mW) | at most 14 (8 stretch) | 4.87 | 4.49 | 5.57 | met, stretch met | loop bench, transistor run (extracted core, CI run of 65e02e6) |
| model_agreement, step response from each run's settled level, model against transistors (%) | at most 20 | 8.5 | 8.1 | 9.3 | met | loop bench, transistor run (extracted core) and model, CI run of 65e02e6 |
| static_offset, phase error of the locked cycles (ps, project row) | within 50 | 7.2 | -16.5 | -35.2 | met | loop bench, transistor run (extracted core, CI run of 65e02e6) |
| loop_locked_slope, fitted slope of the locked cycles (ps a cycle, project row) | at most 0.2 | 0.037 | 0.007 | 0.937 | missed at fast (pending) | loop bench, transistor run (extracted core, CI run of 65e02e6) |
| pump_train_error, a 0.1 to 10 ns pulse after ten 5 ns pulses the other way against the pulse alone (%, project row) | at most 10 | 5.8 | 9.3 | 4.3 | met | pump history bench, schematic |
| pump_train_leftover, aligned cycles after a train (fC, project row) | at most 0.5 | 0.13 | 0.15 | 0.14 | met | pump history bench, schematic |
| pump_width_skew, effective up and down widths (ps, project row) | at most 5 | 5.67 | 12.7 (9.50 at -40 °C) | 6.43 | missed (pending) | pump bench, schematic | loop bench, transistor run (schematic) |
| logic_bench, failures of the self-checking bench | 0 | 0 | | | met | logic bench (model with the Verilated logic) |
| logic_reset, outputs unknown after reset | 0 | 0 | | | met | logic bench (Icarus) |
| flow_routing, flow_setup, flow_hold | | | | | pending, the OpenROAD flow is not built | |

The loop bench settles the loop with a behavioural ring and divider fitted at the corner, then runs every block on transistors from the settled state for 24 settling cycles, ten locked cycles and a 0.5 ns reference step. The lock rows, the spur, power, model_agreement and the static offset are met at every corner, and the slope of the locked cycles (at most 0.2 ps a cycle) is met at tt and slow and missed at fast. With the extracted core the fast run's slope rose from 0.239 to 0.937 ps a cycle and its static offset from -13.7 to -35.2 ps, and the cause was not traced this time. At tighter tolerances the schematic loop met the slope at every corner (the loop bench notes, Tolerances). The jitter estimate adds the ring (6.7 to 8.7 ps), the pump (3.0 to 5.0 ps, with its replica copy, cascodes and dump buffer), the filter resistor (2.8 to 3.4 ps), the bias through the fixed share's mirror (1.8 to 2.9 ps), and the divider, the phase detector and the buffers (under 0.6 ps together), each through its own transfer function. ngspice devices are silent in transient, so it is an estimate built from .noise at the ring's bias points and the impulse sensitivity from charge kicks, and no figure of a noiseless run is given as random jitter. At tt, N = 16, the model's cold start counts band 0 and enables the pump 14.03 us after the enable is written (`pll_model trace tests/cases/loop_parameters_tt.txt`), because the holdover logic starts the pump one reference cycle after the divider is released; lock_time at the same corner is 17.26 us.

The project adds rows of its own on the ring (gain flatness within 1.38, range at both temperature ends, band tuning against its largest step plus twice the temperature drift, hold, the tuning mirror's margin to saturation, the frequency creep after a band change), the bias (ring current), the phase detector (reset pulse, phase_ok, the skew of its two inputs), the charge pump on the loop filter (mismatch, amplifier offset, the effective widths of up and down within 5 ps, the replica with the pump disabled, the ratio of adjacent code currents, and on the pump history bench a pulse after a train of pulses the other way within 10% of the same pulse alone and aligned cycles after a train within 0.5 fC), the trim ladder (Thevenin resistance), the model (temperature drift of bandwidth, phase margin and lock vctrl, recovery from runaway), the divider (counter clear) and the loop (count, correction sign, static offset within 50 ps, slope of the locked cycles). The counter clear row runs the divider, fed and loaded as in the divider bench, at 1 GHz and judges one output period after each change of P from 3 to 7 with S = 0, each period starting with a clear from the new terminal count. A counter that clears only on a clock edge stalls there, and the planted fault of that kind fails the row at every corner.

![Oscillator tuning](doc/plots/tuning.png)

![Phase noise by source](doc/plots/phase_noise.png)

![Lock transient](doc/plots/lock.png)

The tuning plot is generated by `scripts/plots.py` from the logs of the vco bench runs above (`--vco-log`), and is drawn from a whole run with `make plots PLOTS="lock tuning"`. The phase noise plot is generated by `scripts/phase_noise_plot.py` from the model bench at the slow corner, the worst for jitter, and was drawn with the former pump. The lock transient is drawn by `scripts/plots.py` from the loop model's cold start at tt, N = 16, on `tests/cases/loop_parameters_tt.txt`.

## Drawn prescaler core

The 4/5 core prescaler45 is drawn by `layout/prescaler45.py`, a short klayout.db script that places the kit's devices directly and writes build/gds/prescaler45.gds (`make gds`, never committed). The pmos row sits in one nwell under the vdd rail with its ntap strip, and the nmos row sits above a ptap strip on the vss rail. Flop a's merged gate, its second and third stages, the receiver to flop b, the output driver, flop b, the receiver to flop c and flop c follow from left to right. Each flop's clocked nmos hangs from the diffusion that its second and third stages share, so the shared node has no contact. The wiring uses li1 and met1 only, with the clock on one met1 spine along the channel between the rows.

signoff/prescaler45.toml signs the core off alone, on its extracted netlist (capacitance only). `signoff run -j 3 signoff/prescaler45.toml` on commit d81c4e6 ended in SIGNOFF PASS:

| Check | Result |
|---|---|
| drc, the kit's KLayout deck and Magic's full rules | no error |
| lvs, Magic and netgen | 36 devices and 5 ports match |
| pex | 35.4 fF of wiring |
| area | 197.12 um² (25.5 by 7.73 um) |
| prescaler_extracted, wrong output periods, 150 to 1100 MHz by 25 MHz, both moduli | 0 at tt, slow and fast |
| planted layout fault (no mcon between the clock spine and flop b's clocked nmos gate) | caught by lvs |

The prescaler bench drives the divider buffer with the ring's swing (ground to 0.35 V below vdd) and edges of a quarter period through 300 Ohm, and loads the core as the divider does: the mc driver, the retiming inverter and flop, the first program counter flop, the terminal count flop, and the swallow clock gate with its first flop. mc is held at each value, and eight output periods are counted after six settling periods at each frequency. The same bench divided correctly at slow and -40 °C and at fast with 1.71 V and 125 °C (the crossings notes).

Every bench of signoff/pll.toml simulates the extracted core in place of its schematic. The core's schematic carried no estimated wire loads, and the divider's estimates on the clock, mc and output wires outside the cell stay.

![Drawn prescaler core](doc/plots/prescaler45_layout.png)

## Use

The sign-off tool `signoff` is needed, with ngspice 45 and the SKY130 PDK under `$PDK_ROOT`. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`. The model and the logic need g++, Verilator and Icarus Verilog, and the logic's lint needs Yosys.

The tests, as CI runs them after `make model`:

    make test            # builds the loop model and its known-answer tests, then python3 -m pytest -q tests

The whole sign-off, as CI runs it, is `make gds`, then `signoff run -j "$(nproc)" signoff/pll.toml` and `signoff run -j "$(nproc)" signoff/prescaler45.toml` (`make signoff` runs all three). `.ci/run` installs what is missing, builds the model and the layout, runs the tests and both sign-offs, and prints the minutes of simulation by bench and the pending list. The layout script needs the klayout Python module, which `$PYTHON_EXE` has where it is set, and `requirements.txt` installs otherwise.

| Target | What it runs |
|---|---|
| `make model` | Verilates the control logic into the loop model, build/model/pll_model |
| `make model-test` | the model's known-answer tests |
| `make logic-bench`, `make logic-reset`, `make rtl-lint` | the self-checking logic bench, the Icarus reset test, Verilator and Yosys lint |
| `make tables` | regenerates tests/cases/loop_parameters_CORNER.txt from the block benches, for the logic bench |
| `make vco CORNER=slow` (also prescaler, divider, divider_clear) | one bench at one corner |
| `make loop CORNER=tt` | the two-run loop bench at one corner |
| `make gds` | draws the prescaler core, build/gds/prescaler45.gds |
| `make loop-tight` | the loop bench with its ring check and transistor run at reltol 1e-4 and chgtol 1e-16, one corner after another, more than two hours a corner, outside CI (results in the loop bench notes) |
| `make loop-mid CORNER=fast` | the loop bench with its ring check and transistor run at reltol 3e-4 and chgtol 3e-16, outside CI (results in the loop bench notes) |
| `make loop-single CORNER=tt` | the single whole-transistor loop run, outside CI (results in the loop bench notes) |
| `make crossings` | each block's shortest bench at the crossings of the ranges, outside CI (results in the crossings notes) |
| `make prescaler-crossings` | the drawn core's bench at slow and -40 °C and at fast with 1.71 V and 125 °C, outside CI (results in the crossings notes) |
| `make plots` | the lock transient and the layout plot (`PLOTS="lock tuning layout"` adds the tuning curves from a whole run) |

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits | leaf cells, and the levels ring, oscillator, divider and pll |
| layout | the klayout.db script of the drawn prescaler core |
| benches | ngspice decks, the bench load sampler_load, and the bring-up models in behavioural |
| rtl | the control logic in SystemVerilog |
| model | the event-driven loop model in C++17 around the Verilated logic |
| scripts | measurement code, the block measurements and noise decks of the model bench, and the loop and logic benches |
| tests | tests of the measurement code and the model, the logic testbenches, the planted faults, and their inputs in tests/cases |
| signoff | the configuration, the locked limits and the pending list |
| doc | design review, ring, loop, model, noise and logic notes, crossings, and design failure notes |

Python 3.11 with numpy, scipy, pytest, matplotlib and klayout is used (`requirements.txt`).
