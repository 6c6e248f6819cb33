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
named in its row in that configuration, at the crossing named in its row.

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
     - not run yet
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

CPU times are for all the crossings that a bench runs, one thread. The earlier sweep deck
of the oscillator (vco_ends, the sweep at the crossing's temperature and the mid-range
points at the other end) took 922 s at the four crossings. The vco bench took 10 to 21 CPU
minutes a run at the sign-off corners, most of it in the creep case, so ``make crossings``
now takes about 90 CPU minutes.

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
     - ring reference 8.5, 10.6, 9.6 and 10.7 uA in the order of the crossing table, no
       failed measure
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
   * - vco_ends
     - slow_cold
     - band 0 top 880 MHz, band 7 bottom 263 MHz, overlap 27.6%, gain spread 1.15,
       tuning margin 1.00, hold 1.00
     - met
     -
   * - vco_ends
     - fast_hot_low
     - 1212 and 526 MHz, overlap 17.8%, gain spread 1.32, tuning margin 1.23, hold 1.00
     - met
     -
   * - vco_ends
     - fast_passives_high
     - 1319 and 372 MHz, overlap 32.0%, gain spread 1.26, tuning margin 1.84, hold 1.00
     - met
     -
   * - vco_ends
     - slow_passives_low
     - 981 and 450 MHz, overlap 14.6%, gain spread 1.48, tuning margin 0.85, hold 1.00
     - missed
     - listed, see below
   * - divider_runaway
     - all four
     - no wrong period with the ring at 1025, 1338, 1598 and 1055 MHz
     - met
     -
   * - divider
     - fast_hot_low
     - no wrong period over N = 12 to 31 at 600 MHz and 1.0 GHz
     - met
     -
   * - phases
     - all four
     - spacing error 0.65, 0.15, 0.20 and 0.41°, frequency error 0.24, 0.36, 0.17 and 0.70%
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

Ring at slow_passives_low
-------------------------

The local gain of band 0 is -0.43 /V from 0.20 to 0.2625 vdd, -0.57 /V in the middle and
-0.63 /V from 0.3875 to 0.45 vdd, so the spread is 1.48 against 1.38. At the sign-off's slow
corner the same segments read -0.61, -0.74 and -0.77 /V. The gain is lost at the fast end of
the band, where the ring current is largest. With low resistors the bias reference rises
(10.7 uA against 8.5 uA at slow_cold), and the ring's fixed share carries 420 uA at 0.20 vdd
against 343 uA from the tuning branch, with vdd - vring at 251 mV (304 mV at the slow
corner). The low resistors also weaken the degeneration of the tuning source. The run does
not show which of these sets the spread. A run of the vco bench with the resistors low
and the capacitors high would separate the resistor corner from the capacitor corner.

The band tuning margin of 0.85 comes with the same loss of gain and a drift of 4.6 to 7.6%
from -40 to 125 °C at 0.325 vdd. The sign-off's slow corner misses the same row at 0.77.

Not run
-------

The following were not run at the crossings:

* the vco bench, whose oscillator rows above were taken with the earlier sweep deck and
  whose cold starts, other temperature end, tuning mirror and creep case have not been run
  there,
* the divider ratio deck at slow_cold, fast_passives_high and slow_passives_low,
* the phases bench under mismatch,
* the loop, model and logic benches.
