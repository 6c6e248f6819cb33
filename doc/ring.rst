Ring oscillator
===============

The ring is four pseudo-differential stages with the last pair crossed, so its eight
nodes give the eight phases 45° apart. It runs from its own supply node ``vring``, which
two PMOS mirrors feed from vdd. One carries a fixed share of the bias block's ring
reference. The other carries a tuning current that a square-law V-to-I branch makes from
vctrl, less a replica of the same branch held at 0.5 vdd. The ring slows as vctrl rises
(Kvco < 0). A 3-bit MIM bank on every node sets the band, and band 0 is the fastest.

Every figure in this section comes from the schematic (``ring``, ``ring_stage``,
``oscillator`` and ``bias`` as drawn in circuits/), simulated by the vco bench unless a
scratch run is named.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 14 10 60

   * - Port
     - Direction
     - Use
   * - vctrl
     - in
     - loop filter voltage, lock range 0.20 to 0.45 vdd
   * - band0, band1, band2
     - in
     - bank code, full-swing logic levels
   * - hold
     - in
     - high holds node 0 and node 7 low and shorts the share filter
   * - ibias
     - in
     - the ring sinks the bias port ibias_ring (10 uA at tt) here, into ``xshare_diode``
   * - node0 to node7
     - out
     - ring phases, node k+4 is the complement of node k
   * - vdd, vss
     - supply
     - 1.71 to 1.89 V

Tuning law
----------

The ring current is

   I_ring(v) = 43 (I_ref - I_replica / 30) + 2.6 (I_tune(v) - I_replica)

where I_ref is the bias block's ring reference, I_tune is the drain current of ``xtune`` (gate on vctrl) and I_replica that of
``xreplica`` (gate at 0.5 vdd from a four-strip divider). The replica subtracts the
threshold of the lvt PMOS, which moves by about 0.25 V from -40 to 125 °C. It is 0.85 times
as wide as ``xtune``, so the difference stays positive at 0.45 vdd in fast and hot. Both
degeneration resistors are res_high_po_1p41 at l=4.

The replica sits near threshold, so its current rises about threefold from -40 to 125 °C at
ss (9.3 to 33.2 uA in a scratch operating point) and by about 25 uA at every corner. A 1/30
copy of it (``xcomp_sink``, ``xcomp_diode``, ``xcomp_out``) is sourced into the share's
reference node, so the share falls by about 38 uA from -40 to 125 °C more than the bias
reference alone makes it fall. This cancels most of the ring's own speed-up when hot at ss,
where a starved ring at 1.71 V runs about 4% faster at equal current, and turns the drift
at ff, where the ring runs slower when hot, further negative. The frequency change at
mid-range from -40 to 125 °C is then +2.3 to +6.0% at ss, -2.8 to +0.6% at tt and -6.6 to
-3.7% at ff, from band 0 to band 7 (vco bench).

``xtune`` is long (l=4) and only lightly degenerated (about 1.2 kOhm at tt, res_high_po_1p41 at l=4), so its
current keeps a square law in the overdrive u. The relative slope of the ring current is
then

   d ln I_ring / dv = 2 k K u / (S + k K u^2)

with k the mirror ratio and S the share less the replica term. This is flat where
u^2 is near S / (k K), which is how the share and the mirror ratio were chosen. A
degenerated device gives a current linear in vctrl instead, and the gain then follows
1 / I_ring across the range (a spread of 1.6, see the failure notes).

The replica current is taken out at ``tune_drain`` by its own NMOS diode and mirror, so
both PMOS devices drain into an NMOS diode near 0.5 V and stay saturated over the lock
range at every corner. ``xtune_diode`` carries the difference, ``xtune_mirror`` takes it
from ``tune_sum``, and ``xtune_load`` and ``xtune_out`` mirror it into vring at 2.6 times.

.. list-table::
   :header-rows: 1
   :widths: 22 30 40

   * - Device
     - Size
     - Reason
   * - ``xtune``, ``xreplica``
     - pfet_01v8_lvt w=40 l=4 and w=34 l=4, bulk at source
     - square law, overdrive at 0.45 vdd in slow and cold
   * - ``xtune_deg``, ``xreplica_deg``
     - res_high_po_1p41 l=4 (about 1.2 kOhm)
     - keeps most of the square law, and takes more off the tuning at ff, where the
       current is largest, so band 7 stays inside the trim's range there
   * - NMOS diodes and mirrors
     - nfet_01v8_lvt w=128 l=2
     - drain of ``xtune`` near 0.5 V
   * - ``xtune_load``, ``xtune_out``
     - pfet_01v8_lvt w=184 l=1.5 and w=478 l=1.5
     - ratio 2.6, saturated with 0.23 V across ``xtune_out``, tune_sum pole above 12 MHz
   * - ``xcomp_sink``, ``xcomp_diode``, ``xcomp_out``
     - nfet_01v8_lvt w=4.3 l=2, pfet_01v8 w=2 l=2 twice
     - 1/30 of the replica current, taken out of the share
   * - ``xshare_diode``, ``xshare_out``
     - pfet_01v8_lvt w=16 l=2 and w=688 l=2
     - ratio 43, held down to 0.23 V across ``xshare_out``

Note that vctrl sees 0.73 to 0.74 pF from the source section at 0.325 vdd (scratch AC
run of the source section at tt, ss -40 °C and ff 125 °C), mostly the gate of ``xtune``.
With the drawn C2 plate of about 0.9 pF, C2 comes to 1.6 pF against the 1 pF of the loop
plan, so the plate must shrink to about 0.3 pF or the filter must be recomputed.

Fixed share
-----------

The bias block sinks ibias_ring from ``xshare_diode``, and ``xshare_out`` mirrors it into
vring at 43 times (about 420 uA at tt). The reference is vdd over res_high_po alone, so it
follows vdd and the resistor corner (-15% at slow, +21% at fast) and falls by about 5% from
-40 to 125 °C. That fall and the replica copy above offset most of the ring's own speed-up
when hot.

The mirror gate is filtered by 507 kOhm (ten res_high_po_0p35 strips, l=50) with four
30 x 30 um plates to vdd (7.2 pF) and about 8 pF of ``xshare_out`` gate, a pole near 21 kHz.
A transmission gate driven by hold shorts the resistor, and half-size dummies driven the
other way take back its channel charge. When hold is released, vring steps by about 0.18 V
and couples charge into share_gate through the drain overlap of ``xshare_out``. That charge
decays through the filter with a time constant of about 6 us, and it sets the creep of the
ring after a band change. With one plate share_gate kept about 0.35 mV of it at tt and the
ring crept 0.10% from 0.5 to 3 us after the release, and with four it keeps about 0.20 mV
(scratch runs of the oscillator fixture, 300 ns after a band change from 7 to 0). The share gate must slew from vdd to its operating
point on the reference current alone, so the ring must stay in hold until the bias has
settled. The start-up sequence asserts hold from reset and releases it after 1 us.

Bank
----

Every node carries a bank of one, two and four 2 x 2 um plates switched by band0, band1
and band2. The top plates are on the ring node and the bottom plates go through nfet_01v8
switches (w=1.5, 3 and 6, l=0.15, the two larger as two fingers on one drain) to vss, so the
switches conduct over the whole ring swing. While its bit is off, each group's bottom plate
is shorted to its own node by a minimum nfet_01v8 whose gate is on the bit's complement,
made by an inverter in the ring. An off plate therefore holds no charge, and the ring does
not creep after a band change while plates that were at ground under a held-high node
return to their running level. The off switch's drain junction then sits on the node,
which cut band 0 at ss, 1.71 V, -40 °C from 876 to 832 MHz in a scratch sweep. With
narrower switches laid out as two fingers on one drain, and the changes to the tuning
branch, band 0 tops out at 836 MHz there (vco bench at slow, schematic), 36 MHz above the
800 MHz of range_high at its cold end. There is no fixed plate. The band 7 to band 0 frequency ratio is 2.2 at ss and 1.74 at ff
(scratch sweeps at 0.20 vdd).

Hold
----

While hold is high, ``xhold_n0`` and ``xhold_n7`` (nfet_01v8, w=4 l=0.15) pull node 0 and
node 7 low. Stage 3 then drives node 4 to vring with its own PMOS, and no device pulls node
4 down. Every other node carries one nfet_01v8 w=4 drain with its gate at vss, so all nodes
are loaded alike. On release, node 7 and node 0 rise and launch a normal differential edge.

Bias interface
--------------

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14

   * - ibias_ring into the ring (uA)
     - -40 °C
     - corner
     - 125 °C
   * - tt
     - 10.24
     - 10.10
     - 9.71
   * - slow
     - 8.51
     - 8.12
     - 8.12
   * - fast
     - 12.59
     - 12.59
     - 11.89

The bias bench loads ibias_ring with the ring itself, held, with vctrl at 0.325 vdd. The
bias_ring_current row allows 7.8 to 13.1 uA, which is the vdd over res_high_po spread with
5% for temperature and 3% for the mirrors. The bias bench also gives the time from a 1 us
supply ramp to 95% of the ring reference as 1.07 to 1.52 us, with the share gate as load.

Measured figures
----------------

The vco bench sweeps every corner at its own temperature and, through ``option temp``, at
each temperature end that differs from it, so tt runs at 25, -40 and 125 °C, slow at 125
and -40 °C and fast at -40 and 125 °C. The cold starts and the creep case run at the
corner's own temperature. Frequencies are in MHz. The band 0 top is at 0.20 vdd and the
band 7 bottom at 0.45 vdd. The gain spread is the largest over the smallest local
d ln f / dV over four segments of the lock range, worst band. The tuning margin is the
worst band's ln f tuning across the lock range over its largest adjacent step, twice its
drift from -40 to 125 °C at 0.325 vdd and ln(1 + 2/32) for the count. The drift is taken
from the mid-range points of the two end sweeps.

.. list-table::
   :header-rows: 1
   :widths: 18 10 10 10 10 10 12 10

   * - Case
     - band 0 top
     - band 7 bottom
     - overlap (%)
     - gain spread
     - tuning margin
     - drift (%)
     - vdd - vring (mV)
   * - ss, 1.71 V, -40 °C
     - 836
     - 251
     - 24.5
     - 1.10
     - 1.31
     - 2.3 to 6.0
     - 257
   * - ss, 1.71 V, 125 °C
     - 828
     - 270
     - 20.4
     - 1.21
     - 1.18
     - 2.3 to 6.0
     - 367
   * - tt, 1.8 V, -40 °C
     - 1057
     - 348
     - 31.0
     - 1.15
     - 1.63
     - 0.1 to 2.8
     - 330
   * - tt, 1.8 V, 25 °C
     - 1038
     - 359
     - 26.7
     - 1.18
     - ends only
     - ends only
     - 378
   * - tt, 1.8 V, 125 °C
     - 995
     - 358
     - 24.6
     - 1.26
     - 1.46
     - 0.1 to 2.8
     - 450
   * - ff, 1.89 V, -40 °C
     - 1320
     - 483
     - 34.1
     - 1.23
     - 1.37
     - 3.7 to 6.6
     - 406
   * - ff, 1.89 V, 125 °C
     - 1197
     - 481
     - 26.8
     - 1.31
     - 1.19
     - 3.7 to 6.6
     - 527

Figures are from the vco bench at tt, slow and fast (``signoff sim signoff/pll.toml vco
--corner CORNER -j 1``, schematic, circuits of commit c4943b6). The drift column gives the
size of the change, lowest and highest band. The tuning margin is met at every corner and
both ends, least at ss and 125 °C (1.18, band 2), where the ring runs 2.3 to 6.0% faster
when hot. Before the replica's resistor was shortened and its copy taken out of the share
it was 0.76 there (the failure notes).

Local gain, d ln f / dV in 1/V at the bottom, middle and top of the lock range, band 0:

.. list-table::
   :header-rows: 1
   :widths: 30 16 16 16

   * - Case
     - 0.20 to 0.2625 vdd
     - 0.2625 to 0.3875 vdd
     - 0.3875 to 0.45 vdd
   * - ss, 1.71 V, -40 °C
     - -0.86
     - -0.92
     - -0.85
   * - ss, 1.71 V, 125 °C
     - -0.71
     - -0.79
     - -0.84
   * - tt, 1.8 V, -40 °C
     - -0.82
     - -0.91
     - -0.93
   * - tt, 1.8 V, 25 °C
     - -0.74
     - -0.82
     - -0.87
   * - tt, 1.8 V, 125 °C
     - -0.68
     - -0.77
     - -0.85
   * - ff, 1.89 V, -40 °C
     - -0.76
     - -0.86
     - -0.93
   * - ff, 1.89 V, 125 °C
     - -0.63
     - -0.73
     - -0.82

Band 7 is within 2% of band 0 in every case. The gain is 0.63 to 0.93 /V, above the
0.55 /V of the loop plan, so the gain trim will pick lower pump codes. The model bench
judges the bandwidth rows from the measured gains.

Hold, with band 0 at 0.20 vdd (the largest ring current): node 4 stays within 0.1% of
vring at every corner and temperature end, and node 0 and node 7 sit at 37 to 66 mV and 62
to 109 mV.

Start: hold is released at 1 us after a 20 ns supply ramp, and 2 ns after the latched
pattern. Measured from the release, the worst band runs in order at its final period
within 3.6 ns at tt, 8.1 ns at slow and 2.2 ns at fast (vco bench, start_ns). The ramp
case measures from the release because the start-up sequence holds the ring for its first
microsecond, and the ring would otherwise start on a share gate that is still slewing.

After the ramp the share filter is still charging: at slow the ring in band 1 ran at a
period of 3.06 ns 40 ns after the release and 2.98 ns after 600 ns, against 1.64 ns in the
sweep, and at tt at about 1.5 times the sweep's period. The ramp case's window therefore
holds 24 of the sweep's cycles, the latched case's 12. With 12 in both, the ramp case held
fewer than the 10 edges that the judgement needs in bands 1 to 7 at slow and 4 to 7 at tt,
and each was run again to 600 ns. The sixteen cold starts now take 79 s at tt and 68 s at
slow. At slow the figures are the same either way. At tt bands 4 to 7 read 4.0 to 4.9 ns
over 600 ns and 1.1 to 1.2 ns over 24 cycles, because the share filter's slow charge moves
the period at 600 ns by more than 5% from the early periods; the worst band at tt is now
band 3 (3.6 ns, the same in both). The figures are from the cold starts of the vco bench's
deck run alone at each corner.

Tuning mirror headroom
----------------------

The vco bench takes the margin of ``xtune_out`` to saturation, |vds| less |vdsat|, from the
device's own vds and vdsat in the transient, averaged over the measured window at 0.20 vdd,
where the tuning current is largest. Row ring_tuning_mirror holds the worst band above
50 mV at the corner's temperature and at both ends. With ``xtune_load`` and ``xtune_out``
at l=1.5 the row is met everywhere, least at -40 °C, and band 7, where vring sits highest,
is the worst band (vco bench at each corner, schematic). Before, the margin was 21 to 51 mV
and least at 125 °C.

.. list-table::
   :header-rows: 1
   :widths: 30 16 16 16

   * - Corner
     - -40 °C (mV)
     - corner (mV)
     - 125 °C (mV)
   * - tt
     - 156
     - 173
     - 203
   * - slow
     - 115
     - 153
     - 153
   * - fast
     - 195
     - 195
     - 241

At the crossings the least margin is 51 mV, at ss, 1.71 V, -40 °C with low passives (the
crossings notes).

Creep after a band change
-------------------------

The vco bench repeats the band change of the start-up sequence at the corner's temperature.
The ring is held in band 7 from time zero, so every bottom plate sits at 0 V in the operating
point, the band goes to 0 at 20 ns while hold is still asserted, and hold is released at
100 ns. Band 0 at 0.325 vdd is then counted over 200 cycles from 0.5 us and from 3 us after
the release, both at the same step limit, so the frequency error of trap cancels in the
ratio. Row ring_creep holds the change within 0.1%, and it is met at
every corner (vco bench, schematic). Before every off plate was shorted to its node and the
share filter had four plates, the ring crept by 0.15 to 0.28% (the failure notes, frequency
creep after hold release).

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 16

   * - Corner
     - from 0.5 us (MHz)
     - from 3 us (MHz)
     - creep (%)
   * - tt
     - 874.20
     - 874.57
     - 0.042
   * - slow
     - 704.54
     - 704.82
     - 0.039
   * - fast
     - 1094.47
     - 1095.01
     - 0.049

Scratch runs of the same case at slow with a 25th, a 30th and a 50th of the cycle gave
0.277, 0.270 and 0.277% (before the plates were shorted), so the figure resolves about
0.01%. The step limit is a 25th of the cycle where the cycle is longer than 1.25 ns (slow)
and a 50th below it (tt and fast). At ff and -40 °C a 25th let the truncation error reject a
quarter of the steps, and each step tried took about nine Newton iterations (scratch runs of
0.3 us of the case: 121 s at a 25th, 52 s at a 50th). A 40th at fast took 144,092 points at
6.1 iterations each and 0.88 million iterations in all, against 179,964 points at 4.8 and
0.86 million at a 50th (runs vco_fast_after and vco_fast_before). At tt a 25th took 92,723
points at 6.8 iterations, 0.63 million in all (run vco_tt_after), about what its 146,000 points
at a 50th take at the 4.4 to 4.8 iterations a point of slow and fast, and read 0.044% against 0.042%, so tt and fast stay at a 50th. At slow a 25th also rejects a quarter of its steps, but the case took 66,292
points and 0.40 million iterations (357 s of analysis) against 120,144 points and 0.53
million (589 s) at a 50th, and the creep read 0.039% against 0.038%. The frequencies fall by
about 0.5% at a 25th (708.17 and 708.43 MHz at a 50th at slow), which cancels in the ratio.
The table is from the vco bench at each corner, run alone (signoff sim, schematic, runs
vco_slow_after and vco_fast_before, and at tt the run before the cut); the 50th at slow is
from run vco_slow_before.

Oscillator table and vco bench
------------------------------

The loop model's oscillator table (the block benches of the model bench) read the ring up
to 1.5% slower than the vco bench at ss, 1.71 V, 125 °C, most in band 0 and not at all in
band 7. Direct runs of both decks in bands 0 and 7 at 0.325 vdd, over 150 ns and over 3 us,
showed where it came from. The table's operating point left the bank plates under the
held-high nodes (node4 to node6) at 0 V, so in every band with a switch off they swung to
about -0.39 V after the release and crept back over microseconds, and band 0 was still 0.4%
slow after 3 us. The vco fixture puts every ring node at 0 V in the operating point, so its
plates rise with their nodes under hold and start at their running level (-7 to 1164 mV).
The table's window also sat on the second cycle after the release, while vring was still
settling, and band 0 ran about 1.2% slow in that cycle. Its 100 kOhm loads on the bias block's
other outputs, in place of the pump and amplifier diodes, ran the ring 0.17% slow, and its
finer step moved it by under 0.1%. The vco bench was the nearer to the settled ring, 0.3%
low in band 0 because its window opened 2 ns after the release.

Both decks now start from an operating point with every ring node at 0 V and hold asserted,
open the window 4 ns after the release, run 50 to 54 steps of each run's own cycle, drive
vctrl through 1 kOhm with 1 pF and load the bias block's other outputs with the same
diodes. The vco bench counts at least four whole cycles of phase0 and the table 1.15 periods
of the eight phases. The table now reads 0.02 to 0.25% below the bench at slow and within
0.08% of it at fast (-40 °C), against 1.47% below to 0.12% above and 0.97% below to 0.01%
above before. The rest at slow is a slower settling at the bottom of the lock range, where the
tuning current is smallest, which the bench's longer window averages further. The window
cannot open earlier, because at 3 ns the table read 0.7 to 1.2% slow at 0.45 vdd at slow.
At slow the table takes about the same CPU as before (89 against 95 s at 125 °C, and 58
against 59 s at -40 °C), but at fast it takes 190 against 100 to 108 s at -40 °C, because
the 4 ns are a larger share of its short periods. The vco bench's sweep took 12% more CPU
at slow and 25% less at fast than with its earlier window.

Source noise
------------

The relative noise of the ring current was taken from a scratch .noise run of the source
section alone (the devices from ``xreference_r1`` to ``xshare_out``, with the bias block,
vctrl at 0.325 vdd and vring held 0.4 V below vdd). It was shaped by the third-order loop
(fz 0.32 MHz, fp 6.7 MHz, crossover 1.27 MHz, β 0.7) and integrated from 10 kHz to 25 MHz.

.. list-table::
   :header-rows: 1
   :widths: 34 18 18 16

   * - Case
     - S at 100 kHz (1/Hz)
     - S at 1 MHz (1/Hz)
     - jitter (ps)
   * - tt, 1.8 V, 25 °C
     - 6.2e-14
     - 2.4e-15
     - 7.5
   * - ss, 1.71 V, -40 °C
     - 1.0e-13
     - 2.6e-15
     - 8.3
   * - ff, 1.89 V, 125 °C
     - 4.2e-14
     - 2.3e-15
     - 7.1

The white part above the loop zero dominates. It comes from the NMOS and PMOS mirrors,
which run near weak inversion so that they keep their drains low and their outputs
saturated at 0.23 V. An ideal 10 uA reference in place of the bias block lowers the tt
figure to 7.1 ps, and four times the area in the mirrors changes it by less than 0.1 ps.
These entries belong in the jitter budget beside the 7 ps of the ring stages, which
exceeds the 14 ps row unless the mirror noise is lowered.

Review of the ring plan
-----------------------

The plan of this ring was reviewed with the specification and the architecture alone. Its
six findings were handled as follows.

.. list-table::
   :header-rows: 1
   :widths: 8 60

   * - No.
     - Outcome
   * - R1
     - The mirrors did lose their ratio at 0.25 V (2.26 of 2.8 at ss, -40 °C). Both mirrors
       went to l=2 and lower current density. The vco benches print the share, the tuning
       mirror current and vring at both ends of the lock range in bands 0 and 7, and the
       range rows judge the result directly. No headroom row on current was added.
   * - R2
     - Confirmed at 0.17 V across ``xtune``. The drain now sits on a w=128 l=2 lvt diode
       near 0.5 V, and the replica drains into its own diode.
   * - R3
     - Adopted. The band_tuning row requires tuning of step plus twice the drift plus the
       count resolution, with the drift measured in the same run at both temperature ends.
   * - R4
     - Confirmed at 7.1 to 8.3 ps from the sources. Not fixed.
   * - R5
     - Adopted. The bias_ring_current row allows 7.8 to 13.1 uA.
   * - R6
     - The bulk of ``xtune`` and ``xreplica`` is at its source, with a wire load for the
       n-well on each source node.

Bench run time
--------------

The vco bench spends most of its CPU time in the creep case, which runs 3.4 us at a fixed
step, and at ff and -40 °C in the cold starts. Analysis seconds by case, from ``rusage`` after
every transient in scratch copies of the decks (schematic runs vco_slow_before and
vco_fast_before):

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14

   * - Case
     - slow (s)
     - fast (s)
     - iterations a point
   * - sweep, both temperatures
     - 193
     - 312
     - 5.0 and 6.5
   * - sixteen cold starts
     - 79
     - 302
     - 5.3 and 12.8
   * - creep case
     - 589
     - 868
     - 4.4 and 4.8

At ff and -40 °C the ramp cases took about 17 iterations a point and rejected 600 of about
1,500 steps each, because after the release their step is left to the truncation error.
The sweep's bands 4 to 7 took 9 to 16 iterations a point at a 50th of their cycle there, and
band 0 about 4.5, so the step there is too long in time rather than in cycles. Both remain
as they were.

The phases bench solves with KLU and saves only the eight phases. Every sample at every corner
gave the same spacing error, frequency error and vctrl to the last printed digit (runs
phases_CORNER_before and phases_CORNER_after for tt, slow and fast, schematic).

.. list-table:: CPU seconds of signoff sim, one bench and one corner at a time, schematic
   :header-rows: 1
   :widths: 20 14 16 16

   * - Bench
     - Corner
     - before (s)
     - after (s)
   * - vco
     - slow
     - 878
     - 645
   * - vco
     - fast
     - 1501
     - unchanged
   * - vco
     - tt
     - not run
     - unchanged
   * - phases
     - slow
     - 246
     - 197
   * - phases
     - fast
     - 196
     - 179
   * - phases
     - tt
     - 245
     - 183

The vco run at slow after the change also tried a sweep prediction from the same point at the
temperature before, which repeated more runs than the band-to-band prediction (95 against 91
at slow, 92 against 87 at fast) and was not kept. Its -40 °C figures at slow therefore differ
in the last digits (tune_margin 1.174 against 1.180), and the bench as kept gives the sweep of
run vco_slow_before. The fast bench is as before, because the creep case there stays at a
50th. Timings on the shared machine vary by about 10% between identical runs, so the
iteration counts are the firmer measure.

The phase detector and prescaler decks solve with KLU, and they and the divider decks save
only the waves they measure. Runs pfd_tt_before, prescaler_tt_before and divider_tt_before
are of commit 530b483, and pfd_tt_after, prescaler_tt_after and divider_tt_after of commit
7a890a8, each at tt on the schematic with other runs sharing the machine.
The prescaler and both pfd runs (tt and the -40 °C run that ``signoff sim`` adds for the slow
corner's cold rows) printed the same figures, except the pfd at tt, which moved by at most
0.001 ps in its widths and skews (reset_ps 268.833 against 268.834) and by 0.001 uW in
power_uw. The divider printed the same ratio and runaway lines. Saving one wave did not
shorten the divider's two ratio runs, which take at least 100,000 points at a 50th of the
input period and are nearly all of the bench's time.

.. list-table:: CPU seconds at tt, user time of signoff sim, before and after
   :header-rows: 1
   :widths: 30 20 20

   * - Bench
     - before (s)
     - after (s)
   * - pfd, tt and -40 °C
     - 187
     - 176
   * - prescaler
     - 56
     - 46
   * - divider
     - 369
     - 359
   * - vco
     - 864
     - unchanged

The vco bench at tt (run vco_tt_before) spent about 9 of its 14.4 minutes in the creep case,
and a longer step limit there takes about as many Newton iterations over the case (see the
creep after a band change), so the bench was left as it was.

Verification
------------

.. list-table::
   :header-rows: 1
   :widths: 24 28 14 34

   * - Row
     - Figure
     - Limit
     - Where
   * - ring_gain_flatness
     - vco.gain_ratio
     - max 1.38
     - every corner
   * - ring_gain_flatness_ends
     - vco.gain_ratio_ends
     - max 1.38
     - every corner, worse temperature end
   * - range_high_cold
     - vco.fmax_cold_mhz
     - min 800 MHz
     - every corner, -40 °C
   * - range_low_hot
     - vco.fmin_hot_mhz
     - max 600 MHz
     - every corner, 125 °C
   * - band_overlap_ends
     - vco.overlap_ends_pct
     - min 5%
     - every corner, worse temperature end
   * - band_tuning
     - vco.tune_margin
     - min 1
     - every corner, worse temperature end
   * - ring_hold, ring_hold_ends
     - vco.hold_node4_ratio, vco.hold_node4_ratio_ends
     - min 0.8
     - every corner, and the worse temperature end
   * - ring_tuning_mirror
     - vco.mirror_margin_v
     - min 50 mV
     - every corner, its own temperature and both ends
   * - ring_creep
     - vco.creep_pct
     - max 0.1%
     - every corner
   * - bias_ring_current
     - bias.ibias_ring_ua
     - 7.8 to 13.1 uA
     - every corner, both temperature ends
