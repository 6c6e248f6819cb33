Crossings
=========

The sign-off corners move process, supply, temperature and passives together. Typical is
tt at 1.8 V and 25 °C, slow is ss at 1.71 V and 125 °C with high resistors and capacitors,
and fast is ff at 1.89 V and -40 °C with low ones. The specification's ranges also allow
cases where these move apart. The shortest bench of each block is run once at four such
crossings by ``make crossings``, which runs benches/crossings.toml with one simulation at a
time. CI does not run it. The configuration holds the same benches and figures as the
sign-off, with the specification's limits copied as rows.

Every figure on this page is from the schematic, printed by ``signoff sim`` of the bench
named in its row in that configuration, at the crossing named in its row, except those of the
drawn prescaler core, which are from its extracted layout.

.. list-table::
   :header-rows: 1
   :widths: 24 12 10 10 14

   * - Crossing
     - Process
     - vdd (V)
     - Temp (°C)
     - res and cap
   * - slow_cold
     - ss
     - 1.71
     - -40
     - high
   * - fast_hot_low
     - ff
     - 1.71
     - 125
     - low
   * - fast_passives_high
     - ff
     - 1.89
     - -40
     - high
   * - slow_passives_low
     - ss
     - 1.71
     - 125
     - low

Benches
-------

The oscillator is run by the vco bench, which sweeps the ring at the crossing's temperature
and at the other temperature end, and runs the cold starts and the creep case at the
crossing's temperature. The phases bench runs on nominal devices, without the 16
mismatch samples of the sign-off. The divider's two decks run as separate benches. The
runaway deck runs at every crossing, and the ratio deck runs at fast_hot_low alone, where
the counters' dynamic nodes leak most. The loop, model and logic benches are not run at
the crossings. The model's drift rows (drift_bandwidth_low, drift_bandwidth_high,
drift_phase_margin and drift_vctrl_margin) hold the loop with its band and code chosen at
one temperature end and the chip at the other.

.. list-table::
   :header-rows: 1
   :widths: 22 14 50

   * - Bench
     - CPU (s)
     - Rows
   * - pfd
     - 265
     - pfd_reset, pfd_reset_down, phase_ok_aligned, phase_ok_lag, phase_ok_lead,
       pfd_measures
   * - pump
     - 266
     - pump_mismatch, pump_amplifier_offset, pump_width_skew, pump_measures
   * - bias
     - 52
     - bias_measures, bias_ring_current
   * - ladder
     - 4
     - ladder_thevenin
   * - prescaler
     - 122
     - prescaler_high, prescaler_low
   * - vco
     - not measured alone
     - range_low, range_high, range_high_cold, range_low_hot, ring_start, band_overlap,
       band_overlap_ends, ring_gain_flatness, ring_gain_flatness_ends, band_tuning,
       ring_hold, ring_hold_ends, ring_tuning_mirror, ring_creep
   * - divider_runaway
     - 231
     - divider_runaway
   * - divider
     - 304
     - divider_ratios (fast_hot_low only)
   * - phases
     - 33
     - phase_spacing, phases_frequency

CPU times are for all the crossings that a bench runs, one thread. The vco bench's time is
its wall time with other runs sharing the machine, so it is an upper bound.

Results
-------

.. list-table::
   :header-rows: 1
   :widths: 14 16 40 10 20

   * - Bench
     - Crossing
     - Figures
     - Result
     - Action
   * - pfd
     - slow_cold
     - reset 338 and 337 ps, phase_ok 1, 0 and 0, sample delay 1368 ps
     - met
     - kept as rows at slow and -40 °C, see below
   * - pfd
     - fast_hot_low
     - reset 266 and 265 ps, phase_ok 1, 0 and 0, sample delay 801 ps
     - met
     -
   * - pfd
     - fast_passives_high
     - reset 211 and 211 ps, phase_ok 1, 0 and 0, sample delay 1068 ps
     - met
     -
   * - pfd
     - slow_passives_low
     - reset 359 and 358 ps, phase_ok 1, 0 and 0, sample delay 891 ps
     - met
     -
   * - pump
     - slow_cold
     - mismatch 0.27%, offset 1.1 mV, width skew 8.2 ps, with the first source steering
     - missed, not rerun
     - see below
   * - pump
     - fast_hot_low
     - mismatch 0.46%, offset 3.4 mV, width skew 2.2 ps
     - met
     -
   * - pump
     - fast_passives_high
     - mismatch 0.38%, offset 1.3 mV, width skew 2.5 ps
     - met
     -
   * - pump
     - slow_passives_low
     - width skew 6.2 ps with transmission-gate steering (5.5 ps with the first
       steering)
     - missed
     - listed, see below
   * - bias
     - all four
     - ring reference 8.51, 10.63, 9.58 and 10.69 uA in the order of the crossing table, no
       failed measure (run again with the present ring)
     - met
     -
   * - ladder
     - all four
     - Thevenin 3.61, 2.90, 3.39 and 3.01 kOhm
     - met
     -
   * - prescaler
     - all four
     - divides by 4 and 5 over the whole sweep from 200 to 1000 MHz
     - met
     -
   * - vco
     - slow_cold
     - band 0 top 836 MHz, band 7 bottom 251 MHz, overlap 24.5% (20.4% at 125 °C), gain
       spread 1.10 (1.21), band tuning 1.31 (1.18), mirror margin 115 mV (153 mV), creep
       0.054%, start 3.3 ns, hold 1.00
     - met
     -
   * - vco
     - fast_hot_low
     - 1091 and 446 MHz, overlap 23.8% (29.4% at -40 °C), gain spread 1.24 (1.13), band
       tuning 1.44 (1.61), mirror margin 154 mV (113 mV), creep 0.036%, start 2.9 ns, hold
       1.00
     - met
     -
   * - vco
     - fast_passives_high
     - 1140 and 313 MHz (1048 and 319 MHz at 125 °C), overlap 35.4% (28.1%), gain spread 1.33 (1.39 at 125 °C), band tuning 1.43 (1.27), mirror margin 284 mV (342 mV); the creep case had not finished when the bench's 45 minutes ran out, with other runs sharing the machine, so signoff judged no row of the run
     - missed (gain spread 1.39 against 1.38 at 125 °C), creep not run to its end
     -
   * - vco
     - slow_passives_low
     - 939 and 406 MHz (955 and 390 MHz at -40 °C), overlap 18.0% (20.9%), gain spread 1.22
       (1.14), band tuning 1.33 (1.44), mirror margin 69 mV (51 mV), creep 0.045%, start
       3.7 ns, hold 1.00
     - met
     -
   * - divider_runaway
     - all four
     - no wrong period at any of the four (run again with the present ring)
     - met
     -
   * - divider
     - fast_hot_low
     - no wrong period over N = 12 to 31 at 600 MHz and 1.0 GHz
     - met
     -
   * - phases
     - all four
     - spacing error 0.08, 0.03, 0.08 and 0.17°, frequency error 0.36, 0.26, 0.15 and 0.05%
       (run again with the present ring)
     - met
     -

Across the crossings the pump reference times the filter resistor stays between 3.94% and
3.97% of vdd (bias bench, iref_r_share_pct), so the product Icp R does not follow the
passives against the transistors.

Phase detector at slow_cold
---------------------------

With the kit's sky130_fd_sc_hd__dfrtp_1 as its flops, the pfd set again after every reset
at this crossing and oscillated while both inputs were high, so no reset width or phase_ok
figure was printed (measure_failures 4). The reset was released when Q fell, before the
flops' master latches had cleared, and a longer reset delay pushed pfd_reset above 400 ps
at the slow corner. The records and the fix are in doc/failures/pfd.rst. The pfd now has
its own flops and holds the reset until their slave nodes have fallen, and the figures in
the results table are with that circuit. The slow corner at -40 °C is this crossing, and
the rows pfd_reset_cold, pfd_reset_down_cold, phase_ok_aligned_cold and pfd_measures_cold
of signoff/pll.toml run the pfd bench there.

Charge pump width skew
----------------------

With the pump's first source steering, the skew at slow_cold was -8.2 ps at code 0 with
vctrl at 0.20 vdd and -5.8 ps at 0.325 vdd, and within 3.6 ps at codes 1 to 3. It grew as
Icp fell, because the source node dipped at every edge (the pump's failure notes). With
transmission gates the sign-off's pump_width_skew_cold row reads 2.9 ps there, and the
pump bench of benches/crossings.toml at slow_passives_low, run alone with signoff sim,
reads 6.2 ps. The other pump lines of the results table are from the first steering and
were not run again. At slow_passives_low,
with the first steering,, up is wider than down by 1.4
to 5.5 ps at every code and vctrl, worst at code 0 and 0.325 vdd (5.7 ps for the pulse
pair). Because it hardly changes with the code, this part is a timing skew of the up
path and not switching charge. The two crossings pull in opposite directions by 13.7 ps in
all, which is more than a retrim of ``xup_b_trim`` and ``xdown_b_trim`` can take up inside
the 5 ps limit.

These figures are of the former pump on the pump bench's stiff vctrl. The crossings were not
run with the cascoded pump and the bench on the loop filter.

Ring at slow_passives_low
-------------------------

With the earlier sweep deck and the ring before its replica and tuning branch were mended,
this crossing missed the gain spread (1.48) and the band tuning margin (0.85), with band 0's
local gain at -0.43, -0.57 and -0.63 /V from the bottom to the top of the lock range. With
the present ring the vco bench reads -0.57, -0.65 and -0.68 /V there at 125 °C and -0.66,
-0.74 and -0.67 /V at -40 °C, and both rows are met. The tuning mirror's margin is least
here, 51 mV at -40 °C against its 50 mV row, and what sets it at this crossing was not
traced.

Drawn prescaler core
--------------------

``make prescaler-crossings`` runs the drawn core's own bench (signoff/prescaler45.toml,
extracted layout) at slow and -40 °C and at fast with 1.71 V and 125 °C, the two cases where
its dynamic nodes are slowest and leak most. On commit d81c4e6 it divided correctly at both,
with no wrong period from 150 to 1100 MHz by 25 MHz for either modulus (wrong_periods 0), in
6.8 and 6.6 minutes of wall time, one thread each, with other runs sharing the machine.

Not run
-------

The following were not run at the crossings:

* the divider ratio deck at slow_cold, fast_passives_high and slow_passives_low,
* the phases bench under mismatch,
* the loop, model and logic benches.
