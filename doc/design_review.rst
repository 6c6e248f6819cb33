Design review
=============

The plan was reviewed before design work began, and the faults found were fixed in the
plan. The first transistor loop and the ring's changed plan were reviewed again in the same
way. Each row gives the failing case, its severity, the fix, and the test or run that
covers it. Where that run does not exist yet, or misses, the row says so and the item
stands in the pending list of the sign-off (``signoff/pending``). Figures are from the
schematic.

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
     - A pfet_01v8 source on vctrl is nearly off over the lock range, because its threshold
       is about -0.8 V short and -1 V long, so Kvco falls to a few percent of the trim
       secant above about 0.55 vdd.
     - high
     - The vctrl source is pfet_01v8_lvt, and the lock range is 0.20 to 0.45 vdd. The
       ring's second version tunes through a separate V-to-I branch (see L1).
     - The vco bench prints the local d ln f / dV at the bottom, middle and top of the lock
       range in every band, and the row ring_gain_flatness holds their ratio within 1.38 at
       every corner and both temperature ends (1.15 to 1.30). At the crossings the spread
       is 1.15 to 1.32, and 1.48 at ss, 1.71 V, 125 °C with low resistors and capacitors
       (pending).
   * - 2
     - The stated f-3dB was wrong. R 25 kOhm, C1 20 pF, C2 1 pF, Icp 21 uA, 300 MHz/V and N
       16 give fc 1.49 MHz and PM 65 degrees but f-3dB 2.21 MHz, so the spread reached 3.2
       to 3.4 MHz.
     - high
     - Loop gain rescaled to Icp 6.7 to 16.1 uA at -440 MHz/V, nominal f-3dB 1.85 MHz.
     - The model's known-answer test gives 2.2056 MHz, fc 1.489 MHz and 65.4 degrees on
       these values (make model-test). The model bench reads bandwidth_max with the codes
       that the logic picks, at every corner.
   * - 3
     - A band search at 0.50 vdd with a 17% step can leave the lock near a range edge or
       beyond a band's reach.
     - high
     - Search at mid-range, count the neighbouring band and keep the nearer count. Every
       band tunes the largest step plus twice the temperature drift (see R3).
     - The model bench sweeps the ring's table in 1% steps across every band pair at N = 12
       to 16 and folds the worst lock vctrl, f-3dB and PM into its figures. The band tuning
       row on the vco bench misses at slow, 125 °C (pending).
   * - 4
     - The lock flag stays set when the reference or the divided clock stops.
     - high
     - Gray counter of the divided clock sampled in the reference domain, a bus-clock
       watchdog, and lock qualified by phase_ok.
     - Logic bench cases reference_stopped and divided_stopped (2 us while locked: lock
       clears, loss_of_lock sticks until written 1, reference_present falls for the
       reference) and host_polling (polls every 80 ns read a running reference as present).
   * - 5
     - The ring can latch in common mode at cold start, so every search count reads 0.
     - high
     - Hold devices start the ring differentially, and the keeper ratio is set from a
       transistor cold start.
     - Row ring_start: every band from a supply ramp and from the latched pattern, at every
       corner, measured from the release of hold, which the start-up sequence keeps for 1
       us (1.8 to 4.2 ns). make crossings now runs the vco bench with its cold starts, but
       it has not been run at the crossings since (the crossings notes).
   * - 6
     - A clear merged into the first stage stalls the ripple counters (at P = 4 the program
       counter sits at 100).
     - high
     - Counter flops take a clear that acts without a clock edge in either phase.
     - Rows divider_ratios over N = 12 to 31 and divider_clear, and the planted fault
       counter_clear_first_stage, which gives 40 wrong periods on divider_ratios at tt and
       5 of 5 on divider_clear at every corner, against none.
   * - 7
     - A gain trim with a free-running divider is good to two counts, not one.
     - medium
     - Divider reset released on the reference edge that opens each window.
     - Logic bench cases trim_phase and trim_phase_reversed on each corner's tables, with
       both windows at the worst divider phases (137.95 and 108.04 edges read 137 and 108):
       both counts are floors and the code is the ideal one.
   * - 8
     - The calibration failure flag is wrong at the end bands.
     - medium
     - Reach judged from the trim counts at 0.20 and 0.45 vdd.
     - Logic bench cases with the target 3% beyond and 1% inside band 0 and band 7 on each
       corner's tables: the flag is set beyond and clear inside, and the nearest code is
       kept.
   * - 9
     - The runaway guard is never checked. Band 0 at the lowest vctrl runs above the 1.0
       GHz of the prescaler row.
     - medium
     - Row divider_runaway with the ring at its fastest driving the real divider.
     - Row divider_runaway at every corner (ring at 1300 MHz at tt, fed by the bias block),
       and the model's close from vctrl = 0 V in band 0 (row runaway_recovery).
   * - 10
     - The ring source's gate adds 0.4 to 0.55 pF to C2, so PM at the high-gain code falls
       to 54 to 56 degrees.
     - medium
     - C2 counts the gate at the lock point, and the drawn C2 is reduced by it. The second
       ring's tuning device adds about 0.73 pF, so the drawn plate is 0.25 pF.
     - The model bench measures C2 at vctrl with the ring attached (an AC run) at every
       corner and reads PM at the highest-gain code.
   * - 11
     - In the two-run form, behavioural blocks could supply agreement, spur and power.
     - medium
     - The transistor run starts from the settled state and carries spur, power and the
       step response.
     - The loop bench takes spur, power and the step response from the transistor run. A
       test scales the ring gain by 0.7 on one side of the step comparison and expects more
       than 20%. On the tt block parameters, with each response taken from its own settled
       level, it gives 16.9%, so it stands as a listed miss.
   * - 12
     - Acquisition was under-budgeted at 2.5 us.
     - low
     - Nearest-band rule, and 3.0 us of acquisition in a 15.5 us sequence.
     - The model's cold start at N = 12 to 16 with the lowest-bandwidth code gives
       lock_time at every corner.
   * - 13
     - The transistor loop time is near the bench limit.
     - low
     - A timed probe decides between one run and the two-run form.
     - The single run took about 36 minutes at tt and slow and two hours at fast, so CI
       uses the two-run form at every corner (the loop bench notes). The two-run bench took
       19.5, 18.4 and 20.9 CPU minutes at tt, slow and fast in a CI run.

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
     - Logic bench case ring_latch on each corner's tables, with a model ring that stops on
       any band switch while it runs: calibration succeeds and no band changes while the
       ring runs.
   * - S2
     - A band chosen at one temperature extreme has almost no tuning left for drift to the
       other, because the fixed share roughly doubles over the range.
     - high
     - The ring's reference is now vdd over res_high_po, and every band tunes its largest
       step plus twice the drift.
     - Model rows drift_bandwidth_low, drift_bandwidth_high, drift_phase_margin and
       drift_vctrl_margin on oscillator tables at -40 and 125 °C of the same process and
       supply, and the band_tuning row of the vco bench.
   * - S3
     - In lock the Gray counter is sampled just as it changes, so a window reads 31 or 33.
     - high
     - The lock detector samples on the falling reference edge.
     - Logic bench case divided_skew (divided edges -3 to +3 ns about the reference, 100 ps
       rms jitter, lock held), and the planted fault gray_count_rising_edge, which loses
       lock there.
   * - S4
     - phase_ok cannot see a divided edge that comes early.
     - high
     - phase_ok also samples up and down 1 ns after the divided edge.
     - pfd bench rows phase_ok_lead and phase_ok_lag, and logic bench case lead_lag (a 3 ns
       lead or lag clears lock, 0.5 ns does not).
   * - S5
     - The jitter estimate omits bias noise, which the fixed share multiplies into the
       ring.
     - high
     - The bias output noise enters the model through the fixed share's mirror gain.
     - The noise decks write the bias source separately (phase_noise bias), and the model
       bench prints jitter by source.

Review of the first transistor loop
-----------------------------------

The first transistor loop was read block by block, and each finding below was shown by a
short run at one corner or by a whole run of the CI script.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - L1
     - The lvt source runs in triode at the bottom of the lock range, so d ln f / dV runs
       from -0.20 to -0.95 /V at tt (a spread of 4.75), and a lock point at 160 MHz/V gives
       f-3dB 0.98 MHz at N = 16.
     - high
     - A separate V-to-I branch (square-law lvt device on vctrl, minus a replica at 0.5
       vdd) mirrored into vring beside a fixed share, with every source saturated over the
       lock range.
     - Row ring_gain_flatness at every corner and both temperature ends (1.15 to 1.30
       against 1.38), and the model's bandwidth and phase margin rows at the local gain of
       each lock point.
   * - L2
     - At ss, 1.71 V, -40 °C band 0 reaches only 759 MHz (temperature inversion), and the
       bank's nmos switches stop conducting over the top of the swing.
     - high
     - Headroom from L1, bottom-plate bank switches, and no fixed plate on the ring nodes.
     - Rows range_high_cold (880 MHz at slow, -40 °C) and range_low_hot (583 MHz at fast,
       125 °C). The crossings run gives 880 to 1319 MHz at the top and 263 to 526 MHz at
       the bottom.
   * - L3
     - During hold the hold pmos loses to stage 3's nmos, so nodes 0 and 4 both sit near
       0.13 V.
     - medium
     - Hold pulls node 0 and node 7 low, so node 4 is driven to vring by its own stage,
       with a matched drain on every node.
     - Rows ring_hold and ring_hold_ends: node 4 is within 0.1% of vring at every corner
       and temperature end.
   * - L4
     - The up and down paths differ in drive, so a 300 ps pulse pair nets -34 to -49 ps at
       tt and down to -123 ps at ss, -40 °C, which is the loop's -97 ps at slow.
     - high
     - One inv_4 from each pfd output drives each of the four switch gates, and enable acts
       on series devices outside the pulse path.
     - Row pump_width_skew: 3.0 ps at tt, 6.1 ps at slow (pending), 2.5 ps at fast, after
       the source steering became transmission gates. Row pump_width_skew_cold is met
       (2.9 ps at ss, 1.71 V, -40 °C), and the crossings run gives 6.2 ps at ss, 1.71 V,
       125 °C with low passives. The loop bench's static offset is -45.6 ps at tt, -84.9 ps
       at slow (pending) and -23.8 ps at fast.
   * - L5
     - MIM plates are outside the kit's 2 to 30 um (C1 49.85 um, the pump's zero capacitor
       50.8 um, the replica capacitor 31.5 um, bank units 1.8 um).
     - medium
     - Arrays of legal plates, and 2 x 2 um bank units.
     - tests/test_kit_ranges.py reads circuits/ and refuses a MIM side outside 2 to 30 um.
   * - L6
     - The degeneration resistor is the width-parametric res_high_po, which no drawn device
       matches.
     - medium
     - Drawn-width models only.
     - The same test refuses the width-parametric model and any width the kit does not
       draw.
   * - L7
     - The vco, phases and divider_runaway decks feed the ring from an ideal 10 uA.
     - medium
     - The bias block feeds those decks, and the bias bench is loaded with the ring.
     - Row bias_ring_current at every corner and temperature end (8.12 to 12.59 uA against
       7.8 to 13.1 uA).
   * - L8
     - Pending loop rows hid met corners, so a failure at one corner would still end
       SIGNOFF OPEN.
     - high
     - The two-run form at every corner.
     - The loop bench at tt, slow and fast in CI: lock_phase (46.5, 88.1 and 24.5 ps) and
       lock_frequency (9.2, 34.4 and 4.0 ppm) are met at every corner.
   * - L9
     - The phase spacing figure was computed in the deck, and its vctrl search left the
       lock range.
     - medium
     - The post script scripts/phases.py uses the tested measure.spacing_error_deg, the
       search stays inside the lock range and the final frequency is judged.
     - tests/test_phases.py and row phases_frequency.
   * - L10
     - The transistor loop took about 36 minutes at tt and slow and two hours at fast.
     - medium
     - The two-run form, and the cause at fast found: the unloaded out_b node of
       phase_buffer rang under trap integration (10.2 Newton iterations a point against 4.2
       at tt). A 2 fF wire estimate halves the fast probe's time.
     - The loop bench prints loop_cpu_minutes (19.5, 18.4 and 20.9 at tt, slow and fast),
       and CI prints every bench's minutes.
   * - L11
     - The divider decks loaded the divided output with buf_1, and the prescaler and
       divider decks left out the div_clock wire.
     - low
     - The divided output drives the pfd's input cells, the buf_2 to the logic and 5 fF,
       and the clock carries the oscillator's wire estimates.
     - The prescaler and divider benches.
   * - L12
     - The docs did not match the netlists (the counters' flop, the end of the prescaler
       sweep, the values beside xzero_r and the bias divider, the reason beside xdeg).
     - low
     - Corrected.
     - Read against the netlists: the counters use the nine-transistor flop with a clear,
       the core keeps the shared clocked nmos, the prescaler sweep ends at 1000 MHz,
       xzero_r is 25.8 kOhm at tt, and the first ring's xdeg and the old bias divider are
       gone.

Review of the ring plan
-----------------------

The ring's second version (the ring's own design notes, Ring oscillator) was read before
it was simulated, with only the specification and the plan. The figures came from single
kit devices and arithmetic.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - The source mirrors are not saturated at the headroom the ring leaves: at ss, 1.71 V,
       -40 °C the share gives 358 uA at 0.20 V against 441 uA assumed, and band 0 tops out
       near 752 MHz.
     - high
     - Mirrors at l = 2 and a low current density, giving 2.4 to 2.6 of the nominal 2.6
       with 0.23 V of headroom.
     - The vco bench prints the share, the tuning mirror and vring at both ends of bands 0
       and 7, and range_high_cold gives 880 MHz at slow, -40 °C. Row ring_tuning_mirror
       holds the tuning output mirror 50 mV above its vdsat at 0.20 vdd, and misses (pending).
   * - R2
     - The tuning device leaves saturation at 125 °C, because its diode sits at 0.77 V, so
       the gain ratio across a band reaches 2.8 at ff, 125 °C.
     - high
     - lvt diodes w = 128 l = 2 put the tuning drain near 0.5 V, and the replica drains
       into its own diode.
     - ring_gain_flatness and ring_gain_flatness_ends, 1.15 to 1.30.
   * - R3
     - The tuning criterion counts the drift once, but a centred search followed by drift
       of either sign needs the step plus twice the drift.
     - medium
     - Every band must tune its largest step plus twice the drift plus 6%.
     - Row band_tuning on the vco bench at both temperature ends. It misses at slow,
       125 °C (0.76, pending).
   * - R4
     - The ring's current sources add 6.9 to 7.6 ps of jitter, against 3 ps in the plan.
     - medium
     - None yet.
     - A scratch .noise run of the built sources gives 7.1 to 8.3 ps. The model bench's
       jitter figure carries the ring supply branch. Listed as pending with the jitter row.
   * - R5
     - The row on the ring current fails by design at slow and fast with limits of 8.5 to
       11.5 uA.
     - medium
     - Limits set from the spread, 7.8 to 13.1 uA.
     - Row bias_ring_current, 8.12 to 12.59 uA.
   * - R6
     - The bulk of the tuning device and its replica is not stated.
     - low
     - Bulk at the source, with the n-well's wire load.
     - Read in the netlist.

Crossings
---------

Each block's shortest bench was run once at the crossings of the ranges (the crossings
notes).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - X1
     - At ss, 1.71 V, -40 °C the pfd's reset lasts 295 ps, below the 311 to 324 ps that the
       kit flop needs, so the flops set again and the pfd oscillates while both inputs are
       high.
     - high
     - The pfd has its own flops, and reset_b is held low until both slave nodes have
       cleared, so the pulse width at up no longer depends on the reset's length
       (Phase detector failures).
     - pfd bench rows pfd_reset_cold, pfd_reset_down_cold, phase_ok_aligned_cold and
       pfd_measures_cold at slow, -40 °C, and the pfd bench of make crossings at all four
       crossings, all met on the schematic.
   * - X2
     - At ss, 1.71 V, 125 °C with low resistors and capacitors the ring's gain spread is
       1.48 and its band tuning margin 0.85, because the bias reference rises and vdd -
       vring falls to 251 mV.
     - medium
     - The ring changes of C1, C3 and C4.
     - The oscillator rows of make crossings, run on the ring before the share filter's
       three added plates: gain spread 1.29 and band tuning 1.33 there, and 1.12 to 1.34
       and 1.33 to 1.69 at the other three crossings.

Transistor loop at three corners
--------------------------------

The two-run loop bench at tt, slow and fast showed two more faults in the locked cycles.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - T1
     - With the pump disabled, its output paths were open while the pfd pulsed, so the
       replica node sat 67 mV above vctrl and the enable stepped vctrl by 3.7 mV.
     - high
     - Both output paths are parked while enable is low, on the dump node since the replica
       became a separate always-on copy.
     - Pump bench row pump_disabled_offset at every corner, and the loop bench's locked
       cycles.
   * - T2
     - The ring's off bank plates under the nodes that ring_hold leaves high start below
       their running level and settle over microseconds, so the ring speeds up by 0.36%
       in 600 ns at slow in band 0 after each release of hold. The share filter's bypass
       also leaves 0.6 mV on share_gate, which decays in about 5 us.
     - medium
     - Off bottom plates shorted to their own nodes, and four plates on the share filter
       (C4). The loop bench no longer starts the plates at their running level.
     - Row ring_creep on the vco bench (C4).
   * - T3
     - The pfd's own flops keep reset_b low for 0.7 to 1.4 ns, so an input edge inside
       that time is lost and the detector's linear range falls by up to 7% of the
       reference period.
     - low
     - None in the circuit, because in lock the inputs are within 100 ps of each other.
       The model holds the dead time (pfd_dead_s, measured by the model bench's pfd deck)
       apart from the reset width, and loses an edge that arrives inside it.
     - Known-answer test of the model's detector (an edge 0.9 ns into a 1 ns dead time is
       lost, one at 1.02 ns sets up). Model bench at each corner with it, schematic block
       benches: dead time 1.06, 1.36 and 0.80 ns and lock_time 17.2, 17.2 and 15.2 us at tt,
       slow and fast (met).

Review of the calibrated loop
-----------------------------

The loop with its logic and model was read block by block, with each finding shown by a
short run of the landed netlists at one corner or at the crossing named. The ring and CI
findings (C1 to C4, C17 to C19), the pfd's edges (C7), the step comparison (C8 to C10) and
the model fault (C16) are mended here. The others are the next pieces of work, and each is
listed in the pending list of the sign-off with the reason.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - C1
     - The replica's resistor was drawn at l=16 (about 4 kOhm) beside a comment that it
       matched the tuning device's (l=2), so at ss, 1.71 V it cancelled only half of the
       tuning current's rise when hot, and band_tuning was 0.76 at slow, 125 °C.
     - high
     - The replica's resistor at l=2, then a 1/30 copy of the replica current taken out of
       the share, so the share falls when hot, and 1.2 kOhm of degeneration so that band 7
       at ff stays inside the trim's code range (the ring failure notes, third attempt).
     - Row band_tuning on the vco bench, worse temperature end: 1.632 at -40 °C and 1.457 at 125 °C at tt, 1.313 and 1.180 at slow, 1.369 and 1.193 at fast (met at every corner and both ends, vco bench at each corner, schematic, circuits of commit c4943b6); 1.441 and 1.325 at the crossing ss, 1.71 V with low passives (crossings notes).
   * - C2
     - One calibration at slow and -40 °C, then heating to 125 °C, left the lock at 0.452 to
       0.460 vdd for targets of 655 to 662 MHz, past the range where pump, trim, bandwidth and
       margin hold. The model's oscillator table ran 1.3 to 2.2% slower than the bench.
     - high
     - C1's margin, and the model's oscillator table measured on the settled ring by the vco
       bench's rule (the ring notes, Oscillator table and vco bench).
     - Model row drift_vctrl_margin: worst over N = 12 to 16 of 126.9 mV at tt, 47.6 mV at slow and 124.1 mV at fast (met, model bench at each corner on the circuits of commit c4943b6). The table and the vco bench agree within
       0.25% at slow and 0.08% at fast.
   * - C3
     - At ff, 1.71 V, 125 °C the tuning output mirror had vds less vdsat of -3 mV at the
       bottom of the lock range.
     - medium
     - ``xtune_load`` and ``xtune_out`` at l=1.5 with 1.53 times the w/l of l=2, at a
       smaller gate area, so the tune_sum pole rises (lag at 1 MHz from vctrl to the ring
       current 1.5 to 7.1° over the lock range at the three corners, against 1.9 to 8.5°
       before, scratch AC runs of the source section).
     - Row ring_tuning_mirror (at least 50 mV) on the vco bench at every corner and both
       temperature ends: worst of the two ends 0.156 V at tt, 0.115 V at slow and 0.195 V at fast (met, vco bench at each corner, schematic). At the crossing ff, 1.71 V, 125 °C it is 0.154 V, and 51.4 mV at ss, 1.71 V, -40 °C with low passives, the least seen (crossings notes).
   * - C4
     - After a band change under hold the ring crept up by 0.2 to 0.3% over microseconds,
       because off bank plates under the held-high nodes started at ground.
     - medium
     - Every off bottom plate is shorted to its own node by a minimum nmos, and the share
       filter has four plates and bypass dummies (the charge that vring couples into
       share_gate through the share mirror's drain overlap was the rest of the creep). The
       loop bench no longer starts the plates at their running level.
     - Row ring_creep (at most 0.1% from 0.5 to 3 us after the release, band 7 to band 0
       under hold, plates at 0 V) on the vco bench: 0.0441% at tt, 0.0391% at slow and 0.0481% at fast (met, vco bench at each corner, schematic); 0.045% and 0.036% at the two crossings run.
   * - C5, C6
     - The pump's correction depends on its history, and the pump bench's stiff vctrl
       cannot show it.
     - high
     - The replica is an always-on cascoded copy of the segments and the sink, held at cap_top
       by the replica amplifier, with the replica capacitor from the replica node to cap_top.
       The steered-off currents go to a dump node that a two-stage buffer holds at vctrl, and
       cascodes leave the switched nodes a few fF (the pump notes, Replica loop that follows
       its reference). The pump bench drives the loop filter, the disabled ladder and a copy
       of the ring's tuning branch.
     - Rows pump_train_error and pump_train_leftover on the pump history bench, on the same
       board as the pump bench: 5.8%, 9.3% and 4.3%, and 0.13, 0.15 and 0.14 fC at tt, slow and
       fast (met, signoff sim at each corner on commit f05f0f5, schematic). pump_width_skew
       misses at every corner on the pump bench, 5.67, 12.7 and 6.43 ps, after its third
       recorded attempt (the pump notes, Width skew on the cascoded pump), and stays pending.
   * - C7
     - The divider's slow edge into the pfd sets part of the static offset.
     - medium
     - ref and div each pass through an identical kit buf_2 inside the pfd, and the
       divider's output stage (``divider_output``) drives the pfd input through two more
       stages from its high-threshold first stage. The loop bench's bring-up divider ends
       in the same output stage.
     - Row pfd_input_skew (within 10 ps) on the pfd bench, div from the divider's retiming
       flop and output stage: 5.1 ps at tt (pfd bench); row static_offset on the loop bench
       (below).
   * - C8 to C10
     - The step comparison counts the static offset, the slow transistor run is judged
       before it settles, and the loop decks run at default tolerances.
     - medium
     - Each step response is its run's deviation from its own settled level. Row
       loop_locked_slope holds the fitted slope of the locked edges under 0.2 ps a cycle.
       The settling run ends by a count of cycles once it has settled. ``make loop-tight``
       runs the transistor run at reltol 1e-4 and chgtol 1e-16 outside CI.
     - Rows model_agreement and loop_locked_slope on the loop bench: 8.8, 8.3 and 6.7%, and
       0.035, 0.023 and 0.239 ps a cycle at tt, slow and fast (signoff sim of commit 3e6b57a,
       schematic), so the slope misses at fast, where the locked cycles scatter by about 1 ps
       from cycle to cycle (pending, loop_locked_slope). The test that scales the ring gain by
       0.7 on one side, rerun on the new comparison, gives 16.9% (a listed miss). ``make
       loop-tight`` on commit e5f9887 gives slopes of 0.144, 0.046 and 0.094 ps a cycle and
       static offsets of -9.76, -1.35 and -11.63 ps at tt, slow and fast, every loop row met;
       at the defaults the pfd and pump charge a cycle is off by up to 0.8 fC on a scratch
       deck at fast (the loop bench notes, Tolerances; pending, step_comparison).
   * - C11
     - The logic bench passed a loop that never relocked after the reference or the divided
       clock stopped, because it printed the relock but did not judge it.
     - high
     - reference_stopped and divided_stopped, at every corner, require lock within 3 us of
       the clock's return and vctrl held within 20 mV during the loss. The planted fault
       ``tests/faults/never_relock.patch`` stops lock_detect from qualifying lock again after
       a loss, and a second logic entry in ``signoff/pll.toml`` requires it to fail
       logic_bench.
     - Logic bench on commit 637b9d0: relock 2.06 to 2.12 us after the return at tt, slow and
       fast, failures = 0. A patched copy printed failures = 32 (the control logic notes,
       Logic bench).
   * - C12
     - A failed calibration still reported lock (status 0x1d at slow, 60 MHz, N = 16, with
       vctrl at 0.156 V on a clamped pump table).
     - medium
     - After a failed check the sequencer stops in state 14 with the pump off and cap_top
       held at 0.325 vdd, and the bus-domain lock flag is gated by calibration_failed (the
       control logic notes, Gain trim). The model reports every use of its pump and
       oscillator tables beyond their points and voids a run that goes far or long beyond
       them (the loop model notes, Event engine). The tables still cover the lock range only.
     - The calibration_beyond cases at every corner: flag set, nearest code, state 14, no
       lock in 10 us, status 0x1c. The model test at 72 MHz on the synthetic table reads
       calibration_failed 1, no lock and a lock point beyond the tables (logic bench and
       ``make model-test`` on commit 637b9d0).
   * - C13
     - A lost reference ran vctrl to the rail, because the pfd held down and pump_enable
       stayed set.
     - medium
     - In lock the holdover module stops the pump on the second divided edge after the last
       reference edge, in the divided-clock domain, and the sequencer stops it one reference
       cycle after the last divided edge. The loop is re-armed through the release state,
       with the pump started one cycle after the divider's release, once the pfd has been
       cleared by the first edge pair (the control logic notes, Holdover).
     - Logic bench on commit 637b9d0, N = 16, losses of 500 ns, 2 us and 5 us: vctrl moved
       5.9, 6.0 and 8.4 mV at tt, slow and fast, relock 2.12 us after the return,
       loss_of_lock held until cleared. A stuck reference holds vctrl within 8.4 mV for 5 us.
       Model bench lock_time 17.26 us at tt and slow (the loop model notes, Results).
   * - C14
     - The model fixed the reference at 50 MHz, a stop without end hung it, and without a
       reference edge the Verilated logic never saw reset.
     - medium
     - The model's calibrate and trace commands take the reference frequency, a stop window
       and a stuck level. A stop is skipped only up to the end of each run, and the wrapper
       asserts reset with an edge before time zero.
     - tests/test_model.py on commit 637b9d0: 45 MHz moves the band, a stuck reference
       leaves band 4, code 2 and ring_hold set, a stop without end ends with a 5 us run, a
       stop during calibration restarts it and locks, a stuck reference in lock holds vctrl.
       The bring-up routines are not yet written (pending, bringup_routines).
   * - C15
     - The lock detector's tolerance followed the pfd's analog delays: one moved edge cleared
       lock from 0.7 ns at tt, 0.9 ns at slow and 0.5 ns at fast, and lead_lag ran at tt only.
     - medium
     - In lock, lock clears at the third cycle without phase_ok within 32 cycles of each
       other, since one moved edge gives up to two such cycles through the pfd's two sampling
       flops (the control logic notes, Lock detection).
     - lead_lag at every corner (logic bench on commit 637b9d0): one moved edge clears lock
       from 7.50 and 7.75 ns at tt, not up to 8 ns at slow, and from 4.75 and 4.50 ns at fast.
       Steps of 3 ns clear it in 105 and 85 ns at every corner.
   * - C16
     - No circuit fault moves a row of the model.
     - medium
     - A second named entry of the pump segment fault, judged on drift_bandwidth_high.
     - signoff's fault run, which catches it (the two-core CI run of commit 5b6d32e, faults
       4 of 4). A copy with the fault's patch gave drift_bandwidth_high 3.20 MHz at tt against
       3.0 MHz (model bench at tt, schematic), 2.16 MHz without it. On the cascoded pump a copy
       of commit f05f0f5 with the patch gave 3.12 MHz on the same row and pump_code_step_high
       1.98 against 1.5 (model and pump benches at tt, schematic). The two-core CI run of
       commit 21c8508 caught all four faults, this one on drift_bandwidth_high (3.10 to 3.18 MHz
       at the three corners) and the pump
       bench's entry on pump_code_step_high (1.96 to 1.99 at the three corners).
   * - C17
     - ``make test`` failed in a fresh clone, because no target built the model first.
     - medium
     - ``make test`` and ``make loop`` depend on the model and its known-answer test binary.
     - ``make test`` in a fresh clone with an empty HOME: a clone of commit c3a6ba6 with HOME set to an empty folder and the packages of requirements.txt installed built the model and its known-answer tests and passed 126 tests with one listed miss (xfail) in 24 s of wall time, with no other step.
   * - C18
     - The prescaler bench reported the ends of its 200 to 1000 MHz sweep, so its margin was
       hidden.
     - low
     - The sweep goes down by 50 MHz to 50 MHz and up by 250 MHz to 5 GHz from the 200 to
       1000 MHz range, each side stopping at its first failure.
     - Prescaler bench: the 4/5 core divides by both moduli from the bottom of the sweep (50 MHz) to 2000 MHz at tt, 1500 MHz at slow and 2750 MHz at fast, and first fails at 2250, 1750 and 3000 MHz (prescaler bench at each corner, schematic).
   * - C19
     - Notes that did not match the netlists or the runs.
     - low
     - Corrected: the loop failure note on the pump's slewing, the model and logic results
       tables, the loop notes' pump skew, and the ring's share filter pole.
     - Reading against the netlists and the runs named in each note.
