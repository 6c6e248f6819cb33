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
   preset band, code 2 and vctrl with the reference 0.5 ns early and lasts 5 us. A start
   2 ns early made the loop slip cycles on the way in at tt. At the slow corner the loop
   slips even from 0.5 ns and needs more than 2.5 us. The
   bring-up oscillator runs eight times slower and the bring-up divider divides by two,
   which gives the same divided phase as N = 16 with far fewer time points. Its phases
   drive no sampler loads, because they are ideal sources. The divider reset is released
   at 25 ns.
#. Transistor run. Every analog block is on transistors. The operating point is solved
   with vctrl and cap_top held by ``.ic`` at their settled values just before the last
   settled reference edge, and both are released at time zero through the real circuit.
   The ring in the pll does not run exactly as on the oscillator bench, so the start is
   trimmed in two short runs. A 45 ns run with the pump off measures the ring at the
   settled vctrl and finds the first divided edge after the divider reset is released
   at 13 ns. Both voltages are moved by the fitted gain to bring the ring to 800 MHz,
   and the first divided edge is moved in proportion to the period. A trim run of five
   reference cycles then starts in the state of the transistor run, with the reference
   at the settled phase and the pump enabled as in that run. Its ring frequency after
   the enable moves both voltages once more, and its own first divided edge, scaled in
   the same way, places the reference of the transistor run. The reference edge at the
   pfd precedes that divided edge by the settled phase error. Reference edges 1 to 11
   are the locked cycles. From
   edge 12 every reference edge is 500 ps later, and edges 12 to 36 are the 25 cycles of
   the step response.
#. Model comparison. ``scripts/blocks.py`` runs the block benches at the corner and writes
   the parameters file, and ``build/model/pll_model step`` runs the model from the band,
   code 2, N = 16 and the locked vctrl of the transistor run with the same 500 ps step.

Both runs place one more reference edge a period before the first compared one, while the
divider is still in reset. It sets the up flop of the pfd, or clears a down flop set at
time zero, so the first divided edge is paired with the first compared reference edge
whatever state the pfd starts in. The pump is enabled 5 ns before the second compared
reference edge, so that its enable transient lies outside the first judged cycle.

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
   * - step_error_pct
     - transistor and model
     - largest magnitude of model minus transistor phase error over the 25 step cycles,
       as a share of the 500 ps step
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
phase errors within 10 ps of the mean of the ten before, or the bench fails. Single cycles
are not judged, because the bring-up divider's edges carry up to a step of timing noise. The bench also fails when ngspice fails or reports an error, when a
waveform ends early, when an edge count differs from the plan of the run, when no cycle
can be judged for the correction sign, and when the model or the block benches fail.

Results
-------

Every figure below comes from ``signoff sim signoff/pll.toml loop`` on the schematic
netlists with the final ring, one thread. The settling figures come from the settling run
(behavioural oscillator and divider), the trim figures from the 45 ns check and the trim
run, and every row figure from the transistor run, except step_error_pct, which compares
the transistor run with the model.

.. list-table:: Loop bench, two-run form, schematic netlists
   :header-rows: 1

   * - Figure
     - Run
     - tt
     - slow
     - fast
   * - preset band, vctrl
     - oscillator search
     - 1, 0.6483 V (800.14 MHz, -662 MHz/V)
     - 0, 0.5120 V (800.42 MHz, -560 MHz/V)
     - not run
   * - settle_ns
     - settling
     - 1180
     - not settled in 2.5 us
     -
   * - settled_phase_error_ps
     - settling
     - -2.1
     -
     -
   * - ring_offset_pct
     - 45 ns check, pump off
     - 0.156
     -
     -
   * - trim offset, pump off then on (%)
     - trim run
     - -0.015, +0.018
     -
     -
   * - phase_error_ps
     - transistor
     - 131.9
     -
     -
   * - static_offset_ps
     - transistor
     - -43.3
     -
     -
   * - frequency_error_ppm
     - transistor
     - 669
     -
     -
   * - spur_dbc
     - transistor
     - -45.3
     -
     -
   * - power_mw
     - transistor
     - 4.72
     -
     -
   * - count_errors
     - transistor
     - 0
     -
     -
   * - correction_sign_errors
     - transistor
     - 0 of 7 judged
     -
     -
   * - step_error_pct
     - transistor and model
     - 35.4
     -
     -
   * - loop_cpu_minutes
     - all
     - 19.9
     -
     -

At tt the run now starts 2.7 ps from the settled phase, and count, correction sign, static
offset, spur and power are met. The phase error and frequency error of the ten locked cycles
still miss (131.9 ps against 100 ps, 669 ppm against 100 ppm), and so does step_error_pct,
because the locked cycles hold the pump's enable transient.

.. list-table:: Transistor run at tt, phase error at the pfd by reference edge
   :header-rows: 1

   * - Edge
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 8
     - 10
     - 11
   * - phase error (ps)
     - -2.7
     - 0.9
     - 29.6
     - 40.8
     - 22.6
     - -4.9
     - -68.2
     - -110.6
     - -131.9
   * - vctrl (mV)
     - 651.2
     - 654.8
     - 652.2
     - 650.9
     - 650.2
     - 650.1
     - 650.4
     - 651.0
     - 651.5

At the slow corner the settling run of 2.5 us failed the settle check, so no transistor
run followed. From 402 ps at the first compared edge vctrl fell 9 mV in two cycles and then
rose from 518 mV to 581 mV while the divided edge fell further behind (1.05 ns at the fourth
edge, 9.9 ns at 350 ns). The pump therefore charged vctrl the wrong way for up pulses longer
than about 0.6 ns, and the loop slipped cycles until about 1.2 us. At 2.45 us the phase error
was still -122 ps and falling by about 30 ps in 100 ns. The settling run was put back to
5 us, which settled at slow with the earlier 2 ns start, and has not been rerun. The fast
corner was not run.

After the step at tt the phase error settles near -27 ps and then drifts to -54 ps with vctrl at
652.7 mV, so the run is still leaving its start state when the step comes.

Coupling of the pump enable to the ring
---------------------------------------

The trim run at tt recorded the bias block's shared nodes, the ring's supply and source
nodes and the pump's replica loop with the pump off (15 to 45 ns) and on (48 to 132 ns),
as time-weighted means.

.. list-table:: Trim run at tt, mean node voltages with the pump off and on
   :header-rows: 1

   * - Node
     - Pump off
     - Pump on
   * - ``vctrl``
     - 650.73 mV
     - 650.96 mV
   * - ``vctrl`` ripple, rms
     - 0.15 mV
     - 1.49 mV
   * - ``ibias_ring``
     - 1106.39 mV
     - 1106.39 mV
   * - ``ibias_amp``, ``iref``
     - 640.69, 1141.20 mV
     - 640.67, 1141.18 mV
   * - ring ``share_gate``
     - 1106.80 mV
     - 1106.80 mV
   * - ring ``vring``
     - 1359.41 mV
     - 1359.22 mV
   * - ring ``tune_sum``
     - 1131.69 mV
     - 1131.87 mV
   * - pump ``replica``
     - 718.0 mV
     - 651.1 mV
   * - pump ``ngate``
     - 654.5 mV
     - 642.7 mV

The bias block and the ring's fixed share do not move (under 0.03 mV), so the coupling is
not through ``ibias_ring`` or the bias block's shared nodes. With the pump disabled the
replica node sits 67 mV above vctrl, so the replica amplifier holds ngate 11.7 mV away from
its enabled value. When the pump is enabled, vctrl steps up by 3.7 mV in the first cycle
(the enable's charge and the replica loop moving the sink current), the ring slows, and the
charge then spreads from C2 into C1 while ngate settles. vctrl falls to 1 mV below its
start by the fifth cycle and the ring runs fast for the rest of the locked window (801.2 MHz
at 649.5 mV in the trim run against 799.9 MHz at 650.7 mV before the enable). The trim run
is too short to average this transient, so its correction is small and of the wrong sign.
The fix lies in the charge pump (``circuits/charge_pump.spice``, node ``replica``): with
enable low the replica loop must stay at vctrl, for example by steering the output
currents into the replica node while disabled, so that enabling the pump moves neither ngate
nor vctrl.

Run time
--------

CPU time of the parts of the bench at tt, one thread, with other runs sharing the machine:

.. list-table::
   :header-rows: 1

   * - Part
     - CPU
   * - oscillator search, 5 runs of 40 ns and the fit
     - 0.8 min
   * - settling run, 2.5 us, and its first-edge run (5 us is about 6 min)
     - 3.2 min
   * - 45 ns check and trim run of five cycles
     - 2.4 min
   * - transistor run, 778 ns at 25 ps
     - 10.0 min
   * - block benches for the model
     - 3.5 min
   * - whole bench
     - 19.9 min

This is above the 12 minutes a corner that CI can afford, and the 5 us settling run now
adds about 3 minutes to it. The transistor run alone takes 10 minutes for the 37 reference
cycles that the rows need (4.9 Newton iterations a point), and the block benches take
3.5 minutes. The fast corner is expected to take about twice as long as tt, so the bench keeps a
60-minute limit.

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
``circuits/phase_buffer.spice``. The loop bench has not been run at the fast corner with it.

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
