Control logic
=============

The control logic (``pll_control``) brings the loop up from a cold start. It settles the
bias, picks the ring's band by counting divided edges against the reference, trims the pump
current from two counts at the ends of the lock range, closes the loop and flags lock. It
runs on the 50 MHz reference. A small register block on the host's bus clock stays readable
when the reference is missing, and its watchdog clears lock when the reference stops.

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
     - ref_clock
     - pump and phase detector enable, divider reset, ring start-up hold, bias enable
   * - locked, loss_of_lock, reference_present
     - out
     - bus_clock
     - lock, sticky loss of lock and the watchdog's reference flag
   * - calibration_done, calibration_failed
     - out
     - ref_clock
     - calibration finished, and its failure flag

All outputs are flops except divider_reset, which is the AND of a rising-edge and a
falling-edge flop (see Count windows). After reset the analog controls hold the ring, the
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
     - divider released and pump enabled on the same rising edge, lock detection runs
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
turn off two cycles before the divider is released and the pump enabled. Both happen on
one rising reference edge, so the first divided edge arrives near the next reference edge
and the phase detector sees both.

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
applied and the loop is still closed when the flag is set.

Lock detection
--------------

Lock detection runs while the pump is enabled. It divides time into windows of 32
reference cycles, with phase_ok sampled on every rising edge through a two-flop synchroniser.
A window is good when its falling-edge samples differ by exactly 32 and phase_ok was high in
every one of its cycles. Two good windows in a row set lock.

Once locked, lock clears and loss_of_lock sets when a window counts other than 32, or at
once in a cycle without phase_ok. A stopped divided clock does both. Qualification then
starts again. loss_of_lock is sticky until the host writes 1 to status bit 1.

The bus-domain watchdog watches a toggle that flips on every reference cycle. When the
synchronised toggle has not changed for 16 bus cycles, reference_present falls, locked
clears and loss_of_lock sets if lock was held. A host polling every 80 ns still reads a
running reference as present. locked stays low after the reference returns until the
reference domain has cleared its own lock flag and qualified lock again.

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

The status fields read from the reference domain are quasi-static. A read that lands while
one changes can return a mix of old and new bits, and the next read is correct.

reset_n is released through a two-flop synchroniser in the reference and bus domains. The
Gray counter takes the reference-domain reset. Its release is safe without a synchroniser
of its own, because divider_reset is asserted from reset until the first count window and
div_clock has no edges in that time. Without a reference the reference domain stays in
reset and its outputs keep their reset values.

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
     - locked 15.2 us after the enable write, band 1, code 2, counts 152 and 119
   * - logic bench in the loop model
     - ``make logic-bench``, and the ``logic`` bench of ``signoff/pll.toml``
     - failures = 0 on stand-in tables (see Logic bench)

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
       counts read back, loop closed (state 12)
   * - calibration_inside_bandB_CORNER
     - each, bands 0 and 7
     - target 1% inside the same reach
     - as above, with calibration_failed clear
   * - reference_stopped
     - tt
     - reference stopped for 2 us, 2 us after lock, status polled every 80 ns
     - lock clears, loss_of_lock sets, reference_present falls on the port and in a poll and
       returns, loss_of_lock is still set 5 us after the return and clears when 1 is written
       to status bit 1
   * - divided_stopped
     - tt
     - divided clock stopped for 2 us, 2 us after lock
     - as reference_stopped, with reference_present high throughout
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
   * - lead_lag
     - tt
     - one reference edge moved late (the divided edge leads) or early (it lags), by 0.5 ns
       and by 3 ns
     - a 3 ns lead or lag clears lock within 200 ns, a 0.5 ns one does not, and lead and lag
       clear it within two reference cycles of each other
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

A 3 ns lag clears lock one reference cycle later than a lead. With the divided edge early,
phase_ok falls before the moved reference edge and is sampled on it. With the reference edge
early, phase_ok falls 1 ns after it and is sampled one cycle later.

The ring_latch cases stand for the second design review (S1). A band switch of the running
ring stops it in the model, and only a ring_hold starts it again, so calibration succeeds
only if ring_hold is asserted around every band change.

Results
~~~~~~~

The results below come from ``signoff sim signoff/pll.toml logic`` on the three tables
that ``make tables`` wrote from the schematic blocks of the final ring (loop model, schematic).

.. list-table::
   :header-rows: 1
   :widths: 25 10 65

   * - Case
     - Result
     - Seen
   * - cold start at tt, N = 12 to 16
     - pass
     - bands 3, 2, 2, 1 and 0, codes 1, 0, 1, 1 and 0, lock 15.25 to 17.25 us (band 0
       counted at N = 16)
   * - cold start at slow, N = 12 to 16
     - pass
     - bands 1, 0, 0, 0 and 0, code 1, lock 15.95 to 17.25 us
   * - cold start at fast, N = 12 to 16
     - pass
     - bands 6, 5, 4, 4 and 3, code 0, lock 15.25 us
   * - calibration beyond and inside band 0
     - pass
     - targets 1069.1 and 1027.6 MHz at tt, 850.9 and 817.8 at slow, 1360.5 and 1307.7 at
       fast; flag set beyond and clear inside
   * - calibration beyond and inside band 7
     - pass
     - targets 347.7 and 361.8 MHz at tt, 259.8 and 270.3 at slow, 469.2 and 488.1 at fast;
       inside band 7 at fast the counts are 189 and 126, a difference of 63 against the 65
       above which no code holds the gain
   * - reference_stopped
     - pass
     - lock, loss_of_lock and reference_present change 180 ns after the stop; the loop does
       not relock within 5 us after the return, which the case does not judge (design
       review C11, pending)
   * - divided_stopped
     - pass
     - lock and loss_of_lock change 100 ns after the stop; no relock within 5 us after the
       return, not judged either
   * - host_polling
     - pass
     - 241 polls every 80 ns, all present from 0.28 us
   * - divided_skew
     - pass
     - 25 skews, lock held, trim counts 166 and 115 against 166 and 115 edges
   * - lead_lag
     - pass
     - 3 ns lead cleared lock in 65 ns and 3 ns lag in 85 ns, 0.5 ns held both ways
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

The bench gives failures = 0, and the whole ``logic`` command (reset test and bench) takes
about 3 s of CPU.

The planted fault ``tests/faults/gray_count_rising_edge.patch`` moves the Gray samples of
``divided_count`` to the rising reference edge, the failing design of the second design review
(S3). On the same tables it gives failures = 22 (the bench binary on a patched copy). The
search and trim counts read one low, which fails the count check in nine of the fifteen cold
starts and moves the band at tt, N = 14 and at fast, N = 15; at slow, N = 12 to 14 lock is
lost within 3 us. In divided_skew the jitter of the logic's copy puts divided edges on both
sides of the sampling edge, and lock is lost at 23.9 us. Four of the six trim_phase cases
read a count below the window's floors.
