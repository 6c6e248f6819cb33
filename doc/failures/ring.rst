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

Second ring: band 0 short in slow and cold
------------------------------------------

What failed
   The second ring as first drawn (tuning branch and replica with 3.96 kOhm
   sources, fixed 2 x 2 um plate on every node) ran band 0 at 661 MHz at
   0.20 vdd in ss, 1.71 V, -40 °C, fed from the bias block. Band 7 at
   0.45 vdd in ff, 1.89 V, 125 °C ran at 595 MHz, so the two ends of the
   range could not both be met by scaling the current.

Cause
   The node capacitance in band 0 was about 80 fF, not the 55 to 78 fF of
   the plan, so the fixed plate and the bank unit were a smaller part of it
   and the ring was slower at equal current.

Fix
   The fixed plate was removed. Band 0 at ss, -40 °C rose to 803 MHz and
   the band 7 to band 0 ratio grew to 2.2 at ss and 1.74 at ff.

Run
   Scratch decks of the oscillator with the bias block, bands 0 and 7 at
   0.20, 0.325 and 0.45 vdd, ss -40 °C and ff 125 °C, schematic.

Second ring: tuning device and replica out of saturation
--------------------------------------------------------

What failed
   At ff, 1.89 V, 125 °C and 0.20 vdd, ``xtune`` had 0.17 V from source to
   drain, its drain sitting on an nfet_01v8_lvt diode w=64 l=4 at 0.79 V.
   ``xreplica``, whose drain was on ``tune_sum``, had about 0.1 V. The band
   tuned only 1.06 from 0.20 to 0.45 vdd there, and the slope of the tuning
   current rose toward the top of the range.

Cause
   The margin of ``xtune`` to saturation is vctrl plus its threshold less the
   diode voltage, which does not depend on its own size. The replica drain
   was one PMOS gate drop below vdd.

Fix
   The NMOS diodes went to w=128 l=2 (drain near 0.5 V), and the replica got
   its own matched diode, whose mirror takes the replica current out at
   ``tune_drain``. Both devices then stay saturated at every corner.

Run
   Scratch decks as above, with the source and drain voltages printed.

Second ring: mirrors short of their ratio at low headroom
---------------------------------------------------------

What failed
   With 0.25 V from vdd to vring at ss, -40 °C, the tuning mirror gave 2.26
   of its nominal 2.8 and the share 87% of its nominal current. At ff, 125 °C
   the tuning mirror gave 3.0, because the NMOS mirror output sat at 1.3 V
   against 0.5 V on its diode.

Cause
   Drain-induced barrier lowering of the l=0.5 and l=1 lvt devices, with the
   diode and its output at very different drain voltages.

Fix
   Both PMOS mirrors and the share diode went to l=2 at the same W/L, and the
   NMOS mirrors to l=2. The tuning mirror then gives 2.4 to 2.6 of its
   nominal 2.6 across the corners.

Run
   Scratch decks as above.

Second ring: local gain spread of 1.6
-------------------------------------

What failed
   With a degenerated tuning device the local d ln f / dV rose from the
   bottom to the top of the lock range in every band, a spread of 1.59 at
   tt, 1.60 at ss -40 °C and 1.63 at ff 125 °C against 1.38.

Cause
   A degenerated device gives a current linear in vctrl, and the gain goes as
   its slope over the ring current, so it follows the current ratio of about
   1.5 across the range.

Fix
   Attempts, each a scratch sweep of band 0 at five points:

   - l=2 output mirrors to remove the loss of the share at high current,
     1.58 at tt;
   - 1 kOhm source resistor with ``xtune`` at w=40 l=1, 2.03 at tt, because
     a short device in strong inversion is still nearly linear;
   - 540 Ohm source resistor with ``xtune`` at w=40 l=4, 1.12 at tt. A long
     device keeps its square law, and the gain of a square law plus a fixed
     share is flat near the point where the share equals the square term.

   The last one was kept, with the replica at w=34 l=4.

Run
   Scratch sweeps of band 0 at 0.20, 0.2625, 0.325, 0.3875 and 0.45 vdd, tt.

Second ring: tuning margin under 1 when hot
-------------------------------------------

What failed
   With the square-law source, the tuning margin (band tuning against the
   largest step, twice the drift and the count resolution) came to about
   0.98 at ss, 125 °C and at ff, 125 °C. The drift at mid-range was 6.2% at
   ss.

Cause
   The share was flat over temperature while the ring runs faster when hot
   at equal current, and the square law tunes less when hot because of the
   lower mobility.

Fix
   The share reference lost its beta-multiplier part and is now vdd over
   res_high_po alone, which falls by about 5% from -40 to 125 °C. The tuning
   mirror went from 2.2 to 2.6 and the share mirror from 47 to 43, which
   raised the hot tuning ratio from 1.31 to 1.39 at ss.

Run
   Scratch sweeps of band 0 at five points, ss and ff at both temperature
   ends, and the bias block alone at the five corner and temperature cases.

Second ring: tuning margin at ss and 125 °C
-------------------------------------------

What failed
   The band_tuning figure is 0.77 at ss, 1.71 V, 125 °C, against 1. Band 0
   tunes 1.36 across the lock range there, and the drift from -40 to 125 °C
   at 0.325 vdd is 8.2% in band 0 and 11.9% in band 7, so a step of 1.15,
   two drifts and the count resolution need about 1.55.

Cause
   At 1.71 V and ss the ring stages have little overdrive, and the ring at
   equal current runs faster when hot. The fall of the share reference by
   about 5% when hot offsets only part of it. At ff the drift is under 3%
   and the margin is 1.28 or more.

Fix
   Not found. Each attempt and its figure, all vco_ends or scratch runs on
   the schematic:

   - share reference with a tenth from the beta multiplier (flat over
     temperature) and a tuning mirror of 2.2: margin about 0.98 at ss,
     125 °C by hand from a scratch sweep of band 0, drift 6.2% in band 0;
   - share reference from vdd over res_high_po alone, tuning mirror 2.6 and
     share mirror 43: 0.77 in the vco_ends bench at slow, 125 °C, because
     the drift of the upper bands (to 11.9%) is larger than the scratch
     sweep of band 0 showed.

   A larger tuning ratio raises the local gain, already 0.6 to 1.0 /V, and a
   share with a stronger fall when hot moves the ff drift the other way.

   The third attempt is recorded in the next two notes, and it met the row.

Run
   vco_ends bench at slow with 125 °C and with -40 °C, schematic.

Second ring: replica resistor not a replica
-------------------------------------------

What failed
   ``xreplica_deg`` was drawn at l=16 (about 4 kOhm) beside a comment that it
   matched ``xtune_deg`` (l=2, 540 Ohm). The replica then carried 7.2 uA at ss,
   1.71 V, -40 °C and 22.6 uA at 125 °C, so it cancelled only half of the rise
   of the tuning device's current when hot.

Cause
   A slip in the netlist. The comment described the intended device.

Fix
   ``xreplica_deg`` at l=2. The vco_ends bench at slow then gave band_tuning
   1.152 at -40 °C and 0.945 at 125 °C (0.996 and 0.763 before), with a drift
   of 5.9 to 9.4% at mid-range.

Run
   vco_ends bench at slow with -40 °C and 125 °C, schematic.

Second ring: drift at ss, third attempt
---------------------------------------

What failed
   With the replica mended, band_tuning was still 0.945 at ss, 1.71 V, 125 °C.
   Band 1 tuned ln f by 0.330 against its step of 0.153 to band 0, twice its
   drift of 6.8% and 0.061 for the count.

Cause
   At mid-range and ss the ring current rose by about 3% from -40 to 125 °C,
   and the ring itself ran about 4% faster when hot at equal current. The
   replica current, which sits near threshold, rose from 9.3 to 33.2 uA over
   the same span (scratch operating points of the source section with vring
   held, ss). At ff the ring runs slower when hot (drift -4.2% in band 0 at
   mid-range), so no fixed fall of the share could centre both corners, but
   the ff margin was 1.4 and had room.

Fix
   A 1/37 copy of the replica current (1/30 as drawn, see the next notes) is
   sourced into the share's reference
   node (``xcomp_sink``, ``xcomp_diode``, ``xcomp_out``), so the share falls by
   about 0.9 uA of reference (about 38 uA of ring current) from -40 to
   125 °C more than before, at every corner. The output mirror of the tuning
   branch went to l=1.5 (the mirror margin note below) and the plate shorts
   were added (the creep note below) in the same step. Scratch sweeps of bands
   0, 1, 2, 6 and 7 at 0.20, 0.325 and 0.45 vdd, both temperature ends, at ss,
   tt and ff, gave:

   - plate shorts alone: margin 0.97 at ss, 125 °C, band 0 top at ss,
     -40 °C 832 MHz;
   - plate shorts and the l=1 mirror: drift 7.5 to 10.9% at ss, because the
     short mirror loses more current at the low drain voltage of cold;
   - plate shorts, l=1.5 mirror and a 1/28 copy: margin 1.41 at ss, 125 °C
     and 1.32 at ff, 125 °C, band 0 top 810 MHz at ss, 125 °C;
   - a 1/37 copy and switches of two fingers on one drain: margin
     1.22 at ss, 125 °C, 1.32 at ff, 125 °C, band 0 top 848 to 854 MHz at ss.

   The vco_ends bench then gave band_tuning 1.391 and 1.231 at slow (-40 and
   125 °C), 1.964 and 1.713 at tt, and 1.559 and 1.330 at fast. The drift at
   mid-range is 3.5 to 6.9% at ss and -6.8 to -3.9% at ff. The local gain
   spread is 1.34 at ff, 125 °C against 1.38, because the share is smallest
   there.

Run
   Scratch sweeps as above, then the vco_ends bench at every corner and both
   temperature ends, schematic.

Second ring: tuning mirror at the edge of triode
------------------------------------------------

What failed
   At ff, 1.71 V, 125 °C and 0.20 vdd in band 0, ``xtune_out`` had vds less
   vdsat of -3 mV, and only 41 to 46 mV at ss, 1.71 V (scratch operating
   points with vring held at its running level).

Cause
   ``xtune_out`` (w=416 l=2) carries about 320 uA at the bottom of the lock
   range with as little as 0.23 V across it, and its vdsat is 0.19 V at ss,
   -40 °C and 0.27 V at 125 °C.

Fix
   ``xtune_load`` and ``xtune_out`` at l=1.5 and w=184 and 478, 1.53 times the
   w/l at about 0.86 of the gate area. The margin at ss rose to about 77 and
   91 mV at -40 and 125 °C in the same scratch points. A w=624 l=2 device gave
   the same margin with 1.5 times the gate area, and its tune_sum pole cost
   9 to 10° at 1 MHz at the top of the lock range against 8° before; at l=1.5
   it costs 7°, and at l=1 5.5° (scratch AC runs of the source section from
   vctrl to the ring current, ss). An l=1 mirror added 1.5% of drift at ss.

Run
   Scratch operating point and AC runs of the source section, ss and ff.

Second ring: frequency creep after a band change, fixed
-------------------------------------------------------

What failed
   See the note on the frequency creep after hold release above.

Cause
   The off bank plates hung on their switches' drain junctions.

Fix
   While its bit is off, each bank group's bottom plate is shorted to its own
   ring node by a minimum nfet_01v8 (``xt0`` to ``xt2`` on each side of each
   stage, gates on the band complements made in the ring), so the plate holds
   no charge. The switch junctions that an off plate used to put in series with
   it now sit on the node, which cut band 0 at ss, 1.71 V, -40 °C from 876 to
   832 MHz. Laying the w=4 and w=8 switches out as two fingers on one drain
   halves their drain junction and gave back 20 MHz of it. Half-size dummies
   driven against the bypass pair take back its channel charge from
   ``share_gate``. In a direct run at slow, band 7 changed to band 0 inside a
   100 ns hold from plates at 0 V, the ring ran 714.906 MHz from 0.6 us and
   714.988 MHz from 1.1 us (0.011%), where the ring before the change ran
   753.851 and 754.575 MHz (0.096%) in the same windows. The loop bench no
   longer starts the plates at their running level.

Run
   Direct ngspice runs of the oscillator fixture at slow, 30 ps fixed step,
   schematic.

Second ring: frequency creep after hold release
-----------------------------------------------

What failed
   In the loop bench's transistor runs the phase error kept moving away from the settled
   phase for every locked cycle, to -172 ps at slow, although vctrl hardly moved. On the
   oscillator alone (band 0, vctrl 0.512 V, ss, 1.71 V, 125 °C, direct ngspice run of the
   loop bench's oscillator deck for 600 ns) the ring ran at 801.0 MHz at 20 ns and at
   803.9 MHz at 580 ns, and was still rising.

Cause
   An off bank unit hangs between its node and the drain junction of its switch, so its
   plate has no DC path but the switch's leakage and the junction's weak forward clamp.
   ring_hold leaves node4, node5 and node6 high and the others low. The plates under the
   held-high nodes sit at ground during hold, so they fall to -587 mV when their node
   first falls, and then climb back over microseconds (-344 mV at 20 ns, -203 mV at
   580 ns for ``xstage0.c0_n``). Their junction capacitance shrinks on the way, and the
   ring speeds up. The plates under node1, node2 and node3 start in their running state
   (-10 to 1182 mV). Hold pulls node0 and node7 low against a pmos, so their plates start
   about 80 mV low and creep a little too. A slower part comes from the share filter. When
   hold falls, its bypass pair leaves share_gate 0.60 mV above ibias_ring (loop bench trim
   run at slow, 10 ns after release), and the 507 kOhm filter lets that decay by only
   0.012 mV in 100 ns, about a 5 us time constant.

Fix
   Not made in the ring yet. The loop bench starts its transistor runs with every off
   plate at its running level, taken from the plate of node1 in a 40 ns oscillator run at
   the same band and vctrl. With that start (0.970 V under the held-high nodes) the ring
   ran at 807.15 MHz at 10 ns and 807.29 MHz at 150 ns, a creep of 0.02% against 0.2%
   over the same span from plates at ground. It also runs 0.8% faster than the early ring
   of the oscillator bench, which the loop bench's trim of the start takes up. The product
   still creeps after every band change, which the band search and trim counts see. A
   precharge of the plates under hold, or a plate bias that settles within the 0.5 us
   before a count, would remove the fast part, and a bypass that injects no charge into
   share_gate the slow part. lvt band switches were tried in a direct run at slow, band 0:
   the ring ran 1.6% faster and crept just as much (814.3 to 817.6 MHz in 400 ns).

Run
   Direct ngspice runs of the loop bench's oscillator deck at slow, schematic.

Second ring: band 7 at ff past the trim's range
-----------------------------------------------

What failed
   After the share trim of the third attempt the logic bench case
   calibration_inside_band7_fast set calibration_failed: at a target 1% inside
   band 7's reach at 0.45 vdd (501 MHz) the trim counts were 198 and 126, a
   difference of 72 against the 65 above which no pump code brings the loop
   gain within half a code step of its target.

Cause
   The replica copy takes about 10% off the share at ff, -40 °C too, where the
   lvt replica already carries 44 uA. The ring's current ratio across the lock
   range rose, and band 7 at ff, -40 °C tuned 1.56 from 0.20 to 0.45 vdd against
   1.48 before. The difference grows as the target falls inside a band, so the
   bottom of band 7 at ff is the worst case, below the product's 600 MHz.

Fix
   ``xtune_deg`` and ``xreplica_deg`` at l=4 (about 1.2 kOhm at tt), which takes
   more off the tuning current where it is largest, in ff. The copy went to 1/30
   to keep the drift down at ss, and the bank switches to w=1.5, 3 and 6, whose
   smaller off junctions gave back band 0's speed at ss and -40 °C. Scratch
   sweeps of bands 0, 1, 2, 6 and 7 at ss and ff, both temperature ends, with
   band 7's tuning at ff, -40 °C and the worst band tuning margin at ss:

   - tuning mirror ratio 2.34: 1.53 and 1.27;
   - ratio 2.34 and a 1/51 copy: 1.51 and 1.15;
   - a 1/80 copy: 1.54 and 1.13;
   - ratio 2.2 with w=0.75 switches: 1.51 and 1.10, band 0 at ss, -40 °C
     839 MHz;
   - l=3 degeneration with ratio 2.2: 1.47 and 1.04, band 0 817 MHz;
   - l=3 degeneration with ratio 2.6: 1.52 and 1.14;
   - l=4 degeneration with ratio 2.6: 1.48 and 1.08;
   - as drawn, l=4, ratio 2.6, a 1/30 copy: 1.50 (a difference of about 63)
     and 1.16, band 0 at ss 836 MHz at -40 °C and 829 MHz at 125 °C.

Run
   Scratch sweeps of the oscillator fixture at ss and ff, schematic, then the
   vco bench, ``make tables`` and the logic bench.
