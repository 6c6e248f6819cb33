Closed loop
===========

Phase integrator of the first bring-up oscillator
-------------------------------------------------

What failed
   The first bring-up loop integrated the oscillator phase in cycles on a
   capacitor and took the divided clock from the sine of that phase. The run
   stopped advancing near 1.0 us and 1.7 us of simulated time.

Cause
   The phase node reaches thousands of volts in a few microseconds, so the
   relative tolerance allows errors of whole cycles and the step control
   collapses.

Fix
   The bring-up oscillator is an amplitude-held quadrature pair whose angular
   frequency follows vctrl. Its states stay within one volt, and its eight
   phases are linear mixes of the pair.

Run
   Scratch bring-up decks at tt, before the loop bench existed.

Initial conditions with uic
---------------------------

What failed
   With ``.tran ... uic`` the loop started with vctrl at 2.4 V instead of the
   preset 0.585 V.

Cause
   The filter capacitors have their plates on vdd. With uic every node
   without an initial condition starts at 0 V, so the supply step at time zero
   is coupled onto vctrl through C2.

Fix
   The loop decks set initial conditions with ``.ic`` and no uic, so the
   operating point is solved with vctrl and cap_top held at the preset.

Run
   Scratch bring-up decks at tt.

Bring-up divider running during reset
-------------------------------------

What failed
   The behavioural loop started with vctrl 0.23 V above its preset and took
   1.8 us to settle from a first phase error of 2.9 ns.

Cause
   The event-driven divider model ignored its reset pin and gave a divided
   edge 0.46 ns after time zero, which set the down flop of the phase detector
   until the first reference edge 18 ns later.

Fix
   The model gates its clock with the inverted reset, so it starts counting
   when the reset is released.

Run
   ``signoff sim`` of the loop bench with every block behavioural, tt.

Unknown phase detector state at time zero
-----------------------------------------

What failed
   The first transistor loop run (preset band 3, vctrl 0.531 V, tt) pumped
   vctrl from 0.531 V to 0.75 V before the first reference edge.

Cause
   The operating point leaves the kit flip-flops of the phase detector in
   either state, and ``.ic`` on their buffered outputs does not set the latch
   inside. The pump was enabled at time zero, so a flop that started set
   pumped until the other input arrived.

Fix
   The loop bench enables the pump 1 ns before the second reference edge, so
   the phase detector has been cleared by one edge pair. The phase error is
   counted from that edge. The close step of the lock sequence enables the
   pump on a reference edge for the same reason.

Run
   ``signoff sim`` of the loop bench, tt, full transistors, 2.6 us.

Stale oscillator preset
-----------------------

What failed
   In the same run the oscillator ran at 622 MHz at the preset vctrl instead
   of 800 MHz, and the loop cycle-slipped for 600 ns before it pulled in. It
   had not settled after 2.6 us.

Cause
   The preset band and vctrl were taken from an oscillator search made before
   the ring was resized, and given to the bench by hand.

Fix
   The loop bench always runs its oscillator search at the corner, on the
   netlist that it then closes, before the closed-loop run.

Run
   ``signoff sim`` of the loop bench, tt, full transistors, 2.6 us.
