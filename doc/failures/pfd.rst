Phase detector failures
=======================

Reset too short for the kit flops at slow and cold
--------------------------------------------------

The reset pulse is self-timed. With sky130_fd_sc_hd__dfrtp_1 as the phase flops, reset_b
fell when both outputs were high and rose as soon as they fell, so it lasted one
reset-to-Q delay and one nand2 delay. At ss, 1.71 V and -40 °C (the crossing slow_cold)
that was 295 ps. The reset clears Q in two stages, but the master latch is cleared through
two series hvt pmos. In a direct ngspice run of the pfd testbench deck at skew 0, the
master's inner node had reached only about 0.8 V when reset_b rose. The master was then
restored, the clock was still high, and Q set again. The pfd oscillated with a period of
about 640 ps until the reference fell, and phase_ok read low with aligned edges.

A longer reset does not help, because the same load on reset_b also delays its falling
edge and widens the pulse at up. Direct ngspice runs of the pfd testbench deck with the
kit flops at that crossing with skew 0, and with the gate load ``xreset_trim`` widened in
a copy, gave the figures below. The slow column is the same deck at 125 °C, and its first
entry is the sign-off's pfd run at slow.

.. list-table::
   :header-rows: 1
   :widths: 18 18 18 18 28

   * - xreset_trim w (um)
     - reset_b low (ps)
     - up width (ps)
     - up width at slow (ps)
     - Result
   * - 0.42
     - 295
     - 370
     - 381
     - oscillates
   * - 1
     - 311
     - 398
     - not run
     - oscillates
   * - 1.5
     - 324
     - 420
     - 445
     - resets
   * - 2
     - 338
     - 442
     - 473
     - resets

The flop needs between 311 and 324 ps of reset there, which puts pfd_reset above 400 ps
at the slow corner.

The pfd now has its own flops, in the topology of dfrtp_1 with d tied high, so that their
slave nodes can be reached. reset_b is driven by one complex gate. It falls when both Q
are high, and the inverter ``xreset`` then holds it low until both slave nodes have
fallen, which happens after the masters have cleared. Q still clears through the slave's
output stage, so the width at up is set by the set edge, the gate and the clear of Q, and
the reset lasts as long as the latches need. The pmos of the flops and the gate are
standard vt. A first version with hvt pmos as in the kit cell was about 160 ps slower from
clock to Q than the kit flop at the slow_passives_low crossing, and idle then rose after
the phase_ok sample.

The widths below are pfd_reset and pfd_reset_down as printed by ``signoff sim`` of the pfd
testbench, schematic, at each corner and crossing named. reset_b low is from a direct
ngspice run of the same deck at skew 0.

==========================  ==============  ================  ================
Run                         Up width (ps)   Down width (ps)   reset_b low (ps)
==========================  ==============  ================  ================
tt                          265.1           264.3             944
slow (ss, 1.71 V, 125 C)    358.6           357.8             1190
fast (ff, 1.89 V, -40 C)    211.3           210.6             716
slow at -40 C               337.9           336.8             1367
fast_hot_low                265.5           264.6             753
fast_passives_high          211.3           210.6             716
slow_passives_low           358.6           357.8             1190
==========================  ==============  ================  ================

With the kit flops the widths were 208 ps at fast and 381 ps at slow. The loop's static
offset depends on these widths. In the same direct runs, idle rises 121 ps before the
phase_ok sample at slow_passives_low, against 88 ps with the kit flops. An input edge that
arrives while reset_b is low is lost, and the reset lasts at most 1.4 ns of the 20 ns
reference period. The pfd draws 80.9 uW at tt (power_uw). The slow and cold case is kept
as the rows pfd_reset_cold, pfd_reset_down_cold, phase_ok_aligned_cold and
pfd_measures_cold.

Divided edge slower than the reference edge
-------------------------------------------

In the loop at tt and slow the down flop fired 37.5 ps (tt) and 57.5 ps (slow) late against
the vdd/2 crossing of div, because the divider's output stage gave a 150 to 193 ps edge
against 25 to 33 ps from the kit buf_2 on ref. The flops' clock inverters are small, so their
delay follows the input slope, and the offset went straight into the loop's static phase
error. The pfd testbench drove both pins through buf_2 and could not see it.

Both pins now pass through the same kit buf_2 inside the pfd (``xref_in`` and ``xdiv_in``),
with equal loads, before the flops and the phase_ok sample paths, and the divider's output
stage is a real driver (see the divider failure notes). The pfd testbench drives div through
the divider's retiming flop and output stage (``divider_output``), the flop clocked at
200 MHz through a minimum inverter as in the divider, and ref through buf_2 as the loop does,
and prints input_skew_ps, the delay from div to q_down less the delay from ref to q_up at
aligned edges. A first form ran the whole divider at 800 MHz through the phase buffer, which
took about four times the CPU.

In a scratch deck of that case at tt on the earlier netlists, div rose in 137 ps and down
fired 33.3 ps late. The figures below are from the pfd testbench on the schematic (signoff
sim of the pfd bench at each corner).

==========================  ================  ================  ================
Run                         input_skew (ps)   Up width (ps)     Down width (ps)
==========================  ================  ================  ================
tt                          5.11              268.8             261.8
tt at -40 C                 4.73              261.0             254.6
slow (ss, 1.71 V, 125 C)    6.94              362.6             353.9
slow at -40 C               10.02             343.4             333.2
fast (ff, 1.89 V, -40 C)    5.12              212.6             209.2
==========================  ================  ================  ================

The whole-divider form read 5.70, 6.45, 6.84, 6.83 and 3.85 ps in the same runs, so the
skew follows the edge of ret_q by a few ps. Row pfd_input_skew holds it within 10 ps at the
corner's own temperature. At slow and -40 C it sits at the limit and has no row.

The table in the section above is of the pfd before the input buffers. Down still fires a
few ps late, and div carries the logic's buf_2 and route, which ref does not. The input
buffers add 81 ps to the phase_ok sample delay at tt (1041 ps, and 1465 ps at slow), and
phase_ok still reads high with aligned edges and low with 3 ns of skew either way at every
run above. The pfd draws 86.0 uW at tt. The down width at fast is 209.2 ps against the 200 ps
limit (210.6 ps before the input buffers).

The flops' own reset keeps reset_b low for 1.06 ns at tt after the later flop output rises
(the model bench's pfd deck, schematic). The loop model takes this dead time as pfd_dead_s,
apart from the pulse width, so an input edge inside it is lost there too.
