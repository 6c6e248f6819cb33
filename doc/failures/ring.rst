Ring oscillator and phase buffers
=================================

First ring too slow
-------------------

What failed
   The first cut of the ring ran at about 250 MHz in band 0 at 0.325 vdd,
   against about 1 GHz wanted, and vring sat at 1.64 V.

Cause
   The drivers were 1/0.3 (nmos) and 2/0.3 (pmos) with keepers at half
   their strength. Against a node load of about 60 fF they could not draw
   the current that the source and the fixed share offered, so vring rose
   until both current sources were out of saturation.

Fix
   The drivers went to minimum length (3/0.15 and 6/0.15) and the keepers
   to a third of the driver. Band 0 then ran at 1.06 GHz at the bottom of
   the lock range with vring near 1.3 V.

Run
   Development sweep of bands 0 and 7 at vctrl 0.20 and 0.45 vdd, typical
   corner, schematic.

Low tuning range at the slow corner
-----------------------------------

What failed
   With a fixed share of 360 uA the overlap of bands 0 and 1 at the slow
   corner was 2.0%, against the 5% of the band_overlap row. Band 0 tuned
   only 15% across the lock range there.

Cause
   At 125 C the lvt source gives less current, so the fixed share carries
   a larger part of the ring current and the gain falls. The first band
   step is also the largest one, because the steps go as 1/C.

Fix
   The fixed share was cut to 240 uA and three legs of 20, 40 and 80 uA,
   switched by the band bits, were added, so the share grows with the band
   code. The source was widened from 20 to 24 um and the bank unit grown
   from 1.48 to 1.68 um square to keep band 7 under 600 MHz at the fast
   corner. The slow-corner overlap of bands 0 and 1 rose to 7.2%.

Run
   ``benches/vco.sp`` at the slow corner, schematic, before and after the
   change (overlap_b0_pct 1.97 and 7.23).

Common-mode latch without hold
------------------------------

What failed
   Started from the latched pattern (nodes 0, 2, 4 and 6 high, the others
   low) with hold never asserted, the ring did not oscillate within 600 ns
   in band 0 at the typical corner.

Cause
   In that pattern every driver is fully on or fully off, so the
   differential gain is near zero and the state holds. Keepers at 0.43 of
   the driver or stronger did leave it at the typical corner, but 0.4
   still latched at the slow corner, and keepers at 0.5 of the driver
   slowed band 0 at the slow corner from 842 to 770 MHz, below the
   800 MHz of the range_high row.

Fix
   The keepers stay at a third of the driver and the ring relies on hold,
   which the start-up sequence asserts before it releases the ring. The
   bench starts the latched case with hold asserted for 2 ns, and the
   ring then runs in order within 0.7 ns of the release in every band.

Run
   Development cold-start decks in band 0 with keepers at 1/3, 0.4, 0.43,
   0.5, 2/3, 1 and 1.5 of the driver, typical and slow corners, schematic.

Slow start after a supply ramp
------------------------------

What failed
   After a 20 ns supply ramp the ring needed about 45 ns to reach its final
   period within 5%, in every band and at both the typical and the slow
   corner.

Cause
   The ring was oscillating in order from about 17 ns, but vring kept
   rising. The fixed-share mirror was drawn at 1 um length, so its gates
   added about 0.6 pF to the ibias node, which the 10 uA reference charges
   slowly.

Fix
   The mirror length was cut to 0.5 um at the same W/L. The ramp start
   fell to about 21 ns.

Run
   ``benches/vco.sp`` at the typical and slow corners, schematic
   (start_ns 45.7 and 21.0 at the typical corner).

Wide spacing at the crossed pair
--------------------------------

What failed
   Without mismatch, the spacings from phase 3 to phase 4 and from phase 7
   to phase 0 were 46.0 and 46.4 degrees at 800 MHz, while the other six
   were near 44.7 degrees (worst error 1.42 degrees).

Cause
   The hold devices sit on node 0 (nmos) and node 4 (pmos) only, so the
   two outputs of stage 3 carried more junction capacitance than any other
   node.

Fix
   Every node was given one off nmos and one off pmos of the hold sizes, so
   each node carries one hold drain of each type. The nominal worst error
   fell to 0.008 degrees.

Run
   ``benches/phases.sp`` at the typical corner without mismatch, schematic.

Phase spacing under mismatch
----------------------------

What failed
   The first five mismatch samples at the typical corner gave worst
   spacing errors of 3.7, 2.3, 4.7, 3.5 and 3.9 degrees, against the
   4 degrees of the phase_spacing row. The run was stopped there.

Cause
   The phase buffer input nmos was 1/0.15. With mismatch switched off in
   the phase buffers alone, samples 1 and 2 gave 1.0 and 0.4 degrees, so
   the buffers carried most of the error. The ring edges are slow (about
   150 ps), which turns threshold mismatch at the buffer input into
   timing error.

Fix
   The buffer input nmos went to 2/0.15. The extra load slowed the ring by
   about 10%, which was won back by widening the vctrl source from 24 to
   56 um, cutting the fixed share to 200 uA with legs of 25, 50 and 100 uA,
   narrowing the unit band switch to 0.7 um and growing the bank unit to
   1.8 um square. The worst of the 16 samples at the typical corner then
   fell to 3.22 degrees.

Run
   ``benches/phases.sp`` at the typical corner with mismatch, schematic,
   five samples before the change and 16 after it, and the same deck with
   a phase_buffer copy whose mismatch is off.
