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

Slow transient at the fast corner
---------------------------------

What failed
   At the fast corner the closed loop advanced at about 2.7 s a simulated ns
   against 0.75 s at tt, so the single whole-transistor run needs about two
   hours. A 12 ns probe of the loop deck with the pump off took 11.6 Newton
   iterations a time point and rejected 116 of 890 points, against 4.5 and
   none at tt.

Cause
   Trapezoidal ringing on the output of the matching-load inverter in every
   phase buffer (``out_b`` of ``phase_buffer``, driven by ``xn_d`` and
   ``xp_d``). The node has no load and no wire estimate, only the drain
   junctions of its own devices, which are smallest at ff and -40 °C with low
   capacitors. Its voltage alternated from point to point in the probe, more
   than on any other node of the deck.

Fix
   A 2 fF wire estimate on ``out_b`` takes a later probe (band 4, vctrl
   0.608 V) from 10.2 iterations a point and 59 rejected points to 5.3 and
   22, and its transient time from 20.8 s to 10.5 s. The estimate is now
   in ``circuits/phase_buffer.spice``.

Run
   12 ns probes of the loop deck at fast, pump off. Gmin at 1e-10 and rshunt
   at 1e10 left the load unchanged, and Gear integration brought it to 4.2
   iterations a point, which pointed to trapezoidal ringing.

Bring-up divider's first edge on the first clock
------------------------------------------------

What failed
   The first settling run of the two-run form pumped vctrl from 0.632 V to
   0.80 V in one cycle with the divided edge 1.9 ns late, and slipped a whole
   cycle before it settled.

Cause
   The counter of the bring-up divider started at zero and raised its output
   on the first clock edge after the reset was released. That edge came
   before the first reference edge and set the down flop of the phase
   detector, so every later divided edge was paired with the next reference
   edge and the down pulse lasted most of a cycle. The bench had looked for
   the first divided edge only from 2 ns after the release and so placed the
   reference after the second one.

Fix
   The model starts its count at one, so its first edge comes after a whole
   count as the real divider's does. The bench takes the first divided edge
   after the release and fails when it comes too soon to place the reference
   2 ns before it.

Run
   Settling run of the loop bench at tt, 3 us.

Phase detector paired one edge late
-----------------------------------

What failed
   With the bring-up divider repaired, the settling run still pumped vctrl up
   by 8 mV as soon as the pump was enabled, and then by about 150 mV a cycle
   while the divided edge was 1.9 ns late.

Cause
   The down flop of the phase detector came out of the operating point set.
   The first reference edge only cleared it, and the first divided edge then
   set it again and held it until the next reference edge. Enabling the pump
   after one edge pair does not cure a flop that starts set.

Fix
   The divider reset is held long enough for one more reference edge to come
   a period before the first compared one. That edge sets up or clears a
   stale down, so the first divided edge is paired with the first compared
   reference edge whatever state the flops start in.

Run
   Settling run of the loop bench at tt, 70 ns with up and down recorded.

Ring not started in the transistor run
--------------------------------------

What failed
   At the slow corner the 45 ns check of the transistor run (band 0, vctrl
   0.513 V) gave no output edge and no divided edge.

Cause
   The loop decks held ring_hold low from time zero, so the ring stayed at
   its operating point. At tt it had started from numerical asymmetry.

Fix
   The loop decks assert ring_hold through a kit buffer until 2.1 ns, as
   the start step of the logic does. The same check at slow then ran the
   ring at 800.85 MHz with the first divided edge at 31.7 ns.

Run
   ``signoff sim`` of the loop bench at slow, and the 45 ns check deck alone.

Transistor run leaving lock after the pump enable
-------------------------------------------------

What failed
   The first transistor run of the two-run form at tt started 11 ps from
   the settled phase and ran to -260 ps over the ten locked cycles
   (1225 ppm, step_error_pct 54.2). With the pump off the ring ran at
   799.95 MHz, and with it enabled at 800.95 to 801.40 MHz for nearly the
   same mean vctrl.

Cause
   The start was trimmed with the pump off. The trim run at tt shows that
   the bias block and the ring's fixed share do not move when the pump is
   enabled (``ibias_ring``, ``ibias_amp``, ``iref`` and ``share_gate``
   within 0.03 mV). The pump's replica loop does. With enable low the
   ``replica`` node of ``charge_pump`` sits at 718 mV against vctrl at
   651 mV, and on enable it falls to vctrl while ``ngate`` moves by
   11.7 mV. vctrl steps up 3.7 mV in the first cycle after the enable and
   then falls to 1 mV below its start as the charge spreads into C1 and the
   sink current settles, so the ring runs slow and then fast.

Fix
   The loop bench now trims the start in a five-cycle run with the pump
   enabled and the reference at the settled phase, and places the
   reference from that run's own divided edge. At tt this gives a start
   2.7 ps from the settled phase, 0 of 7 wrong correction signs and a
   static offset of -43 ps, but the enable transient still carries the
   phase error to 131.9 ps (669 ppm, step_error_pct 35.4), so lock_phase,
   lock_frequency and model_agreement still miss. The charge pump now parks
   its output paths on the replica node while disabled, so the replica sits
   within 1.2 mV of vctrl (row pump_disabled_offset). Most of the remaining
   drift then came from the ring's bank plates, which creep after the
   release of hold (the ring's failure notes). The loop bench starts them at
   their running level and lets the transistor loop settle for 24 cycles
   before the locked cycles, and the trim run is gone. The runs are listed in
   the loop bench notes.

Run
   ``signoff sim`` of the loop bench at tt, before and after the trim run,
   and at tt, slow and fast after each later change.

Settling run at slow slewing the wrong way
------------------------------------------

What failed
   At the slow corner the settling run (band 0, vctrl 0.512 V, reference
   0.5 ns early, 2.5 us) did not settle under 100 ps. vctrl fell 9 mV in the
   first two cycles and then rose to 581 mV while the divided edge fell
   behind by up to 9.9 ns, and the loop slipped cycles until about 1.2 us.
   At 2.45 us the phase error was still -122 ps.

Cause
   Not found at the time. The note first said that the pump's net charge
   moves vctrl the wrong way once an up pulse passes about 0.6 ns, but no
   single pulse or train of pulses on the pump bench reproduces that: single
   pulses are linear within 1.5% up to 2 ns and of the right sign. A later
   review found that the pump's correction depends on its history instead.
   After a train of long pulses one way, the replica node, which takes the
   idle side's current, has moved, so short pulses the other way deliver a
   quarter to a third of their charge (design review, C5). That effect is
   not mended yet.

Fix
   None in the pump yet. The settling run was put back to 5 us, which
   settled at slow with the 2 ns start, and the bench has not been rerun
   at slow with it.

Run
   ``signoff sim`` of the loop bench at slow, 2.5 us settling run.

Transistor run read as cut short at fast
----------------------------------------

What failed
   At fast the loop bench stopped with "waveform ends at 1.25075e-06 s, before
   the expected 1.25075e-06 s" after a whole transistor run.

Cause
   The deck wrote the stop time with six significant digits, a few ps short of the
   time that the reader expects, and the run's last step happened to be 0.6 ps, less
   than that difference.

Fix
   The deck writes the stop time with nine significant digits.

Run
   ``signoff sim`` of the loop bench at fast, schematic.

Locked slope at fast
--------------------

What failed
   loop_locked_slope, the slope fitted to the ten locked cycles of the transistor run, read
   0.239 ps a cycle at fast against 0.2 (0.035 at tt and 0.023 at slow), loop bench at the
   default tolerances, schematic, CI run of commit 21c8508. The fast trace steps by up to
   1.8 ps from one cycle to the next.

Attempts
   First: the pump's output paths parked on its dump node while disabled, and the ring's off
   bank plates shorted to their nodes (the loop bench notes, Pump enable and ring plates).
   The early excursion after the enable shrank and tt and slow met the row, and fast read
   0.239.

   Second: a scratch pfd and pump deck at fast found the charge a cycle off by up to 0.8 fC
   at the default tolerances and not monotonic in phase, and ``make loop-tight`` (reltol 1e-4,
   chgtol 1e-16) on commit e5f9887 read 0.144, 0.046 and 0.094, met at every corner, for 123
   to 157 CPU minutes a corner against about 30.

   Third: ``make loop-mid`` (reltol 3e-4, chgtol 3e-16) on commit d81c4e6 read 0.159 at tt
   and 0.047 at slow for 109 and 96 CPU minutes. The fast run did not finish within 120
   minutes.

Cause
   Numerical. At tolerances that hold the pump's charge the row is met at every corner, and
   at CI's tolerances it is not at fast.

Status
   Pending. No setting was found that holds the charge within the CPU that CI has, so CI
   keeps the defaults and its figure at fast (0.239 ps a cycle) is the best at CI's cost. The
   best figure of any run is 0.094 ps a cycle at fast, from the tight run.
