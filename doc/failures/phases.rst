Phase spacing under mismatch
============================

The eight phases come from eight phase buffers, each with its input pair on
ring nodes k and k+4 (``circuits/phase_buffer.spice``). The rising edge of a
phase is made by the input nmos xn_a pulling node a down against the
cross-coupled pmos xk_a, and the phase_spacing row judges only rising edges.
The kit draws one threshold offset for every device and sample, with a sigma
of 3.36 mV um / sqrt(WL) for nfet_01v8 and 5.86 mV um / sqrt(WL) for
pfet_01v8.

Miss at the slow corner
-----------------------

What failed
   With 2/0.15 input nmos on both sides of the buffer, sample 13 gave a
   worst spacing error of 4.24 degrees at the slow corner, against the
   4 degrees of the phase_spacing row. The spacing from phase 4 to phase 5
   was 49.24 degrees. Sample 13 was also the worst at tt (3.60 degrees) and
   at fast (3.01 degrees).

Cause
   The bench deck of slow sample 13 was run directly in ngspice with the
   threshold offset of every device outside one group set back to its
   nominal value (``alter`` of delvto), so every group kept the draws of the
   full sample. The input nmos xn_a of the eight phase buffers carried most
   of the error. Their edges ride on the slow ring edges, where a 10 mV
   offset on xn_a moved its phase by 0.70 degrees.

   .. list-table:: Worst spacing error, slow sample 13, mismatch kept in one group
      :header-rows: 1

      * - mismatch kept in
        - error (deg)
      * - every device
        - 4.24
      * - no transistor
        - 0.59
      * - ring stages
        - 1.38
      * - other ring devices (tuning, share, hold)
        - 0.59
      * - divider buffer and dummy buffers
        - 0.57
      * - phase buffers
        - 3.02
      * - phase buffers, xn_a alone
        - 2.68
      * - phase buffers, xn_b alone
        - 0.60
      * - phase buffers, input pmos xp_a and xp_b
        - 0.49
      * - phase buffers, cross-coupled pmos
        - 0.56
      * - phase buffers, output driver
        - 0.67

   The 0.59 degrees with no transistor mismatch is the nominal spacing of
   the bench at that corner.

Fix
   The gate area of the input pair was moved from xn_b to xn_a. xn_a went
   to 3.5/0.15 and xn_b to 0.5/0.15. Every ring node drives two buffer
   inputs of each kind, so its gate load keeps 8 um of width at 0.15 um.
   The sigma of xn_a fell from 6.1 to 4.6 mV, and the stronger xn_a cut the
   shift for a 10 mV offset from 0.70 to 0.58 degrees. Both input nmos at
   4/0.15 was tried first, but that doubled the node load and the ring
   reached only 739 MHz at the bottom of the lock range. A 3/1 split gave
   3.42 degrees on sample 13.

   The weak xn_b slows the fall of b, and a then rises through xp_a alone
   for longer. Out falls later than it rises, and its duty at 800 MHz
   without mismatch rose from 0.55 to 0.68 at the slow corner, from 0.53 to
   0.61 at tt and from 0.52 to 0.58 at fast. The rising-edge delay from the
   ring node to out fell from 184 to 152 ps at the slow corner.

   .. list-table:: Ring node load and the divider path
      :header-rows: 1

      * - quantity
        - 2/0.15 and 2/0.15
        - 3.5/0.15 and 0.5/0.15
      * - input charge over swing of one ring node (fF)
        - 14.31
        - 14.35
      * - vctrl found for 800 MHz, slow sample 13 (fraction of vdd)
        - 0.2857
        - 0.2867
      * - prescaler bench, slow and fast, fmin and fmax (MHz)
        - 200 and 1000
        - 200 and 1000

   The node charge was taken at the typical corner from a deck in which one
   source drives the inputs of two buffers and the complementary inputs of
   two more, 0 to 1.36 V with 100 ps edges, each output loaded with 20 fF.

Run
   ``benches/phases.sp`` with 16 samples at each corner, schematic, through
   ``signoff sim`` before and after the change. The group and sensitivity
   figures are direct ngspice runs of the same deck, and the node charge,
   duty and prescaler figures are development decks, all on the schematic.

Search frequency off the record
-------------------------------

What failed
   The record ran at 806 to 807 MHz at the slow corner, a frequency error of
   0.77 to 0.89% against the 1% of the phases_frequency row. With the new
   buffer it reached 0.97%.

Cause
   The vctrl trials timed the first period after 2 ns, but the ring still
   speeds up by about 1% until near 5 ns after hold is released, while the
   plates of the off bank units recover (the ring failure notes, frequency
   creep after hold release). The record averaged from 2 ns.

Fix
   The vctrl trials run to 7.5 ns and time the first period after 4.5 ns,
   and the record starts at 4.5 ns. The band walk keeps its 2 ns start,
   because it only has to land within 6%. With the old buffer this change
   alone left slow sample 13 at 4.28 degrees.

Run
   ``benches/phases.sp`` with 16 samples at the slow corner, schematic,
   both buffers.

Results
-------

.. list-table:: phase_spacing and phases_frequency, worst of 16 samples, schematic
   :header-rows: 1

   * - corner
     - spacing before (deg)
     - spacing after (deg)
     - frequency error before (%)
     - frequency error after (%)
   * - tt
     - 3.60
     - 2.63
     - 0.41
     - 0.31
   * - slow
     - 4.24
     - 2.84
     - 0.89
     - 0.13
   * - fast
     - 3.01
     - 2.19
     - 0.37
     - 0.48

Sample 13 stays the worst at every corner. With the new buffer and the
record window of the miss, slow sample 13 gives 1.46 degrees with mismatch
in the phase buffers alone and 1.67 degrees with mismatch in the ring
stages alone, so the ring stages now carry as much of the error as the
buffers.
