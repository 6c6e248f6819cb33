Loop model
==========

The loop model (``model/``) is an event-driven C++17 simulator of the PLL built around the
Verilated control logic (``rtl/pll_control.sv``). Its parameters come from block benches that
``scripts/blocks.py`` runs at the same corner, and its noise sources from the decks of
``scripts/noise.py``. signoff runs both, then the model, as the command bench ``model``
(``scripts/model.py``). ``make model`` builds ``build/model/pll_model``, and the bench builds it
when it is missing.

Linear loop
-----------

The open-loop gain is

.. math::

   G(s) = \frac{I_{cp} K_{vco} Z(s)}{N s}, \qquad
   Z(s) = \frac{1 + s R C_1}{s (C_1 + C_2)\,(1 + s R C_1 C_2 / (C_1 + C_2))}

with :math:`I_{cp}` the mean of the up and down currents of the code at the lock point and
:math:`K_{vco}` the magnitude of the local slope of the oscillator table at the lock point (not
a secant over the lock range). The lock point is the vctrl at which the chosen band runs at
N x 50 MHz. A table that folds over below the lock range can reach the target twice, and the
crossing on a falling stretch is then taken, because the loop holds only there. The bandwidth is the highest frequency at which :math:`|G/(1+G)|` falls through
-3 dB, so peaking is allowed, and the phase margin is read at the unity-gain crossing of
:math:`G`. C2 includes the gate of the ring's vctrl source, the pump's output devices and the
vctrl wire at the operating point.

Event engine
------------

Between events the filter state is advanced exactly for a constant pump current. The charge
:math:`C_1 v_1 + C_2 v_2` grows linearly and the difference across R relaxes with
:math:`\tau = R C_1 C_2 / (C_1 + C_2)`. While a force gate is on, cap_top is also driven through
the ladder's Thevenin resistance, and the two-node state is advanced with its matrix
exponential. vctrl is kept between 0 V and vdd.

Ring phase integrates :math:`f(\mathrm{band}, v_{ctrl})` from the oscillator table
(monotone cubic in ln f, straight in ln f beyond the ends) with three-point Gauss steps of at
most 1 ns. A divided edge is emitted the divider delay after the ring completes N cycles, and
the N-th ring edge after the divider reset is released gives the first one.

The events are:

* reference edges (50 MHz, both edges go to the logic),
* divided edges, and the fall of div_clock half a divided period later,
* phase detector transitions. A reference edge sets up and a divided edge sets down, both
  high start the reset, and the end of the reset delay clears both. The flops' own reset
  holds them clear for the dead time from that moment, which is longer than the reset
  pulse, so an edge that arrives inside the dead time is lost,
* phase_ok samples one sample delay after each reference and each divided edge. phase_ok is
  high when both samples found up and down low,
* bus clock edges (100 MHz). The host writes ratio, then control = 1, each as an APB setup
  and access cycle, from 200 ns on.

Up sinks current from vctrl, because the ring slows as vctrl rises. The pump is off whenever
pump_enable or bias_enable is low. ring_hold freezes the ring phase and its release restarts
the ring from there. The logic's outputs (band, code, p, s, the force gates, ladder_enable,
pump_enable, divider_reset, ring_hold and bias_enable) take effect at the event that changed
them. pump_enable gates only the pump, as in the circuit, and the phase detector keeps running
while it is low. The logic sees the reference, the divided clock, phase_ok and the bus, and
nothing else of the loop.

The reference runs at the frequency of the command (50 MHz unless given). It can stop for a
window, whose rising edges are then skipped, or stick high or low from a given time, with one
edge to that level if the reference is at the other. A stop without an end is skipped only up
to the end of the current run, so it never holds up the engine. The Verilated flops reset only
on an edge of their reset, so the wrapper releases reset_n and asserts it again before time
zero, and the logic starts from its reset values whatever the reference does. reset_n is then
released at 40 ns.

The pump table has points over the lock range only, and is held at its end values beyond
them. The oscillator table is extended along its straight ends in ln f. Neither is used
beyond its points without a report. While pump current flows, and while the ring runs, the
engine records how far vctrl goes beyond the table in use and for how long. Every command
that runs the loop prints this as a note. A run that goes more than 0.05 vdd beyond a table,
or spends more than 1 us beyond one, is void. Its lock figures are not used: a void cold start
counts as not locked, so lock_time_us prints 60, and a void logic bench case misses. Shorter
and shallower excursions, such as the pulse across R in an acquisition near the end of the
lock range, are reported and kept.

Commands
--------

.. list-table::
   :header-rows: 1

   * - Command
     - Output
   * - ``pll_model figures PARAMETERS NOISE [--spectrum FILE]``
     - the figures below as ``name value`` lines, then ``end``. ``--pump-scale K0,K1,K2,K3``
       and ``--c2-scale K`` multiply the measured pump currents of each code and C2, to find
       the values that would centre the loop. The bench never sets them
   * - ``pll_model step PARAMETERS --band B --code C --ratio N --vctrl V``
     - ``cycle K phase_error_ps X`` for the 25 reference cycles after a 500 ps delay of the
       reference, then ``end``. The loop runs with the logic bypassed for 400 reference cycles
       first. ``--ring-gain-scale`` scales the table's slope about V, for tests only
   * - ``pll_model calibrate PARAMETERS --ratio N [REFERENCE]``
     - band, code, calibration_done and calibration_failed of a cold start, then the lock
       vctrl and ``lock_vctrl_in_tables`` (0 when the lock point lies beyond the pump or
       oscillator table, with a note). Without a finished calibration it prints ring_hold,
       pump_enable and reference_present instead and exits 1
   * - ``pll_model trace PARAMETERS [--ratio N] [--hold-us T] [--run-us L] [REFERENCE]``
     - time, vctrl, ring frequency, band, code, ladder tap, pump enable and lock flag at
       every rising reference edge of a cold start through the Verilated logic, until T us
       after the lock flag rises (4 us unless given) or L us (60 unless given), then the time
       of the enable write and ``end``. The state of the outputs at the end goes to stderr
       as a ``status:`` line
   * - REFERENCE options
     - ``--reference-mhz F`` (5 to 200), ``--stop-from-us T`` with an optional
       ``--stop-until-us T`` (the stop lasts to the end of the run without it), ``--stuck
       high`` or ``--stuck low`` with ``--stuck-from-us T`` (0 unless given)
   * - ``pll_model check PARAMETERS``
     - the mid-range frequency and gain of every band
   * - ``pll_model linear --icp --kvco --r --c1 --c2 --ratio``
     - bandwidth, crossover and phase margin of the linear loop

Any unreadable, truncated or garbled input file makes the model exit non-zero.

Figures
-------

.. list-table::
   :header-rows: 1

   * - Figure
     - Definition
   * - bandwidth_min_mhz, bandwidth_max_mhz, phase_margin_deg
     - worst over three sets of lock points. First, N = 12 to 16 with the band and code of a
       cold start of the Verilated logic. Second, the same lock points with code 3 (phase
       margin only). Third, every point of the process sweep
   * - lock_vctrl_margin_v
     - least distance of the lock vctrl to the nearer end of the lock range over the first and
       third sets (negative outside)
   * - sweep_*
     - the worst margin, bandwidths and phase margin of the process sweep alone, each with the
       scale, ratio, band and code where it occurs (for example sweep_phase_margin_scale)
   * - lock_time_us
     - from the enable write until the lock flag is set and every later phase error stays
       under 100 ps, worst over N = 12 to 16, with the code the logic picks and with code 0
       forced in the pump. A run that does not lock within 60 us prints 60
   * - runaway_recovered
     - 1 when the loop, closed in band 0 and code 0 from vctrl = 0 V with the target at band
       0's mid-range frequency and N = 16, has every phase error of the last 2 us of a 40 us
       run under 100 ps. The run starts below the pump table by design (band 0's table has a
       point at 0 V), so it always prints its excursion as a note and is not voided
   * - drift_bandwidth_min_mhz, drift_bandwidth_max_mhz, drift_phase_margin_deg,
       drift_vctrl_margin_v
     - band and code from a calibration on the oscillator table at -40 °C, held on the table
       at 125 °C, and the reverse, N = 12 to 16
   * - jitter_ps, jitter_SOURCE_ps
     - integrated rms jitter from 10 kHz to 25 MHz at the noise file's operating point
       (an estimate)

Process sweep
-------------

The process sweep moves the ring against its targets, as a ring a few percent faster or slower
would. Every frequency of the corner's table is multiplied by one scale, in 1% steps, and
N = 12 to 16 at 50 MHz is calibrated through the Verilated logic on the scaled table. The lock
point, local gain and pump current of each step come from the scaled table and the code the
logic picks. The reference stays at 50 MHz, because scaling it would change the trim counts.

The scales run from one step below the scale that lifts the 800 MHz target above the boundary
between bands 0 and 1, to one step above the scale that drops the 600 MHz target below the
boundary between bands 6 and 7, and always include 1. A boundary lies midway between the
mid-range frequencies of its two bands, where the nearest-band rule changes its choice. Every
adjacent pair of bands therefore changes hands at some ratio and scale. sweep_scale_min,
sweep_scale_max, sweep_points and sweep_calibration_failures are printed with the figures.

Jitter estimate
---------------

Every source is a one-sided density on the noise file's offset grid, interpolated as a power
law between points, and shaped at the output as follows.

.. list-table::
   :header-rows: 1

   * - Source
     - Output phase noise
   * - ring, bias
     - :math:`S_\phi |1/(1+G)|^2`
   * - pump
     - :math:`S_i D (2 \pi N / I_{cp})^2 |G/(1+G)|^2`, with D the reset width over the
       reference period
   * - divider, pfd
     - :math:`S_t (2 \pi N f_{ref})^2 |G/(1+G)|^2`
   * - resistor
     - :math:`4kTR\,|Z_{C2}/(R + Z_{C1} + Z_{C2})|^2 (K_{vco}/f)^2 |1/(1+G)|^2`
   * - buffer
     - :math:`S_\phi`, unshaped

The jitter of each source is :math:`\sqrt{\int S_\phi\,df} / (2 \pi N f_{ref})`, and the total
is the root sum of squares. Ring noise is random in the model only, because ngspice devices
are silent in transient, so every jitter figure is an estimate from .noise and the ring's
impulse sensitivity. ``--spectrum`` writes the output phase noise by source, and
``scripts/phase_noise_plot.py`` draws it into ``doc/plots/phase_noise.png``.

Parameters file
---------------

``scripts/blocks.py`` writes the file (``write_parameters(setup, work)``). It is plain text,
one key and its values a line, ``#`` comments, and ``end`` as the last line. A file without
``end``, with an unknown key, a repeated key or a value that is not a number is refused.

.. list-table::
   :header-rows: 1

   * - Key
     - Values
   * - corner
     - corner name
   * - vdd_v, temperature_c
     - supply and temperature of the corner
   * - lock_range_v
     - 0.20 and 0.45 vdd
   * - oscillator_hz
     - temperature (°C), band, vctrl (V), frequency (Hz). Every band at the corner's
       temperature and at the other ends of -40 and 125 °C
   * - pump_up_a, pump_down_a
     - code, vctrl (V), current (A) with up or down alone, at 0.20, 0.325 and 0.45 vdd
   * - pfd_reset_s
     - up pulse width with aligned edges, from the edge to the end of the reset
   * - pfd_dead_s
     - reset_b low with aligned edges, from the later flop output rising to the release of
       reset_b
   * - pfd_sample_delay_s
     - reference edge to the phase_ok sampling edge
   * - divider_delay_s
     - div_clock rise to div_out rise, at 400 MHz and N = 12 (the input period must exceed the
       delay, because each divided edge is paired with the last div_clock edge before it)
   * - filter_r_ohm, filter_c1_f, filter_c2_f
     - R and C1 of the filter alone, and C2 at vctrl with the ring source at the operating
       point, the pump and the amplifier attached
   * - ladder_tap_v, ladder_thevenin_ohm
     - tap (low, mid, high), open-circuit voltage or Thevenin resistance at cap_top
   * - operating_point
     - band, vctrl, code and frequency of the noise decks (the nearest band at mid-range and
       code 2 when written, then the calibration's choice at N = 16 in the model bench)

Block benches
-------------

Each deck includes the corner header and leaf netlist that signoff gives the command, and the
levels above from ``circuits/``. Blocks are fed by the real bias and driven through kit
buffers. The decks run one at a time with one ngspice thread each, because signoff counts a
command bench as one job of its -j. The environment variable BLOCKS_PARALLEL can raise that
number when a bench is run alone.

.. list-table::
   :header-rows: 1

   * - Bench
     - Content
   * - oscillator table
     - bias (its other outputs into copies of the pump and amplifier diodes), oscillator,
       eight sampler loads and the divider input (clock_dummy and its wire), vctrl driven
       through 1 kOhm and 1 pF, as in the vco bench. Every vctrl level is a transient of its
       own, started from the operating point with the ring held and every ring node at 0 V,
       because vring settles over tens of ns after a step of vctrl. The hold is released at
       0.5 ns, and the 1.15 periods from 4 ns after the release, in which at least one phase
       shows a whole period, are measured at 50 to 54 steps a cycle. A level outside that
       range is run again with the step of its measured period. At the corner's temperature
       vctrl runs from 0.15 to 0.50 vdd in steps of 0.05 vdd, with 0 V added in band 0 for
       the runaway case. At the other temperature ends it has four points over the same span.
       The temperature is set by a ``.temp`` card after the header. Every band and level of
       one temperature runs in one ngspice session on KLU, which reads the kit's models and
       the netlist once and takes the band bits and vctrl through alter commands on its pipe
   * - pump
     - pump, replica amplifier and bias, 2 ns and 6 ns pulses of down and of up alone into
       vctrl held by 100 Ohm and 10 pF. Each current is the charge difference of the long and
       the short pulse over 4 ns, which cancels the switching charge
   * - pfd
     - pfd driving the pump, aligned edges, second cycle
   * - divider
     - phase buffer driven with the ring's swing at 400 MHz, divider at N = 12, loaded by the
       divided-clock buffer and the pfd
   * - filter
     - AC admittance at vctrl at 1 kHz and 50 MHz, first of the filter alone for R and C1,
       then with the ladder (off), pump, replica amplifier and ring attached for C2. R is not
       taken from the second run, because the ring's tuning device adds a real part at
       50 MHz that reads as a lower R (15.7 against 29.7 kOhm at slow). The ring's supply
       (vring) is held at the mean measured in the oscillator table, because the ring has no
       DC state like its oscillation
   * - ladder
     - each tap forced onto cap_top with the filter attached, open-circuit voltage and a
       10 uA probe

Pump, pfd, divider, filter and ladder are measured at the corner's temperature alone, so the
temperature drift figures use them unchanged.

Results
-------

Every figure below is from the model, fed by schematic block benches at the same corner
(model bench, ``signoff sim signoff/pll.toml model --corner CORNER -j 1 --out
/tmp/model_CORNER``, at tt on commit f7e5064 and at slow and fast on commit 637b9d0, which
have the same model and logic, on the circuits with the cascoded pump, whose replica is held
at cap_top, with other runs sharing the machine). The divider delay was taken at a 400 MHz input at every corner (887,
1345 and 618 ps). Rows of the specification are judged by signoff on the same figures.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - bandwidth_min_mhz
     - 1.422
     - 1.567
     - 1.530
   * - bandwidth_max_mhz
     - 1.960
     - 1.857
     - 1.626
   * - phase_margin_deg
     - 64.3 (sweep, scale 1.1, N = 13, band 3, code 0)
     - 63.3
     - 61.3 (sweep, scale 0.77, N = 14, band 2, code 0)
   * - lock_vctrl_margin_v
     - 0.122
     - 0.048
     - 0.151
   * - sweep scales, points
     - 0.96 to 1.35, 200
     - 1.00 to 1.82, 415
     - 0.75 to 1.00, 130
   * - sweep_phase_margin_deg
     - 64.3
     - 66.9
     - 61.3
   * - lock_time_us
     - 17.26
     - 17.26
     - 15.26
   * - runaway_recovered
     - 1
     - 1
     - 1
   * - drift_bandwidth_min_mhz
     - 1.256
     - 1.356
     - 1.265
   * - drift_bandwidth_max_mhz
     - 2.149
     - 2.126
     - 2.223
   * - drift_phase_margin_deg
     - 63.0
     - 66.5
     - 58.3
   * - drift_vctrl_margin_v
     - 0.127
     - 0.048
     - 0.124
   * - jitter_ps (estimate)
     - 10.37
     - 10.74
     - 8.16
   * - jitter_ring_ps, jitter_pump_ps
     - 8.42, 4.05
     - 8.69, 5.00
     - 6.67, 3.04
   * - jitter_resistor_ps, jitter_bias_ps
     - 3.42, 2.89
     - 3.39, 1.80
     - 2.76, 2.27
   * - jitter_divider_ps, jitter_pfd_ps, jitter_buffer_ps
     - 0.02, 0.06, 0.09
     - 0.03, 0.07, 0.13
     - 0.01, 0.04, 0.06
   * - R, C1, C2
     - 25.0 kOhm, 20.0 pF, 0.93 pF
     - 29.7 kOhm, 22.5 pF, 0.97 pF
     - 21.1 kOhm, 17.7 pF, 0.88 pF
   * - CPU of blocks and noise, wall time of the bench
     - 375, 147, 539 s
     - 253, 108, 379 s
     - 452, 119, 583 s

The cold starts pick code 1 or 0 at tt, code 1 at slow and code 0 at fast. Every figure
but lock_time_us and the CPU is the same to the printed digit as in the earlier runs of this
table, on the logic before holdover (17.2, 17.2 and 15.2 us). Lock now comes
one reference cycle later, because the pump starts one cycle after the divider's release
(the control logic notes, Calibration and lock sequence). No cold start left the tables, and
the only table note of the three runs is the runaway's, which starts at 0 V by design (358,
340 and 376 mV below the pump table at tt, slow and fast). The CPU figures are higher than
before because up to four other ngspice runs shared the machine. The worst phase
margin at slow is that of code 3 at the cold-start lock point of N = 13, and at tt and fast
that of a sweep point (code 3 at N = 16 gives 64.4 degrees at tt). Every drift row is met,
with band and code chosen at -40 °C and held at 125 °C or the reverse. The smallest vctrl
margin is 48 mV at slow, in band 0 at N = 16, where the lock point (0.390 V) sits nearest the
bottom of the lock range. Every jitter figure is an estimate from .noise and the ring's
impulse sensitivity (see the noise sources). The 14 ps row is met at every corner. The 10 ps
stretch goal is missed at slow, as it was before the ring's changes for band tuning and creep
(10.62 ps), and also at tt, where the ring's share rose from 6.83 to 8.49 ps with those
changes. The cascoded pump raised the pump's share from 3.19, 3.84 and 2.59 ps (the former
pump, on the circuits of commit c4943b6) to 4.05, 5.00 and 3.04 ps through its replica copy, cascodes and dump
buffer. Before the divider's slope deck started from 0 V, its operating point fell back to a
pseudo-transient, which cost about nine minutes of noise CPU at fast (the noise sources).
``doc/plots/phase_noise.png`` shows the output phase noise by source of the model
bench at slow with the former pump, drawn by ``scripts/phase_noise_plot.py`` from ``build/model_slow_phase_noise.txt``.

.. image:: plots/phase_noise.png

Run time
--------

The model bench's CPU time is mostly the oscillator tables, 28 ngspice runs a corner when each
band had its own deck, and each run spent about 2.4 s reading the kit's models and expanding
the netlist before its first analysis. The tables now run one session a temperature on KLU,
and the ring's transient for the noise sources solves with KLU and saves only the nodes it
records. Two pairs of runs were made at tt on the schematic with other runs sharing the
machine, model_tt_before (commit 530b483) and model_tt_after (commit 2fc1c7b) one after the
other, then model_tt_before2 and model_tt_after2 side by side:

.. list-table:: CPU seconds of the model bench at tt, before and after
   :header-rows: 1

   * - Part
     - before (s)
     - after (s)
     - before2 (s)
     - after2 (s)
   * - block benches (blocks_cpu_s)
     - 239
     - 176
     - 260
     - 188
   * - noise decks (noise_cpu_s)
     - 65
     - 63
     - 81
     - 76
   * - whole bench, user time of signoff sim
     - 310
     - 245
     - 348
     - 270

Of the 96 figures the bench prints, 91 are the same to the last printed digit in both pairs.
drift_bandwidth_max_mhz moved from 2.16138 to 2.16149 and drift_vctrl_margin_v from 0.126923
to 0.126925, and the other three are the CPU figures. Every frequency of the 25 °C table read
from one session agreed with the separate decks within 1.8e-7 of its value, and KLU alone left
a band's eight levels at the same time points and the same frequency. Runs at slow and fast
after the change (model_slow_after, model_fast_after) gave the figures of the Results table and
the README, and took 230 and 357 s.

Tables for the logic bench
--------------------------

``make tables`` runs the model bench at tt, slow and fast and copies each parameters file to
``tests/cases/loop_parameters_CORNER.txt``. The bench's output and its output phase noise are
kept as ``build/model_CORNER.log`` and ``build/model_CORNER_phase_noise.txt``. It is not run
in CI.

Tests
-----

``make model-test`` runs ``model/tests/known_answers.cpp`` and ``tests/test_model.py``. The
third-order loop of the design review (finding 2: 21 uA, 25 kOhm, 20 pF, 1 pF, 300 MHz/V,
N = 16) must give an f-3dB of 2.21 MHz within 1%, with fc 1.49 MHz and 65°. Jitter
integration is checked on a flat and a 1/f² spectrum against their closed forms, and the
filter step against its closed form. A truncated and a garbled parameters file must fail.

The reference options are tested on a synthetic table (bands 12% apart, band 2 at 800 MHz
mid-range). A 45 MHz reference must move the calibration to band 3. A reference stuck high or
low from time zero must leave the logic's reset values (band 4, code 2, ring_hold set, pump
off, no reference present). A stop without end must end with a 5 us run, a 1 us stop during
the calibration must restart it and still lock, and a reference stuck high in lock must clear
lock, stop the pump and hold vctrl within 20 mV. A 72 MHz reference, whose target lies above
band 0 at the bottom of the lock range, must fail the calibration, never lock, and report a
lock point beyond the tables.
