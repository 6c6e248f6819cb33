Control logic
=============

The control logic (``pll_control``) brings the loop up from a cold start. It settles the
bias, picks the ring's band by counting divided edges against the reference, trims the pump
current from two counts at the ends of the lock range, closes the loop and flags lock. It
runs on the 50 MHz reference. In lock it stops the pump within one divided period of a
lost reference or divided clock, so C1 holds vctrl, and it re-arms the loop when the clock
returns. A small register block on the host's bus clock stays readable when the reference
is missing, and its watchdog clears lock when the reference stops.

The logic is synthesisable SystemVerilog under ``rtl/``, one module a file. Every flop has
an asynchronous low-active reset whose release is synchronised to its own clock.

Modules
-------

.. list-table::
   :header-rows: 1

   * - Module
     - Clock
     - Content
   * - pll_control
     - all
     - top, reset synchronisers, host settings into the reference domain, reference heartbeat
   * - sequencer
     - ref_clock
     - calibration and lock sequence, count windows, analog control outputs
   * - band_search
     - ref_clock
     - three-bit successive approximation and the nearest-band rule
   * - gain_trim
     - ref_clock
     - trim counts, pump code and the calibration failure flag
   * - divided_count
     - div_clock, ref_clock
     - free-running Gray counter of divided edges, sampled in the reference domain
   * - lock_detect
     - ref_clock
     - lock qualification and loss of lock
   * - holdover
     - ref_clock, div_clock
     - Gray count of reference edges, and the flag that stops the pump when it stops
   * - registers
     - bus_clock
     - host registers, reference watchdog, status from the reference domain
   * - synchroniser, reset_synchroniser
     - any
     - two-flop synchronisers for data and for reset release

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Domain
     - Function
   * - ref_clock
     - in
     - clock
     - 50 MHz reference, the logic clock
   * - div_clock
     - in
     - clock
     - divided clock from the divider
   * - phase_ok
     - in
     - ref_clock
     - from the phase detector, high when up and down are both low 1 ns after the reference edge
   * - reset_n
     - in
     - async
     - power-on reset, low active
   * - bus_clock
     - in
     - clock
     - host bus clock, 100 MHz
   * - bus_select, bus_enable, bus_write, bus_address[3:0], bus_write_data[7:0]
     - in
     - bus_clock
     - APB-like host bus
   * - bus_read_data[7:0]
     - out
     - bus_clock
     - read data, valid in the access phase
   * - band[2:0]
     - out
     - ref_clock
     - band0 to band2 of the ring
   * - code[1:0]
     - out
     - ref_clock
     - pump code0 and code1
   * - p[2:0], s[2:0]
     - out
     - ref_clock
     - program and swallow counts, N = 4p + s
   * - force_low, force_mid, force_high, ladder_enable
     - out
     - ref_clock
     - trim ladder taps at 0.20, 0.325 and 0.45 vdd onto cap_top, and the ladder itself
   * - pump_enable, divider_reset, ring_hold, bias_enable
     - out
     - ref_clock, div_clock
     - pump enable (the phase detector runs free), divider reset, ring start-up hold, bias
       enable
   * - locked, loss_of_lock, reference_present
     - out
     - bus_clock
     - lock, sticky loss of lock and the watchdog's reference flag
   * - calibration_done, calibration_failed
     - out
     - ref_clock
     - calibration finished, and its failure flag

All outputs are flops except divider_reset, which is the AND of a rising-edge and a
falling-edge flop (see Count windows), and pump_enable, which is the AND of a reference-domain
flop and the divided-clock flag of the holdover module (see Holdover). After reset the analog controls hold the ring, the
divider and the pump off (ring_hold and divider_reset high, every enable and force low),
with band 4, code 2 and N = 16.

Calibration and lock sequence
-----------------------------

Writing 1 to control.enable starts the sequence below. The cycles are reference cycles of
20 ns. States are the numbers read from the state register.

.. list-table::
   :header-rows: 1

   * - Step
     - State
     - Action
     - Cycles
     - Time
   * - bias
     - 1
     - bias_enable, ladder_enable and force_mid on (cap_top at 0.325 vdd), ring and divider held
     - 25
     - 0.50 us
   * - ring start
     - 2
     - ring_hold released, ring settles
     - 26
     - 0.52 us
   * - search trial, three times
     - 3, 4, 5, 6
     - set the trial band inside a ring hold, settle, count divided edges for 32 cycles
     - 68 each
     - 4.08 us
   * - band 0 count
     - 3, 4, 5, 6
     - only when no trial counted 32 or more
     - 68
     - 1.36 us
   * - final band
     - 3, 4, 5
     - set the chosen band inside a ring hold, settle
     - 33
     - 0.66 us
   * - trim low
     - 7, 6
     - force_low (0.20 vdd), settle 25 cycles, count 128 cycles
     - 156
     - 3.12 us
   * - trim high
     - 8, 6
     - force_high (0.45 vdd), settle 25 cycles, count 128 cycles
     - 156
     - 3.12 us
   * - check
     - 9
     - code chosen, calibration_done and calibration_failed set
     - 2
     - 0.04 us
   * - close
     - 10, 11
     - force_mid for 25 cycles, then forces and ladder off for 2 cycles
     - 27
     - 0.54 us
   * - run
     - 12
     - divider released, pump enabled on the next rising edge, lock detection runs
     - until disabled
     - 
   * - holdover
     - 13
     - pump off, divider running, until the divided clock has run for two cycles, then
       back to state 11
     - 
     - 
   * - failed
     - 14
     - after a failed check, pump off, force_mid and the ladder on, divider held
     - until disabled
     - 

Calibration takes 12.58 us from the start of the bias step to the run state, or 13.94 us
when band 0 must be counted. With the architecture's 3.0 us for acquisition and 1.3 us for
the lock flag, lock comes 16.9 us after enable, or 18.2 us with the band 0 count, against
the 20 us limit of the specification. The architecture (Calibration and lock sequence) budgets 11.2 us for the
calibration steps. The difference is the 0.5 us that every band change now waits after the
ring is released.

Every band change, the final choice included, takes place inside a ring hold. ring_hold
rises one cycle before the band outputs change and falls four cycles after them (a hold of
100 ns). The next count window opens 25.5 cycles (510 ns) after ring_hold falls, so no
count starts within 0.5 us of a ring release. The divider stays in reset through the hold
and the settling time.

The pump stays off while any force is on. In the close step the forces and the ladder
turn off two cycles before the divider is released. The phase detector runs free, and its
up has been set by every reference edge since the divider was held. The first divided edge
comes about one cycle after the release and clears it, so the pump is enabled on the rising
reference edge before that divided edge, one cycle after the release, and its first pulse is
the phase error of that edge pair. A pump enabled with the release would sink for the whole
first cycle (8.6 mV on C1 at code 2, and about 0.1 V across R for 20 ns).

In manual mode (control.manual set when enable is written) the band search and the trim
are skipped. The band and code registers are applied after the ring start step, the band
inside a ring hold, and the sequence goes on to the close step. calibration_done stays low
in manual mode.

Writing 0 to control.enable returns the sequencer to idle (state 0) on the next reference
cycle, with bias, ladder, forces and pump off, ring_hold and divider_reset asserted and lock
cleared. A loss of lock is not flagged for this. calibration_done, calibration_failed and
the trim counts keep their values until the next start. The ratio register is taken into p
and s only in the idle and bias states, so a new ratio applies from the next start.

When the watchdog finds the reference missing during calibration, the counts of the
interrupted window are void, so the sequence starts again from the bias step once the
reference returns.

Count windows
-------------

The divided clock drives a free-running 9-bit Gray counter. Its value is sampled by two flops
on the falling reference edge and converted to binary on the rising edge. A count over a
window is the difference of two samples, and a stopped divider reads as no edges.

For a search or trim count the divider is held in reset until the falling edge that opens
the window, and the window closes on the falling-edge sample exactly 32 or 128 cycles later.
The divider starts from reset, so the count is the floor of the divided frequency times the
window, less the divider's own delay from release to first edge. The two trim counts are
therefore floors over the same window, and their difference is good to one count. Counts
saturate at 255.

Band search
-----------

The bands slow as the band code rises. The search tries bits 2, 1 and 0 in turn at
0.325 vdd and keeps a bit when its trial counts 32 or more. The result r is the slowest
band that still reaches the target. The last accepted trial is band r and the last rejected
trial is band r + 1, so both counts are known without another window. Whichever of the two
counts is nearer 32 is kept, the faster band on a tie. If no trial was accepted, band 0 has
not been counted, and it is counted once and compared with band 1. If no trial was rejected,
band 7 is kept.

Gain trim
---------

The counts at 0.20 vdd (count_low) and 0.45 vdd (count_high) give the difference
D = count_low - count_high, which is positive because the ring slows as vctrl rises. Over
128 reference cycles D = -Kvco / N x 0.25 vdd x 128 / 50 MHz, so D measures Kvco/N directly.
The pump current Icp scales with vdd like the 0.25 vdd step, so the loop gain
Icp R Kvco/N is proportional to Icp D at every supply, corner and N.

The target is the architecture's typical point: Kvco = -440 MHz/V at 800 MHz and N = 16,
which gives D = 31.7 at 1.8 V, with code 2 (12.0 uA). The code chosen is the one whose
Icp D lies nearest 12.0 uA x 31.7 on a log scale. The boundaries lie where two neighbouring
codes are equally far off, at D = 380 / sqrt(Icp(c) Icp(c+1)) with Icp in uA, which is 27.4,
36.6 and 49.0. The code range ends where the nearest code is more than half a code step
(a factor of sqrt(1.34)) off the target, at D = 20.4 with code 3 and D = 65.7 with code 0.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Default
     - Rule
   * - CODE3_BELOW
     - 28
     - code 3 (16.1 uA) when D < 28
   * - CODE2_BELOW
     - 37
     - code 2 (12.0 uA) when 28 <= D < 37
   * - CODE1_BELOW
     - 49
     - code 1 (9.0 uA) when 37 <= D < 49, code 0 (6.7 uA) from 49
   * - DIFFERENCE_MIN
     - 21
     - calibration fails when D < 21
   * - DIFFERENCE_MAX
     - 65
     - calibration fails when D > 65
   * - TARGET_COUNT
     - 128
     - calibration fails when count_low < 128 or count_high > 128

The five threshold parameters are parameters of gain_trim and are passed down from
parameters of the same names on pll_control. The loop model and any change of pump sizes can
override them there (for example ``verilator -GCODE3_BELOW=27``).

calibration_failed is judged from the trim counts alone. A count below 128 at 0.20 vdd
means that the ring cannot reach the target even at the fast end of the lock range, and a
count above 128 at 0.45 vdd means that it cannot slow down to it. The nearest code is still
applied, but the loop is not closed. The sequencer stops in state 14 with the pump off and
force_mid and the ladder on, so cap_top and vctrl stay at 0.325 vdd and the ring runs at the
middle of the chosen band. A closed loop would drive vctrl beyond the lock range towards a
rail, where the pump's current sources leave saturation and neither the pump nor the ring
has been characterised, and any lock flag there would mean nothing. For example, at slow with
a 60 MHz reference and N = 16 the loop closed with the flag ran vctrl to 0.156 V, 186 mV
below the range, and reported lock. Lock is never reported while calibration_failed is set
(the lock detector only runs in state 12, and the bus-domain lock flag is also gated by the
flag). The host reads the flag, band, code and counts and can start again with another ratio.

Lock detection
--------------

Lock detection runs in the run state once the pump is enabled. It divides time into windows
of 32 reference cycles, with phase_ok sampled on every rising edge through a two-flop
synchroniser. A window is good when its falling-edge samples differ by exactly 32 and
phase_ok was high in every one of its cycles. Two good windows in a row set lock.

Once locked, lock clears and loss_of_lock sets when a window counts other than 32, or at the
third cycle without phase_ok (BAD_CYCLES of lock_detect) where each followed the previous one
within 32 cycles. A holdover (see Holdover) also clears lock and sets loss_of_lock.
Qualification then starts again. loss_of_lock is sticky until the host writes 1 to status
bit 1.

Cycles without phase_ok are counted because their number after one disturbance depends on
the phase detector's analog delays. phase_ok is the AND of two flops that sample up and down
one sample delay after the reference edge and after the divided edge, and each holds its
sample until its own next edge. A reference edge moved late by more than the sample delay
less the reset pulse (0.77 ns at tt, 1.07 ns at slow and 0.53 ns at fast, from the
tables' pfd_sample_delay_s and pfd_reset_s) is therefore seen in two cycles, and an early one
in at most one. With lock cleared at the first such cycle, as before, one moved edge cleared
lock from 0.7 ns at tt, 0.9 ns at slow and 0.5 ns at fast. Counting to three, one moved edge
clears lock only when the loop's own answer to it adds a third cycle. A lasting phase error
beyond the same window still clears lock within three cycles.

.. list-table:: Lock detector tolerance (logic bench, lead_lag cases)
   :header-rows: 1

   * - Disturbance
     - tt
     - slow
     - fast
   * - one reference edge late (divided edge leads), smallest that clears lock
     - 7.50 ns
     - none up to 8 ns
     - 4.75 ns
   * - one reference edge early (divided edge lags), smallest that clears lock
     - 7.75 ns
     - none up to 8 ns
     - 4.50 ns
   * - lasting phase error beyond which every cycle lacks phase_ok
     - 0.77 ns
     - 1.07 ns
     - 0.53 ns
   * - step of the reference phase by 3 ns late or early, lock cleared after
     - 105 ns, 85 ns
     - 105 ns, 85 ns
     - 105 ns, 85 ns

One moved edge of 2 ns or less never clears lock at any corner, and any lasting error of
more than 1.1 ns does.

The bus-domain watchdog watches a toggle that flips on every reference cycle. When the
synchronised toggle has not changed for 16 bus cycles, reference_present falls, locked
clears and loss_of_lock sets if lock was held. A host polling every 80 ns still reads a
running reference as present. locked stays low after the reference returns until the
reference domain has cleared its own lock flag and qualified lock again. reference_present
and the watchdog serve the status only. The pump is stopped long before them, because the
watchdog needs about 190 ns to see a stop, and a pump sourcing for that time would move
vctrl by 54 to 130 mV.

Holdover
--------

In lock, the pump stops within one divided period of the last reference edge or the last
divided edge, and C1 holds vctrl until the clock returns.

A missing reference is found in the divided-clock domain, because the reference domain has
no clock then. The holdover module counts reference edges in a 2-bit Gray code. On every
falling divided edge it samples that count and the lock flag, half a cycle away from the
reference edge in lock, and on the rising edge it compares the last two samples. Equal
samples mean that no reference edge came in a whole divided period, and the flag
reference_missing sets and gates pump_enable off at once. After the last reference edge the
next divided edge sets the phase detector's down, and the one after it stops the pump, so
the pump sources for one divided period (5.9 mV on C1 at tt, code 0). The flag is cleared
only with the divider (divider_reset is its asynchronous reset), and the reference domain
sees it through a two-flop synchroniser when the reference runs again.

A missing divided clock is found in the reference domain. When the last two falling-edge
samples of the divided Gray count are equal, no divided edge came in a whole reference
cycle, and the sequencer leaves the run state on that rising edge with the pump off.

Both checks run only while lock is set. Before lock the phase detector's frequency
detection works through cycle slips, which look like a missing clock for one cycle, and a
check that stopped the pump there would stall the acquisition.

The holdover state (13) keeps the pump off and lets the divider run. Once the divided clock
has counted in two cycles in a row, the sequencer goes to the release state (11), which
resets the divider and the holdover flag, and then to the run state, where the pump is
re-armed as in the close step. The phase detector's up, set by the returned reference, is
cleared by the first divided edge after the release, and the pump starts one cycle after the
release. Lock returns after its two windows, with no new calibration. The watchdog's restart
event, which starts the calibration again when it comes during the bias, search or trim
steps, also leads from the run state to the holdover state.

.. list-table:: Holdover in the logic bench (N = 16, loss 2 us after lock)
   :header-rows: 1

   * - Loss
     - tt
     - slow
     - fast
   * - reference stopped for 0.5, 2 or 5 us: vctrl moved, relock after the return
     - 5.9 mV, 2.12 us
     - 6.0 mV, 2.12 us
     - 8.4 mV, 2.12 us
   * - divided clock stopped for 2 us
     - 5.6 mV, 2.06 us
     - 5.6 mV, 2.06 us
     - 8.2 mV, 2.08 us
   * - reference stuck high or low, 5 us
     - 4.5 or 5.9 mV
     - 4.5 or 6.0 mV
     - 6.3 or 8.4 mV

vctrl is taken every 50 ns from 300 ns after the stop, once the pulse across R has decayed,
against its value at the stop. The figures do not depend on the length of the loss. Lock
must return within 3 us of the clock's return, and vctrl must move by less than 20 mV.
While the pump sources in that one period, vctrl itself rises by up to about 85 mV across R,
and at slow the divided clock's loss takes it 50 mV below the pump table for 12 ns.

Register map
------------

The bus is APB-like. A transfer is a setup cycle (bus_select high, bus_enable low) followed
by an access cycle (bus_enable high). Writes take effect at the end of the access cycle.
Read data is captured at the end of the setup cycle and held on bus_read_data through the
access cycle. Unused bits read 0, writes to read-only registers are ignored, and addresses
0x8 to 0xF read 0.

.. list-table::
   :header-rows: 1

   * - Address
     - Name
     - Access
     - Reset
     - Bits
   * - 0x0
     - control
     - rw
     - 0x00
     - bit 0 enable, bit 1 manual
   * - 0x1
     - ratio
     - rw
     - 0x10
     - bits 4:0 N, 12 to 31 (a write below 12 is ignored), p = N / 4 and s = N mod 4
   * - 0x2
     - status
     - ro, bit 1 write 1 to clear
     - 0x00
     - bit 0 locked, bit 1 loss_of_lock, bit 2 reference_present, bit 3 calibration_failed,
       bit 4 calibration_done
   * - 0x3
     - band
     - rw
     - 0x04
     - bits 2:0, written as the manual band and read back from the band outputs
   * - 0x4
     - code
     - rw
     - 0x02
     - bits 1:0, written as the manual code and read back from the code outputs
   * - 0x5
     - count_low
     - ro
     - 0x00
     - trim count at 0.20 vdd (128-cycle window, saturates at 255)
   * - 0x6
     - count_high
     - ro
     - 0x00
     - trim count at 0.45 vdd
   * - 0x7
     - state
     - ro
     - 0x00
     - bits 3:0 sequencer state (see Calibration and lock sequence)

Clocks and crossings
--------------------

The three clocks are unrelated: ref_clock (20 ns), div_clock (at most 11 ns during the
search) and bus_clock (10 ns). Every path between them goes through one of the crossings
below, so the flow must treat the clocks as asynchronous to each other. Inside the
reference domain the falling-edge flops (the Gray samples and the divider release) give
half-cycle paths of 10 ns.

.. list-table::
   :header-rows: 1

   * - Signal
     - From
     - To
     - Method
   * - divided edge count
     - div_clock
     - ref_clock
     - Gray counter, two flops on the falling edge
   * - phase_ok
     - phase detector
     - ref_clock
     - two flops
   * - enable, manual, ratio, manual band and code
     - bus_clock
     - ref_clock
     - two flops a bit, used 25 cycles or more after enable is seen
   * - reference heartbeat
     - ref_clock
     - bus_clock
     - toggle, two flops and a change detector
   * - loss of lock event
     - ref_clock
     - bus_clock
     - toggle, two flops and a change detector
   * - reference lost event
     - bus_clock
     - ref_clock
     - toggle, seen when the reference runs again
   * - lock, calibration flags, band, code, counts, state
     - ref_clock
     - bus_clock
     - two flops a bit
   * - reference edge count, lock flag
     - ref_clock
     - div_clock
     - 2-bit Gray count and a level, one flop on the falling edge, judged on the rising edge
   * - reference missing
     - div_clock
     - ref_clock
     - two flops, while the flag itself gates pump_enable directly

The status fields read from the reference domain are quasi-static. A read that lands while
one changes can return a mix of old and new bits, and the next read is correct.

reset_n is released through a two-flop synchroniser in the reference and bus domains. The
Gray counter takes the reference-domain reset. Its release is safe without a synchroniser
of its own, because divider_reset is asserted from reset until the first count window and
div_clock has no edges in that time. The holdover flag takes the same reset and, in
addition, divider_reset, and is released the same way. Without a reference the reference
domain stays in reset and its outputs keep their reset values (the loop model shows this
with a reference stuck high or low from time zero: band 4, code 2, ring_hold set, pump
off).

Verification
------------

.. list-table::
   :header-rows: 1

   * - Check
     - Command
     - Result
   * - lint
     - ``make rtl-lint`` (``verilator --lint-only -Wall`` and Yosys ``synth``)
     - clean, one waiver in ``rtl/lint.vlt`` for the unused write data bits 7:5
   * - reset test
     - ``make logic-reset``, and the ``logic`` bench of ``signoff/pll.toml``
     - reset_unknowns = 0
   * - the reset test on planted copies
     - ``pytest tests/logic``
     - 1 unknown bit with reference_present unconnected, 3 with the band register unreset
   * - cold start
     - ``pytest tests/logic`` (``tests/logic/sequence_test.sv``)
     - locked 15.26 us after the enable write, band 1, code 2, counts 152 and 119
   * - logic bench in the loop model
     - ``make logic-bench``, and the ``logic`` bench of ``signoff/pll.toml``
     - failures = 0 on the tt, slow and fast tables (see Logic bench)

The reset test (``tests/logic/reset_test.sv``, Icarus with ``-g2012``) holds every input at
a defined value, asserts reset_n, and reads every output bit once in reset before any clock
edge and once 400 ns after the release. It prints ``reset_unknowns``, the number of output
bits that were x or z at either point. The planted copies are made by the patches in
``tests/logic/`` and confirm that the test counts an undriven output and a flop without reset.

The cold start runs ``pll_control`` against a behavioural ring, divider, phase detector,
pump and filter written in the testbench (bands 1.05 GHz / 1.1^b at 0.20 vdd,
d ln f / dV = -0.55 /V, R = 25 kOhm, C1 = 20 pF, N = 16). Its lock time is a figure of that
testbench loop, not of the loop model or the transistors. It checks that no count opens
within 0.5 us of a ring release, that both trim counts are the floors of the divided
frequency over 128 cycles, that the code is the one nearest the gain target, and that lock
holds for 5 us.

Logic bench
-----------

The logic bench (``model/logic_bench.cpp``) runs the Verilated ``pll_control`` inside the
event engine of the loop model. The logic's outputs set the ring, pump, ladder and divider of
the model, and the divided clock and phase_ok of the model's loop come back to the logic.
``make logic-bench`` builds it into ``build/model/logic_bench``. The ``logic`` bench of
``signoff/pll.toml`` (``scripts/logic.py``) runs the reset test, rebuilds the logic bench when
the logic or the model has changed, runs it and prints ``failures``, the number of failed
checks. The bench prints a line ``case NAME: pass`` or ``case NAME: miss`` for every case,
with what was seen in parentheses, and a missed case counts each of its failed checks.

The bench has no corner of its own. It runs on the oscillator and pump tables of the tt, slow
and fast corners in ``tests/cases/loop_parameters_CORNER.txt``, which ``make tables`` writes
from the block benches, and it fails when one of them is missing. Every case starts from
reset, and the host writes the ratio and then control.enable from 200 ns. N is 16 and the
reference 50 MHz unless the table says otherwise. Lock time runs from the end of the enable
write to the rise of locked.

.. list-table::
   :header-rows: 1
   :widths: 18 12 35 35

   * - Case
     - Tables
     - Stimulus
     - Checks
   * - cold_start_CORNER_nN
     - each, N = 12 to 16
     - cold start
     - calibration_done set and calibration_failed clear, lock within 20 us and held for 3 us,
       band, trim counts and code as expected from the table
   * - calibration_beyond_bandB_CORNER
     - each, bands 0 and 7
     - reference scaled so that the target lies 3% above the reach of band 0 at 0.20 vdd, or
       3% below that of band 7 at 0.45 vdd
     - calibration_failed set, the end band kept, the code that the thresholds give for the
       counts read back, loop left open (state 14, pump off), lock never set in 10 us (scaled
       with the reference period)
   * - calibration_inside_bandB_CORNER
     - each, bands 0 and 7
     - target 1% inside the same reach
     - flag clear, band and code as above, loop closed (state 12)
   * - range_edge_bandB_CORNER
     - each, bands 0 and 7
     - target 1% beyond the reach of band 1 at 0.20 vdd, or of band 6 at 0.45 vdd, which only
       the end band reaches
     - calibration succeeds in the end band, lock within 20 us and held for 3 us (both scaled
       with the reference period)
   * - reference_stopped_LENGTH_CORNER
     - each, 500 ns, 2 us and 5 us
     - reference stopped 2 us after lock, status polled every 80 ns from 0.5 us before the
       stop to 0.5 us after the return
     - vctrl moves by less than 20 mV during the stop, lock clears, loss_of_lock sets, lock
       returns within 3 us of the return, loss_of_lock is still set 5 us after the return
       and clears when 1 is written to status bit 1 with lock held, and reference_present
       falls on the port and in a poll and returns
   * - divided_stopped_CORNER
     - each
     - divided clock stopped for 2 us, 2 us after lock
     - as reference_stopped, with reference_present high throughout
   * - reference_stuck_high_CORNER, reference_stuck_low_CORNER
     - each
     - reference stuck high (or low) from halfway into its high (or low) half cycle, 2 us
       after lock, and never back
     - vctrl moves by less than 20 mV in 5 us, lock clears, reference_present falls, status
       reads loss_of_lock without lock, pump off
   * - host_polling
     - tt
     - status polled every 80 ns from reset until 2 us after lock
     - every poll from the first one that reads the reference present reads it present
   * - divided_skew
     - tt
     - the logic's copy of the divided edge with 100 ps rms jitter, moved from 3 ns early to
       3 ns late in steps of 0.25 ns, each held for two lock windows
     - lock held throughout, each trim count within one of the divided edges that reached the
       logic in its window
   * - lead_lag_CORNER
     - each
     - single reference edges moved late (the divided edge leads) and early (it lags), from
       0.25 ns in steps of 0.25 ns up to 8 ns until one clears lock, then steps of the
       reference phase by 3 ns late and back
     - no single edge of 2 ns or less clears lock, each step clears it within 200 ns, lead
       and lag steps within two reference cycles of each other, lock returns after the last
   * - trim_phase_CORNER, trim_phase_reversed_CORNER
     - each
     - reference chosen so that the window at 0.20 vdd holds about k + 0.95 divided cycles
       and the window at 0.45 vdd about m + 0.05, or the reverse
     - each count within the two floors of its window: no more than its divided cycles less
       the divider delay plus 1/N, and more than its divided cycles less the delay and one count, difference
       within one count of the exact one, code within one step of the ideal
   * - ring_latch_CORNER
     - each
     - a ring that stops when its band changes while it runs and starts again only after
       ring_hold
     - calibration succeeds, no band change with the ring running, band as expected, lock
       within 20 us

The expected band and code come from the table's frequencies at the ladder's tap voltages.
A count is the floor of the divided cycles in its window less the divider delay, and the
ring's phase at the release can add up to 1/N of a cycle, so each window has at most two
possible counts. The bench accepts any band, count or code that the search and trim rules
give for one of them. The trim_phase cases take the exact divided cycles of each window from
the ring phase of the engine at the two falling edges that bound it. These are the worst
divider phases of the design review (finding 7), where a free-running divider reads one
window a count low and the other a count high.

The pfd and the logic take separate copies of the divided edge in the engine. An early
logic edge is made by delaying the pfd's copy, which the loop answers by moving the ring
earlier, and a late one by delaying the logic's own copy. Steps of 0.25 ns keep the pfd's
phase error inside the phase_ok window, so the sweep alone never clears lock. In lock a
window that counts other than 32 clears lock, so a lock held through the sweep shows that
every window counted exactly.

A lead step clears lock one reference cycle later than a lag step. A late reference edge
leaves the divided-edge sample of phase_ok low for a whole cycle, and the early one lets it
recover at the next divided edge, so the two count their cycles in a different order.

Every case also judges the model itself. The engine records where the pump table is used
beyond its points while current flows and the oscillator table while the ring runs, and the
case prints how far and for how long (``model beyond its tables by ...``). A run more than
0.05 vdd beyond a table, or longer than 1 us beyond it, is void and misses (see the loop
model notes, Event engine). The calibration_inside cases are judged up to calibration_done,
because a lock 1% inside the range overshoots the pump table in its acquisition.

The ring_latch cases stand for the second design review (S1). A band switch of the running
ring stops it in the model, and only a ring_hold starts it again, so calibration succeeds
only if ring_hold is asserted around every band change.

Results
~~~~~~~

The results below come from the model, ``signoff sim signoff/pll.toml logic --out
/tmp/logic_run`` on commit 637b9d0, on the three tables that ``make tables`` wrote from the
schematic blocks (loop model, schematic).

.. list-table::
   :header-rows: 1
   :widths: 25 10 65

   * - Case
     - Result
     - Seen
   * - cold start at tt, N = 12 to 16
     - pass
     - bands 3, 2, 2, 1 and 0, codes 1, 0, 1, 1 and 0, lock 15.35 to 17.35 us (band 0
       counted at N = 16)
   * - cold start at slow, N = 12 to 16
     - pass
     - bands 1, 0, 0, 0 and 0, code 1, lock 14.65 to 17.35 us
   * - cold start at fast, N = 12 to 16
     - pass
     - bands 6, 5, 4, 4 and 3, code 0, lock 15.35 us
   * - calibration beyond band 0 and band 7
     - pass
     - targets 1069.1 and 347.7 MHz at tt, 850.9 and 259.8 at slow, 1360.5 and 469.2 at fast;
       status 0x1c (failed, done, reference present), state 14, nearest code kept, no lock
   * - calibration inside band 0 and band 7
     - pass
     - targets 1027.6 and 361.8 MHz at tt, 817.8 and 270.3 at slow, 1307.7 and 488.1 at fast;
       flag clear, state 12; inside band 7 at fast the counts are 189 and 126, a difference of
       63 against the 65 above which no code holds the gain
   * - range edge, band 0
     - pass
     - targets 923.1, 718.0 and 1202.6 MHz at tt, slow and fast (band 1 reaches 914.0, 710.9
       and 1190.7), band 0, lock 14.45, 18.55 and 11.55 us at references of 57.7, 44.9 and
       75.2 MHz
   * - range edge, band 7
     - pass
     - targets 379.8, 285.7 and 507.9 MHz (band 6 reaches 383.6, 288.6 and 512.9), band 7,
       lock 33.45, 42.75 and 25.05 us at references of 23.7, 17.9 and 31.7 MHz; the
       acquisition runs 13, 8 and 31 mV beyond the pump table for 46, 18 and 114 ns
   * - reference_stopped, 500 ns, 2 us and 5 us
     - pass
     - vctrl moved 5.9, 6.0 and 8.4 mV at tt, slow and fast, the same for every length; lock,
       loss_of_lock and reference_present change 180 ns after the stop; relock 2.12 us after
       the return at every corner and length
   * - divided_stopped
     - pass
     - vctrl moved 5.6, 5.6 and 8.2 mV; lock and loss_of_lock change 80 ns after the stop;
       relock 2.06, 2.06 and 2.08 us after the return; at slow the pump's sink pulse takes
       vctrl 50 mV below the pump table for 12 ns
   * - reference stuck high and low
     - pass
     - vctrl moved 4.5 and 5.9 mV at tt, 4.5 and 6.0 at slow, 6.3 and 8.4 at fast in 5 us;
       lock cleared 180 ns after, status 0x12, pump off
   * - host_polling
     - pass
     - 242 polls every 80 ns, all present from 0.28 us
   * - divided_skew
     - pass
     - 25 skews, lock held, trim counts 166 and 115 against 166 and 115 edges
   * - lead_lag at tt, slow and fast
     - pass
     - see the lock detector tolerance table (Lock detection)
   * - trim_phase at tt, slow and fast
     - pass
     - windows 149.95 and 104.08, 135.95 and 97.07, 152.95 and 102.26 read as their floors,
       codes 1, 1 and 0 (ideal)
   * - trim_phase_reversed at tt, slow and fast
     - pass
     - windows 163.05 and 112.95, 133.05 and 95.00, 154.05 and 102.99 read 163 and 112, 133
       and 94, 154 and 103 (the last 1/N early, see the measurement failure notes), codes
       0, 1 and 0 (ideal)
   * - ring_latch at tt, slow and fast
     - pass
     - 4, 4 and 3 band changes, none with the ring running, bands 0, 0 and 3

The bench gives failures = 0 over 66 cases, and the whole ``logic`` command (reset test and
bench) takes about 5 s of CPU. Lock comes one reference cycle later than before the pump
started one cycle after the divider's release.

Two planted faults of ``signoff/pll.toml`` must fail the bench. Each was checked on a
copy of the project at commit 637b9d0 (``patch -p1``, ``make logic-bench``, then
``python3 scripts/logic.py``).

``tests/faults/gray_count_rising_edge.patch`` moves the Gray samples of ``divided_count`` to
the rising reference edge, the failing design of the second design review (S3). It printed
failures = 34. The search and trim counts read one low, which fails the count check in eight
of the fifteen cold starts and moves the band at tt, N = 14 and at fast, N = 15. At slow,
N = 12 to 14 lock is lost within 3 us. In divided_skew the jitter of the logic's copy puts
divided edges on both sides of the sampling edge, and lock is lost at 24.2 us. Four of the
six trim_phase cases read a count below the window's floors. lead_lag and divided_stopped
miss at every corner (at slow the divided clock's loss takes vctrl 101 mV beyond the pump
table, which voids the run), and range_edge_band0_tt loses lock.

``tests/faults/never_relock.patch`` keeps lock_detect from qualifying lock again once it has
been lost. It printed failures = 32: every reference_stopped and divided_stopped case misses
its relock and the lock after the write, and every lead_lag case misses a step and its final
lock. The cold starts still pass.
