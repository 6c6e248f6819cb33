Loop bench
==========

The loop bench (``scripts/loop.py``) closes the whole PLL on transistors at one corner.
signoff runs it as the command bench ``loop`` with every leaf cell, and it includes the
corner header and the leaf netlist that signoff gives it, with the levels ring, oscillator,
divider and pll from ``circuits/``.

Sequence
--------

#. Oscillator search. The oscillator with its eight sampler loads, the divider dummy load
   and the real bias is run for 70 ns in every band at vctrl = 0.325 vdd. The band nearest
   800 MHz is kept, and vctrl is moved by secant steps until the frequency is within
   0.2% of 800 MHz or three steps are taken.
#. First divided edge. The pll is run for 45 ns with the pump disabled, from the preset
   band, code 2 and vctrl, with the divider reset released at 1.1 ns. The first divided
   edge after the release is found.
#. Closed loop. The same deck is run with the reference (a 50 Ohm source with 100 ps
   edges through a kit buffer) placed 2 ns before that edge, so the reference starts
   2 ns early. The pump is enabled 1 ns before the second reference edge, after one edge
   pair has cleared the phase detector. N = 16 (P = 4, S = 0). The run lasts 2.6 us from
   the first reference edge, with trap integration and a 25 ps step limit (50 steps a
   cycle at 800 MHz).

Figures
-------

All figures are taken over the last ten reference cycles of the closed-loop run.

.. list-table::
   :header-rows: 1

   * - Figure
     - Definition
   * - phase_error_ps
     - largest magnitude of divided edge minus reference edge at the phase detector
   * - frequency_error_ppm
     - magnitude of the error of phase0's mean frequency against 16 times the measured
       reference frequency
   * - spur_dbc
     - reference spur of phase0, from the component of its time-interval error at the
       reference frequency, 20 log10(beta / 2) with beta = 2 pi f0 A
   * - power_mw
     - mean power drawn from the IP supply (the sampler loads have their own supply)
   * - settle_ns
     - time from the first compared reference edge until the phase error stays under
       100 ps

The bench exits non-zero when ngspice fails or reports an error, when a waveform ends
early, or when a measure finds too few edges.

Run time
--------

A timed 200 ns closed-loop probe on transistors took 150 s at tt and 147 s at the slow
corner (one thread, schematic netlists, other runs sharing the machine). In a whole run of
the CI script the bench took about 38 minutes at tt and at the slow corner, of which the
closed-loop run is about 33 minutes. At the fast corner the closed-loop run advances at
about 2.7 s a simulated ns against 0.75 s at tt, with 1.4 times as many time points, so it
needs about two hours. The bench has a 60-minute limit, which stops it at the fast corner,
and its rows stay pending there.

This is above the 30 minutes a corner at which the plan allows the two-run form, with a
behavioural oscillator and divider for settling and a short transistor run from the
settled state. That form is not built. The slow corner needs 2.2 us to settle, which a
short transistor run would not show.

Bring-up models
---------------

``benches/behavioural/`` holds the bring-up models of the phase detector, the charge
pump, the oscillator and the divider, with the ports of the real cells. The option
``--behavioural`` of the loop bench swaps any of them into the pll. The oscillator model is
fitted at the corner to two transistor oscillator runs about the preset. The divider model
is an event-driven counter. These models are for bring-up only, and no figure of the
specification is taken from them.
