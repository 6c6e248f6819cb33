Design review
=============

The plan was reviewed before design work began, and the faults found were fixed in the
plan. Each row gives the failing case, its severity, the fix, and the test or run that
covers it. Where that run does not exist yet, the row says so and the item stands in the
pending list of the sign-off (``signoff/pending``).

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - A pfet_01v8 source on vctrl is nearly off over the lock range, because its
       threshold is about -0.8 V short and -1 V long, so Kvco falls to a few percent of
       the trim secant above about 0.55 vdd.
     - high
     - The vctrl source is pfet_01v8_lvt with res_high_po degeneration, and the lock range
       is 0.20 to 0.45 vdd.
     - The vco bench prints the local d ln f / dV at the bottom, middle and top of the lock
       range in every band, at every corner. At tt it runs from -0.20 to -0.25 /V at the
       bottom to -0.74 to -0.95 /V at the top, so the gain is not within the planned 16%
       (listed as pending). The crossings run is not yet made.
   * - 2
     - The stated f-3dB was wrong. R 25 kOhm, C1 20 pF, C2 1 pF, Icp 21 uA, 300 MHz/V and
       N 16 give fc 1.49 MHz and PM 65 degrees but f-3dB 2.21 MHz, so the spread reached
       3.2 to 3.4 MHz.
     - high
     - Loop gain rescaled to Icp 6.7 to 16.1 uA at -440 MHz/V, nominal f-3dB 1.85 MHz.
     - Not yet run. The model, with its test of f-3dB on these values, is not built.
   * - 3
     - A band search at 0.50 vdd with a 17% step can leave the lock near a range edge or
       beyond a band's reach.
     - high
     - Search at mid-range, count the neighbouring band and keep the nearer count. Every
       band tunes the largest step plus 6%.
     - Not yet run. The band search logic and the model sweep are not built. The vco bench
       measures each band's tuning.
   * - 4
     - The lock flag stays set when the reference or the divided clock stops.
     - high
     - Gray counter of the divided clock sampled in the reference domain, a bus-clock
       watchdog, and lock qualified by phase_ok.
     - Not yet run. The logic is not built.
   * - 5
     - The ring can latch in common mode at cold start, so every search count reads 0.
     - high
     - Hold devices start the ring differentially, and the keeper ratio is set from a
       transistor cold start.
     - Row ring_start: every band from a supply ramp and from the latched pattern, at every
       corner (about 21 ns at tt, slow and fast). The keepers are a third of the driver, and
       the latched pattern needs hold to start, which the sequence provides. The crossings
       run is not yet made.
   * - 6
     - A clear merged into the first stage stalls the ripple counters (at P = 4 the program
       counter sits at 100).
     - high
     - Counter flops take a clear that acts without a clock edge in either phase.
     - Row divider_ratios over N = 12 to 31. The planted fault that restores the
       first-stage clear is not built yet.
   * - 7
     - A gain trim with a free-running divider is good to two counts, not one.
     - medium
     - Divider reset released on the reference edge that opens each window.
     - Not yet run. The logic is not built.
   * - 8
     - The calibration failure flag is wrong at the end bands.
     - medium
     - Reach judged from the trim counts at 0.20 and 0.45 vdd.
     - Not yet run. The logic is not built.
   * - 9
     - The runaway guard is never checked. Band 0 at the lowest vctrl runs above the
       1.0 GHz of the prescaler row.
     - medium
     - Row divider_runaway with the ring at its fastest driving the real divider.
     - Row divider_runaway at every corner. The model run that closes from vctrl = 0 V is
       not built.
   * - 10
     - The ring source's gate adds 0.4 to 0.55 pF to C2, so PM at the high-gain code falls
       to 54 to 56 degrees.
     - medium
     - C2 counts the gate at the lock point, and the drawn C2 is reduced by it.
     - Not yet run. The model is not built. The drawn C2 is reduced in the loop filter.
   * - 11
     - In the two-run form, behavioural blocks could supply agreement, spur and power.
     - medium
     - The transistor run starts from the settled state and carries spur, power and the
       step response.
     - The transistor loop runs in one piece at every corner (loop bench), so the two-run
       form is not built.
   * - 12
     - Acquisition was under-budgeted at 2.5 us.
     - low
     - Nearest-band rule, and 3.0 us of acquisition in a 15.5 us sequence.
     - Not yet run. The model cold start is not built.
   * - 13
     - The transistor loop time is near the bench limit.
     - low
     - A timed probe decides between one run and the two-run form.
     - The 200 ns probe took 150 s at tt and 147 s at slow. The 2.6 us loop takes about
       33 minutes at tt and slow but about two hours at fast, where it is stopped and its rows
       stay pending. The loop bench notes (``doc/loop.rst``) record this.

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - The band search switches the bank without asserting ring_hold, so a bank switch can
       latch the ring, the counts read 0 and the loop closes on a dead ring.
     - high
     - ring_hold is asserted around every band change, including the final choice, and the
       count waits 0.5 us after release.
     - The sequencer is not built, and the rule is in its pending entry. Switching the band
       code of the running ring (0 to 7, 7 to 0, 3 to 4 and 4 to 3) at tt and slow, in a
       scratch oscillator run, never latched it.
   * - S2
     - A band chosen at one temperature extreme has almost no tuning left for drift to the
       other, because the fixed share roughly doubles over the range.
     - high
     - Budget drift after calibration and set the fixed share's slope and the band tuning
       to fit it.
     - Not yet run. A row that keeps codes from one extreme to the other needs the
       calibration. Listed as pending.
   * - S3
     - In lock the Gray counter is sampled just as it changes, so a window reads 31 or 33.
     - high
     - The lock detector samples on the falling reference edge.
     - Not yet run. The logic is not built. The rule is in its pending entry.
   * - S4
     - phase_ok cannot see a divided edge that comes early.
     - high
     - phase_ok also samples up and down 1 ns after the divided edge.
     - pfd bench, with equal leads and lags of the divided edge.
   * - S5
     - The jitter estimate omits bias noise, which the fixed share multiplies into the ring.
     - high
     - The bias output noise enters the model through the fixed share's mirror gain.
     - Not yet run. The model is not built. The rule is in its pending entry.
