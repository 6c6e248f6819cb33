Loop bench
==========

The loop bench (``scripts/loop.py``) closes the PLL at one corner and compares its response
to a reference phase step with the loop model. signoff runs it as the command bench
``loop`` with every leaf cell. It includes the corner header and the leaf netlist that
signoff gives it, with the levels ring, oscillator, divider and pll from ``circuits/``.

A single whole-transistor run from the preset to lock takes more than 30 minutes a corner,
so the bench uses two runs. A settling run with a behavioural oscillator and divider
settles the loop from the preset, and a transistor run starts from its settled state and
carries every figure of the lock and step rows.

Sequence
--------

#. Oscillator search. The oscillator with its eight sampler loads, the divider dummy load
   and the real bias is run for 40 ns on transistors at vctrl = 0.325 vdd. The band nearest
   800 MHz is found by successive approximation over the three band bits and a comparison
   with the next slower band. vctrl is then moved by secant steps until the frequency is
   within 0.2% of 800 MHz or three steps are taken.
#. Oscillator fit. The bring-up oscillator is an exponential through the search point at
   the preset vctrl, with the gain of the nearest other point of that band. Trap
   integration slows it slightly, so its centre frequency is rescaled from one run of the
   model at the preset with the settling run's step.
#. Settling run. The oscillator and the divider are the bring-up models, and the pfd, the
   pump, the filter, the bias and the ladder are transistors. The run starts from the
   preset band, code 2 and vctrl with the reference 0.5 ns early. A start 2 ns early made
   the loop slip cycles on the way in at tt. The run pauses every 10 reference cycles,
   measures the phase error of each new cycle, and ends once the slope fitted over the
   last 40 cycles is under 0.1 ps a cycle. It fails when that has not happened within
   250 cycles (5 us). The
   bring-up oscillator runs eight times slower and the bring-up divider divides by two,
   which gives the same divided phase as N = 16 with far fewer time points. Its phases
   drive no sampler loads, because they are ideal sources. The divider reset is released
   at 25 ns.
#. Transistor run. Every analog block is on transistors. The operating point is solved
   with vctrl and cap_top held by ``.ic`` at their settled values just before the last
   settled reference edge, and both are released at time zero through the real circuit.
   The ring's off bank plates are shorted to their own nodes, so they need no start value
   (see Pump enable and ring plates). The ring in the pll does not run exactly as on the
   oscillator bench, so a
   45 ns check with the pump off measures the ring at the settled vctrl and finds the
   first divided edge after the divider reset is released at 13 ns. Both voltages are
   moved by the fitted gain to bring the ring to 800 MHz, and the first divided edge is
   moved in proportion to the period. The reference edge at the pfd precedes that
   divided edge by the settled phase error. Reference edges 1 to 24 let the transistor
   loop settle from this start with the pump on, edges 25 to 35 are the locked cycles,
   and from edge 36 every reference edge is 500 ps later, so that edges 36 to 60 are the
   25 cycles of the step response.
#. Model comparison. ``scripts/blocks.py`` runs the block benches at the corner and writes
   the parameters file, and ``build/model/pll_model step`` runs the model from the band,
   code 2, N = 16 and the locked vctrl of the transistor run with the same 500 ps step.

Both runs place one more reference edge a period before the first compared one, while the
divider is still in reset. It sets the up flop of the pfd, or clears a down flop set at
time zero, so the first divided edge is paired with the first compared reference edge
whatever state the pfd starts in. The pump is enabled 5 ns before the second compared
reference edge.

The reference is a 50 Ohm source with 100 ps edges through a kit buffer. ring_hold is
asserted until 2.1 ns through a kit buffer, so the ring starts as it does after the
logic's start step. Static logic pins
are driven through two kit buffers, one for each level. Both runs use trap integration.
The transistor run limits the step to 25 ps (50 steps a cycle at 800 MHz), and the
settling run to 100 ps.

Figures
-------

The phase error is the divided edge time minus the reference edge time at the pfd, so it
is positive when the divided edge is late.

.. list-table::
   :header-rows: 1
   :widths: 22 14 64

   * - Figure
     - Run
     - Definition
   * - phase_error_ps
     - transistor
     - largest magnitude of the phase error over the eleven locked edges
   * - static_offset_ps
     - transistor
     - mean phase error over the locked edges
   * - frequency_error_ppm
     - transistor
     - magnitude of the error of phase0's mean frequency over the ten locked cycles against
       16 times the measured reference frequency
   * - spur_dbc
     - transistor
     - reference spur of phase0 over the locked cycles, 20 log10(beta / 2) with
       beta = 2 pi f0 A, from the component of its time-interval error at the reference
       frequency
   * - power_mw
     - transistor
     - mean power drawn from the IP supply over the locked cycles (the sampler loads have
       their own supply)
   * - count_errors
     - transistor
     - reference cycles without exactly one divided edge, and divided periods without
       16 phase0 edges, over the locked and step cycles
   * - correction_sign_errors
     - transistor
     - cycles whose phase error lies more than 100 ps from the static offset and whose
       pump charge moves vctrl the wrong way (correction_cycles is the number judged)
   * - locked_slope_ps
     - transistor
     - magnitude of the slope of a straight line fitted to the phase error over the locked
       edges, in ps a cycle
   * - step_error_pct
     - transistor and model
     - largest magnitude of the difference of the two step responses over the 25 step
       cycles, as a share of the 500 ps step. Each response is its run's deviation from
       its own settled pre-step level, the mean of the locked edges for the transistor run
       and a run of the model with no step for the model, so the static offset stays the
       static_offset row's
   * - settle_ns
     - settling
     - time from the first compared reference edge until the phase error stays under
       100 ps
   * - settled_phase_error_ps
     - settling
     - mean phase error over the last ten cycles, which sets the start of the transistor
       run
   * - loop_cpu_minutes
     - all
     - CPU time of the whole bench, every ngspice and model run included

The pump charge of a cycle is taken as the change of vctrl plus 20 times the change of
cap_top (C1 over C2) across the pump pulse, each end averaged over one output period so
that the ring's ripple on vctrl cancels. A divided edge late by more than the threshold
must lower vctrl, because the ring slows as vctrl rises.

The settling run must end under 100 ps for its last ten cycles, with the mean of those ten
phase errors within 10 ps of the mean of the ten before, or the bench fails. The transistor
run is judged only from a settled level, so row loop_locked_slope holds the fitted slope
of its locked edges under 0.2 ps a cycle, 6 ps over the 30 cycles to the end of the step
response. Before the pfd's input buffers, the slow run started at +4 ps, fell to -61 ps
within 20 cycles and climbed back at 0.55 ps a cycle through its locked edges, which a rule
on ten-cycle means of 10 ps would have passed. Single cycles
are not judged, because the bring-up divider's edges carry up to a step of timing noise. The bench also fails when ngspice fails or reports an error, when a
waveform ends early, when an edge count differs from the plan of the run, when no cycle
can be judged for the correction sign, and when the model or the block benches fail.

Results
-------

Every figure below comes from ``signoff sim signoff/pll.toml loop --corner tt,slow,fast -j 3``
on the schematic netlists of commit 3e6b57a (the cascoded pump with its replica at cap_top),
one thread a corner. The settling figures come from the settling run
(behavioural oscillator and divider), ring_offset_pct from the 45 ns check, and every row
figure from the transistor run, except step_error_pct, which compares the transistor run
with the model.

.. list-table:: Loop bench, two-run form, schematic netlists
   :header-rows: 1

   * - Figure
     - Run
     - tt
     - slow
     - fast
   * - preset band, vctrl
     - oscillator search
     - 1, 0.5378 V
     - 0, 0.3933 V
     - 3, 0.6328 V
   * - settling_cycles
     - settling
     - 120
     - 100
     - 110
   * - settled_phase_error_ps
     - settling
     - -11.5
     - -1.4
     - -9.4
   * - ring_offset_pct
     - 45 ns check, pump off
     - 0.146
     - 0.082
     - 0.169
   * - phase_error_ps
     - transistor
     - 7.0
     - 16.5
     - 15.2
   * - static_offset_ps
     - transistor
     - 6.9
     - -16.3
     - -13.7
   * - locked_slope_ps
     - transistor
     - 0.035
     - 0.023
     - 0.239
   * - frequency_error_ppm
     - transistor
     - 0.91
     - 2.00
     - 14.08
   * - spur_dbc
     - transistor
     - -70.3
     - -77.7
     - -67.7
   * - power_mw
     - transistor
     - 4.82
     - 4.45
     - 5.52
   * - count_errors
     - transistor
     - 0
     - 0
     - 0
   * - correction_sign_errors
     - transistor
     - 0 of 7 judged
     - 0 of 8 judged
     - 0 of 5 judged
   * - step_error_pct
     - transistor and model
     - 8.8
     - 8.3
     - 6.7
   * - loop_cpu_minutes
     - all
     - 36.1
     - 32.1
     - 44.6

Every row of the bench is met at tt and slow. At fast loop_locked_slope misses, 0.239 ps a
cycle against 0.2: the tt and slow traces fall smoothly through their locked edges (by 0.03
and 0.02 ps a cycle), while the fast trace steps by up to 1.8 ps from one cycle to the next
between -12.4 and -15.4 ps over edges 11 to 36, and the ten locked edges happen to fit a
slope of -0.24 ps a cycle. The pump alone on its board, at the fast corner's locked vctrl and
code 2, delivers -40.1 aC a cycle in aligned cycles, each cycle within 3.3 aC of the mean, and
its ngate stays put (the pump notes, Charge of aligned cycles in lock), so the pump's replica
loop alone does not make the steps. The steps are numerical: at tighter tolerances the slope
at fast is 0.094 ps a cycle (see Tolerances).

Before the pfd's input buffers and the divider's output stage the static offset was -45.7,
-56.4 and -20.5 ps, and it missed its 50 ps row at slow. With the former pump and the
buffers it was -15.1, -6.2 and -10.2 ps, and with the cascoded pump it is +6.9, -16.3 and
-13.7 ps. Of that, the pfd bench reads an input skew of 5.1, 6.9 and 5.1 ps at tt, slow and
fast (signoff sim of the pfd bench on the circuits of commit f05f0f5), which accounts for that
much of a negative offset, because the loop then advances div to line up the flops' clocks.
The pump's charge in aligned cycles, -16.1, +38.7 and -40.1 aC (the pump notes), asks for
-1.5, +4.4 and -3.0 ps of phase error to cancel it, since a late div gives an up pulse that
sinks current from vctrl. That leaves about +13.5, -13.8 and -5.6 ps for the disabled
ladder's leakage onto cap_top, which these runs do not separate, and the integration's
tolerances (see Tolerances). Each transistor run climbs to +18 to +21 ps a
few cycles after the pump's enable and falls back toward its offset by edge 20 (read with
the locked edges at 13 to 23, the slow run's slope was 0.33 ps a cycle with the former
pump, so the 24 settling cycles stay). The step comparison takes each
response from its own settled level, so model_agreement no longer carries the static
offset (13.9, 19.0 and 6.8% when it did). The deck runs on KLU, and the model's step is
taken from block tables without the temperature ends, which the step does not use. The
CPU minutes were taken with ten to twelve runs sharing eight cores, one thread each, and
run about 1.5 times those of a lightly loaded machine (a settling run of 110 cycles at tt
took 142 s alone against 278 s for 120 cycles here).

The same bench was run seven times while the pump, the ring's start, the ring's plates and the pfd's edges were mended. Each
run below changed what the line says and kept the rest.

.. list-table:: Runs of the loop bench, lock and step figures at tt / slow / fast
   :header-rows: 1

   * - Run
     - phase_error_ps
     - frequency_error_ppm
     - static_offset_ps
     - step_error_pct
   * - pump output paths parked on the replica while disabled, locked cycles from edge 1
     - 86.6 / 172.0 / 46.2
     - 436 / 964 / 200
     - -34.0 / -52.7 / -18.5
     - 27.4 / 55.7 / 10.6
   * - bank plates under the held-high nodes started at their running level
     - 53.7 / 59.4 / 35.2
     - 230 / 307 / 147
     - -22.9 / -19.5 / -11.6
     - 17.6 / 23.8 / 9.0
   * - every plate preset, the pfd's own flops, the pump's transmission gates and
       currents, the split phase buffer
     - 55.9 / 64.4 / 40.0
     - 237 / 338 / 112
     - -26.1 / -23.5 / -18.9
     - 20.1 / 25.2 / 12.0
   * - 24 settling cycles before the locked cycles, and no trim run
     - 46.5 / 88.1 / 24.5
     - 9.2 / 34.4 / 4.0
     - -45.6 / -84.9 / -23.8
     - 16.3 / 24.9 / 8.1
   * - off bank plates shorted to their nodes, plates no longer preset, the four-plate share
       filter, the degenerated tuning branch and the 1/30 replica copy
     - 46.0 / 59.1 / 21.3
     - 1.1 / 24.2 / 1.8
     - -45.7 / -56.4 / -20.5
     - 13.9 / 19.0 / 6.8
   * - ref and div through identical buffers inside the pfd, the divider's output stage
       (also on the bring-up divider), the step compared from each run's settled level
     - 15.2 / 6.2 / 10.2
     - 0.56 / 1.26 / 1.34
     - -15.1 / -6.2 / -10.2
     - 6.4 / 7.8 / 6.3
   * - the cascoded pump with its always-on replica at cap_top and the dump buffer
     - 7.0 / 16.5 / 15.2
     - 0.91 / 2.00 / 14.08
     - 6.9 / -16.3 / -13.7
     - 8.8 / 8.3 / 6.7

The first three runs judged the cycles right after the pump's enable, so their frequency
error holds the loop's response to the start. A trim run of five cycles then placed the
start, and it is left out of the last run.

Tolerances
----------

The loop decks run at ngspice's default reltol and chgtol. On a short offset deck at tt the
design review (Review of the calibrated loop, C10) found -32.7 ps at the defaults against
-43.0 ps at reltol 1e-4 and chgtol 1e-16, so the static offset carries about 10 ps of
numerical uncertainty. ``make loop-tight`` runs the whole bench with its transistor run at
the tight tolerances. Its first runs, three corners side by side with CI on the same
machine, did not finish. Each transistor run held about 8 GB of waveforms, the fast run was
killed by the kernel's out-of-memory handler after 51 minutes, and the tt and slow runs were
stopped after 56 CPU minutes, still inside their transistor runs (a default run takes about
14). The loop decks now save only the waves they record (about 0.8 GB a run).

The next runs of ``signoff sim signoff/pll.toml loop_tight`` on the circuits of commit
3e6b57a, one a corner with other runs sharing the machine, did not finish either: the bench's
120 minutes ran out at tt with its transistor run about 110 CPU minutes in (a default run took
24 CPU minutes on the same loaded machine), and at slow and fast likewise. The runs below
are the first that finished.

A transistor run at fast with chgtol 1e-16 alone (reltol at its default; a direct run of the
bench's own deck) took 4520 s of CPU against 1762 s, at 240,426 timepoints and 3.6 iterations
a point against 51,055 and 6.1. It started 1.2 ns off the settled phase and was still
returning 92 ps off at the end of its locked edges, because the short ring check that places
the start had run at the default tolerances, and the ring's period moves with them. So it says nothing of the slope at fast, and the tight target now runs
the ring check at the transistor run's own tolerances, with 300 minutes for the bench and 280
for its transistor run.

Runs ``make loop-tight`` at tt, slow and fast on commit e5f9887 (schematic; the same loop
bench and circuits as the CI run of commit 21c8508), one corner a core with few other runs on
the machine, finished in 2 h 21 min, 2 h 03 min and 2 h 37 min (loop CPU 141, 123 and 157
minutes; the transistor run alone 7576, 6588 and 8387 s at 3.2 to 3.3 iterations a point):

.. list-table:: Transistor run at reltol 1e-4 and chgtol 1e-16 against the defaults (CI run of 21c8508)
   :header-rows: 1

   * - Figure
     - tt tight / default
     - slow tight / default
     - fast tight / default
   * - locked slope (ps a cycle, max 0.2)
     - 0.144 / 0.035
     - 0.046 / 0.023
     - 0.094 / 0.239
   * - static offset (ps)
     - -9.76 / +6.86
     - -1.35 / -16.29
     - -11.63 / -13.69
   * - lock phase error (ps)
     - 10.45 / 7.0
     - 1.63 / 16.5
     - 12.04 / 15.2
   * - frequency error (ppm)
     - 7.03 / 0.91
     - 2.55 / 2.00
     - 4.40 / 14.08
   * - reference spur (dBc)
     - -77.2 / -70.3
     - -77.6 / -77.7
     - -75.3 / -67.7
   * - power (mW)
     - 4.807 / 4.82
     - 4.437 / 4.45
     - 5.492 / 5.52
   * - step comparison with the model (%)
     - 7.84 / 8.76
     - 8.22 / 8.29
     - 6.66 / 6.65

Every row that the loop bench judges is met at the tight tolerances at all three corners,
the locked slope at fast among them. The static offset moves by 16.6, 14.9 and 2.1 ps, so
the remainder of the static offset split above is mostly numerical.

The cause was found on a scratch deck made from the pfd bench's front end (reference through
the kit buffer, div through the divider's retiming flop and output stage) driving the pfd and
the enabled pump at code 2 on the loop filter from vctrl = 0.6353 V at fast, five reference
cycles a skew, schematic, run directly with ngspice and not committed. The pump's charge a cycle,
integrated from its output current, against the skew of div on ref:

.. list-table:: Charge a cycle (aC) on the scratch deck at fast
   :header-rows: 1

   * - Skew (ps)
     - -24
     - -20
     - -16
     - -12
     - -8
     - CPU (s)
   * - defaults
     - 915
     - -209
     - 528
     - 738
     - 820
     - 116.5
   * - reltol 1e-4, chgtol 1e-15
     - 136
     - 97
     - 50
     - 10
     - -19
     - 176.1
   * - reltol 3e-4, chgtol 1e-16
     - 143
     - 100
     - 57
     - 21
     - -12
     - 183.1
   * - reltol 3e-4, chgtol 3e-16
     - 132
     - 90
     - 58
     - 25
     - -12
     - 161.5
   * - reltol 1e-4, chgtol 1e-16
     - 142
     - 98
     - 55
     - 20
     - -17
     - 245.9

At the pump bench's tolerances the charge falls smoothly by about 11.5 aC a ps and crosses
zero near -9.8 ps. At the defaults it is off by up to 0.8 fC and is not monotonic in the
skew; cap_top, read at the end of each cycle, moves with the same errors (at -8 ps it rose
22 uV a cycle at the defaults against -1 uV at the tight tolerances), so the error is in the
simulation and not in the integral. chgtol 1e-16 or reltol 1e-4 alone left errors of 50 to
150 aC. The loop at the defaults therefore settles where this noisy curve crosses zero, which
sets its static offset and, at fast, the wobble of the locked cycles. reltol 3e-4 with chgtol
3e-16 kept the charge within 8 aC of the tight figures for 1.39 times the CPU of the defaults
on this deck.

``make loop-mid`` runs the bench with its ring check and transistor run at reltol 3e-4 and
chgtol 3e-16. Runs of ``signoff sim signoff/pll.toml loop_mid`` at tt and slow on the circuits
of commit d81c4e6 with the core's schematic (the bench's layout key came in during the runs,
which had read the configuration before), one corner a core with up to nine other runs on
the machine:

.. list-table:: Transistor run at reltol 3e-4 and chgtol 3e-16
   :header-rows: 1

   * - Figure
     - tt
     - slow
   * - locked slope (ps a cycle, max 0.2)
     - 0.159
     - 0.047
   * - static offset (ps)
     - -9.42
     - -1.88
   * - lock phase error (ps)
     - 10.21
     - 2.16
   * - frequency error (ppm)
     - 8.16
     - 2.96
   * - reference spur (dBc)
     - -77.1
     - -76.4
   * - power (mW)
     - 4.808
     - 4.438
   * - step comparison with the model (%)
     - 7.85
     - 8.18
   * - transistor run CPU (s), timepoints
     - 5890, 322,742
     - 5137, 282,923
   * - loop CPU (min)
     - 108.6
     - 95.7

The figures lie within 1 ps of the tight runs' at both corners, but the transistor run took
4.3 to 4.9 times the CPU of a default run, not the 1.39 times of the scratch deck, for a
reason not traced. The run at fast did not finish within the bench's 120 minutes, which are now
200. At that cost CI keeps the defaults, and loop_locked_slope stays pending with its three
recorded attempts (the loop failure notes, Locked slope at fast).

Pump enable and ring plates
---------------------------

Two effects carried the earlier transistor runs away from the settled phase over the locked
cycles. Both are fixed, and the first is fixed in the product.

With the pump disabled, its output paths were left open while the pfd pulsed, so the
replica node sat 67 mV above vctrl and ngate 11.7 mV away from its enabled value. When the
pump was enabled, vctrl stepped by 3.7 mV and the charge then spread into C1 while ngate
settled. The pump then parked both output paths on the replica node while enable was low
(``xsink_park`` and ``xsource_park``). The present pump parks them on its dump node, and its
replica is an always-on copy that no pulse reaches. The pump bench's row pump_disabled_offset
holds the replica within 5 mV of vctrl with the pump disabled and the pfd pulsing (1.23 mV at
tt). With the former pump the enable coupled 0.33 fC into vctrl through the gates of the
enable devices, which lifted vctrl by 1.2 mV for a few nanoseconds and moved the filter's
charge by 0.06 mV, about 5 ps of phase. The enable devices are unchanged.

The second effect was the ring's off bank plates. They hang on the drain junctions of
their switches, and those under the nodes that ring_hold leaves high start below their
running level, so the ring speeds up by tenths of a percent over the first microseconds
after a release (the ring's failure notes, frequency creep after hold release). A
transistor run that starts from hold therefore sees a ring that keeps speeding up, which
the loop follows with a growing phase error. The bench first started every off plate at
its running level. The ring now shorts every off plate to its own node, so an off plate
holds no charge, the ring creeps by under 0.05% from 0.5 to 3 us after a band change (vco
bench, ring_creep), and the transistor runs start from the operating point with no plate
preset (the last run in the table above).

Run time
--------

CPU time of the parts of the bench at slow, one thread, with ten to twelve runs sharing
eight cores (the run of the Results table):

.. list-table::
   :header-rows: 1

   * - Part
     - CPU
   * - settling run, 120 cycles at 100 ps, ended by its slope
     - 4.3 min
   * - 45 ns check
     - 0.8 min
   * - transistor run, 61 reference cycles at 25 ps
     - 14.7 min
   * - block benches for the model
     - 2.4 min
   * - whole bench, with the oscillator search
     - 23.5 min

The transistor run takes about 15 s of CPU a reference cycle at 4.5 Newton iterations a
point, and about 6 iterations a point at fast.

The oscillator search decks solve with KLU and save only phase0, and the block benches for
the model run their oscillator table in one ngspice session (the loop model notes, run
time). Runs loop_tt_before (commit 530b483) and loop_tt_after (commit 990b86d) at tt,
schematic, printed the same figures to the last digit, from the preset (band 1, 0.5378 V,
800.381 MHz) to step_error_pct (6.44).
Their CPU times are not comparable, because the machine was busier during the second run,
whose settling and transistor decks, unchanged, took 238 and 741 s against 193 and 629 s.

.. list-table:: CPU seconds of the loop bench at tt, before and after
   :header-rows: 1

   * - Part
     - before (s)
     - after (s)
   * - oscillator search, six decks
     - 65
     - 61
   * - settling run (unchanged)
     - 193
     - 238
   * - transistor run (unchanged)
     - 629
     - 741
   * - block benches for the model
     - 129
     - 139
   * - whole bench, user time of signoff sim
     - 1044
     - 1216

Scaled by the unchanged decks, the search and the block benches save about 25 s of the
bench's 17.5 minutes at tt. The settling and transistor runs, about 80% of the bench, are
held by their cycle counts and steps, so the loop bench stays at about 20 CPU minutes a corner.

Fast corner
-----------

The whole loop runs about 3.6 times slower per simulated ns at the fast corner than at tt.
The cause was looked for in 12 ns probes of the loop deck with the pump off, swapping one
block at a time for its bring-up model. Every probe below used the same netlists.

.. list-table:: 12 ns probes of the loop deck, pump off, fast corner
   :header-rows: 1

   * - Probe
     - Newton iterations a point
     - Accepted points
     - Rejected points
   * - all transistors, band 4, vctrl 0.608 V
     - 10.2
     - 647
     - 59
   * - same at tt
     - 4.2
     - 494
     - 0
   * - Gear integration
     - 4.2
     - 977
     - 260
   * - trap with xmu = 0.4
     - 9.1
     - 607
     - 32
   * - 2 fF on ``out_b`` of every phase buffer
     - 5.3
     - 529
     - 22

With an earlier ring (band 3, vctrl 0.614 V) the swaps gave 11.6 iterations a point with
every block on transistors, 11.4 with the bring-up pump, 4.3 with the bring-up oscillator
and 3.7 with the bring-up divider. The bring-up phase detector did not finish in 11
minutes. Gmin at 1e-10 and rshunt at 1e10 left the count at 11.6 and 11.3.

Only the pair of transistor oscillator and transistor divider is slow, and Gear integration
cures it, which points to trapezoidal ringing. Recording every node of a 6 ns probe showed
the output of the matching-load inverter of every phase buffer (``out_b``, driven by
``xn_d`` and ``xp_d``) alternating from point to point more than any other node. That node
has no load and no wire estimate, only the drain junctions of its own devices, which are
smallest at ff, -40 °C and low capacitors. A 2 fF wire estimate on it halves the
iterations and the transient time of the probe. The estimate is now part of
``circuits/phase_buffer.spice``. With it the transistor run at fast takes about 6 Newton
iterations a point, against 4.9 at tt.

Single whole-transistor run
---------------------------

``make loop-single CORNER=x`` runs ``scripts/loop.py --single`` through signoff as the bench
``loop_single``, which no row reads, so CI leaves it out. It closes the whole loop on
transistors from the preset with the reference 2 ns early for 2.6 us and reads its figures
over the last ten reference cycles. It takes about 36 minutes at tt and at the slow corner
and about two hours at the fast corner.

.. list-table:: Single run, schematic netlists, before the two-run form
   :header-rows: 1

   * - Corner
     - phase_error_ps
     - frequency_error_ppm
     - spur_dbc
   * - tt
     - 70.9
     - 2.9
     - -82.2
   * - slow
     - 96.9
     - 4.6
     - -83.8
   * - fast
     - not run
     - not run
     - not run

The tt and slow figures come from a whole run of the CI script on the first transistor
loop, with the ring, pump and bias of that time. At the slow corner its phase error
sat near -97 ps, which the design review traced to the drive skew of the pump switches.
The fast run was stopped by the earlier 60-minute limit and has not been run since.

Bring-up models
---------------

``benches/behavioural/`` holds the bring-up models of the phase detector, the charge pump,
the oscillator and the divider, with the ports of the real cells. The option
``--behavioural`` of the single run swaps any of them into the pll. The oscillator model is
an amplitude-held quadrature pair whose angular frequency follows vctrl, and its parameter
``divide`` slows it by a whole factor. The divider model is an event-driven counter that
starts counting when its reset is released. No figure of the specification is taken from
these models.
