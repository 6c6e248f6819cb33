Pump, PFD and bias failures
===========================

Kit delay cells abort at the slow corner
----------------------------------------

The first phase check delayed ref and div through sky130_fd_sc_hd__dlygate4sd3_1.
At ss and 125 C ngspice stopped with a fatal BSIM4 parameter error (negative Dsub
and Pclm) in the pfet_01v8_hvt inside the cell. The hvt PMOS bin used by the delay
cells is broken at that corner. The 1 ns sample delays are now a res_high_po and
MIM rc between a buf_4 and a buf_1, and no delay cell is used. The failure came
from a direct ngspice run of the delay cells at ss, 1.71 V, 125 C.

Long weak PMOS has no valid model at the slow corner
----------------------------------------------------

The bias start-up pull-up was first drawn as pfet_01v8 w=0.42 l=20. At ss and
125 C the model check stopped with a negative Pclm for that bin. The device was
shortened to l=10, and long devices in the bias now stay at l=10 or below. The
failure came from a direct ngspice run of the bias at ss, 1.71 V, 125 C.

Bias start-up stuck at the fast corner
--------------------------------------

At ff and -40 C the beta multiplier settled with the start-up node still high and
the ring output at 2.4 uA instead of about 8 uA. The start-up sense NMOS
(w=1 l=1) could not pull the node below the weak pull-up with the core gate at
0.67 V, so the kick device kept forcing current into the core. Widening the sense
device to w=4 l=0.5 cleared that corner but not the next case. The failure came
from a direct ngspice ramp of the bias at ff, 1.89 V, -40 C.

Bias start-up stuck at slow and cold
------------------------------------

The start-up still sensed the core gate voltage. At ss, 1.71 V and -40 C the core
settled with nbias and pbias both at 0.58 V and the kick device fully on, and the
ring output read 0.13 uA. At that voltage the sense NMOS is below threshold, so
it never releases the kick. The start-up now senses current: a PMOS copy of twice
the core current holds the sense node high against a weak pull-down, and a PMOS
kick injects into nbias only while that node is low. A single nfet_01v8
w=0.42 l=10 pull-down drew about 10 uA at fast and cold and left the kick partly
on, which raised the ring output to 14.8 uA at ff, 1.71 V and -40 C. Three such
devices in series fixed it. The failures came from the bias testbench at the slow
corner with temp=-40 and at the fast corner with vdd=1.71.

Pump reference follower in triode
---------------------------------

With the pump reference diode on pfet_01v8 (w=6 l=2), its gate sat 1.17 V below
vdd, so the bias follower drain was only 0.1 V above its source. The reference
amplifier railed at vdd and iref read 2.50 uA instead of 2.88 uA at tt. The pump
mirror is now pfet_01v8_lvt, which leaves the follower about 0.43 V of drain
headroom. The same run showed 10 mV of systematic offset in the reference
amplifier, because its pfet_01v8 load sat 0.7 V away from the output. An lvt load
brought it to 3.6 mV. Both came from direct ngspice runs of the bias at tt.

Reset pulse outside 200 to 400 ps
---------------------------------

A reset delay of a 5 um res_high_po and a 3 x 3 um MIM gave 566 ps at tt. Without
any delay the kit flops and nand2 already give 261 ps at tt, 360 ps at slow and
194 ps at fast. An rc does not narrow that spread, because the slow corner also
raises the resistor and the capacitor, and the kit rc moves by 1.8x from fast to
slow against 1.9x for the gates. The reset was later rebuilt around the pfd's own
flops (Phase detector failures). The pfd testbench then read 7 ps more width on down than on up, because
the flop that stands for the logic's phase_ok sampler was clocked from the same
ref net as the PFD and slowed its edge. That flop now has its own driver. The
final widths are in the pfd testbench runs at tt, slow and fast.

Current in the held vctrl source rings under trap
-------------------------------------------------

The first pump testbench held vctrl with an ideal voltage source. Under trap the
source current alternated by about 45 uA every time step after each switching
edge, and the measured currents were off by up to 7%. A 100 ohm resistor and a
10 pF capacitor now sit between the source and vctrl. The ringing showed in a
direct ngspice run of the pump testbench deck at tt, code 0, vctrl at 0.45 vdd.

Replica loop underdamped
------------------------

Lengthening the replica amplifier input pair to 2 um cut its offset from 3.8 mV
to 1.2 mV but also cut its transconductance, so the loop crossover fell below the
zero of the 10 kohm and 2.6 pF compensation. After a 6 ns single-sided pulse the
replica node overshot by 25 mV and still sat 2 mV off 150 ns later. The zero
resistor is now a 25 um strip of res_high_po_0p35 (25.8 kohm at tt), the
replica capacitor 2 pF and the compensation capacitor 5.2 pF. This also halves
the change of sink current during a long single-sided pulse. The ringing
showed in a direct ngspice run of the pump testbench deck at tt, code 3, vctrl
at 0.20 vdd.

Control script pitfalls in ngspice
----------------------------------

``compose skews values -3e-9 -2e-9`` was parsed as one difference, so the skew
list lost its negative entries. Negative values are now written in parentheses.
The ``<`` and ``>`` operators in ``if`` and ``let`` lines were taken as
redirection, so ``lt`` and ``gt`` are used. Both showed in the first signoff runs
of the pfd testbench at tt.

Bias leaks through the divider switch when disabled
---------------------------------------------------

With enable low the bias still drew 193 nA at fast, 125 C and 1.71 V, and 255 nA
at 1.89 V. The divider top switch (pfet_01v8 w=2 l=0.15) leaked 180 nA into the
divider, which sat at 91 mV. The switch is now w=4 l=0.5, which leaves about
44 nA in the whole block at that corner and moves iref by 0.2%. The leakage
showed in the bias testbench at the fast corner with temp=125 and vdd=1.71.

Ladder Thevenin resistance at slow and cold
-------------------------------------------

With standard-threshold transmission gates (nfet_01v8 w=10, pfet_01v8 w=20) the
worst tap read 4.98 kohm at ss, 1.71 V and -40 C, against 3.39 kohm at tt. At
0.45 vdd neither gate device has much overdrive when cold. The gates are now
nfet_01v8_lvt and pfet_01v8_lvt, and the worst tap reads 3.61 kohm at that
crossing and 3.91 kohm at the slow corner. Both figures come from the ladder
testbench.

Off segment gates leak into the pump reference
----------------------------------------------

At ff, 125 C and 1.71 V code 0 gave 5.25 uA where the code 3 current and the
mirror ratio called for 6.9 uA. Each off gate pass device (pfet_01v8_lvt w=0.5
l=0.35) leaked 0.3 uA from its parked gate at vdd into iref, and at code 0 all
three are off. The pass devices are now w=0.42 l=1, which leak about 6 nA each,
and code 0 reads 7.11 uA at that crossing. Both figures come from the pump
testbench at the fast corner with temp=125 and vdd=1.71.

Replica amplifier offset at fast and hot
----------------------------------------

The same crossing showed 6.4 mV between replica and vctrl at code 0 with vctrl
at 0.20 vdd. The amplifier load diode (nfet_01v8 w=2 l=2) sat about 90 mV above
ngate because the sink runs at a much lower current density, and the gain at
125 C was too low to absorb that. The load is now w=4.6 l=2, which matches the
sink at code 2, and the worst offset at that crossing is 1.6 mV.

Sample delay doubled at slow and cold
-------------------------------------

The phase check delay, first driven by a buf_1 into a 10 um strip and 72 fF,
measured 0.80 ns at fast but 1.60 ns at slow and 1.91 ns at ss, 1.71 V and
-40 C. The buf_1 output resistance at slow and cold was comparable to the strip
and added to the rc. The driver is now a buf_4 and the strip 13 um long. The
delay is printed as sample_delay_ps by the pfd testbench.

Unequal up and down switch drive
--------------------------------

The first loop locked 70.9 ps from zero phase at tt and 96.9 ps at slow (the
design review, finding L4). The sink switches were driven through buf_2 and
and2, the source switches through inv_2 and or2, and enable was gated into
every switch gate, so the two switch pairs changed state at different points of
their edges. Every switch gate is now one inv_4 from its own pfd output, the
pfd splits each flop output into a true and a complement path held together by
cross-coupled inverters, and enable acts on series devices in the two output
paths instead of the gates. The pump testbench drives the pump from copies of
the pfd output stages and prints the effective widths, each path's charge from
a 300 ps pulse alone over the source current. The worst case over codes and
vctrl from 0.20 to 0.45 vdd is:

==========================  ==================  =========================
Run                         Up minus down (ps)  Both pulses together (ps)
==========================  ==================  =========================
tt                          +2.3                +2.4
tt at -40 C                 +1.8                +2.0
slow (ss, 1.71 V, 125 C)    +4.3                +4.8
slow at -40 C               -8.2                -7.4
fast (ff, 1.89 V, -40 C)    +0.9                +1.2
==========================  ==================  =========================

The slow and cold entry, which missed at code 0, is taken up in the next
section. The figures come from signoff sim of the pump testbench, schematic,
at each run named.

Source node charge at slow and cold
-----------------------------------

With the output parking devices in place, the pump testbench at ss, 1.71 V and
-40 C gave -6.9 ps of width skew at code 0 with vctrl at 0.20 vdd (down 323.7 ps,
up 316.8 ps), against +1.7 ps at code 3. The source steering was a pair of
pfet_01v8_lvt w=2 l=0.35. Below about 0.3 vdd at that crossing a pfet switch
with its gate at ground is saturated, so the source node sits at its threshold
and overdrive (0.82 V) instead of near vctrl. Both switches conduct for about
20 ps at each edge, and the node dipped by 11 to 20 mV and recovered over
several hundred ps through the switch transconductance. The node carries the
mirror drains, so the charge of that recovery is a fixed charge on a 300 ps
pulse and weighs most at the lowest Icp. Direct ngspice runs of the testbench
deck at that crossing separated the cause:

=====================================================  =============  =============
Change (code 0 and code 3, vctrl 0.20 vdd)              Code 0 (ps)    Code 3 (ps)
=====================================================  =============  =============
none                                                    -6.9           +1.7
10 fF more on the source node                           -17.4          -2.6
mirror drain junctions removed                          +4.0           +4.5
source switches w=4                                     -4.7           +3.5
source switches w=1                                     -8.8           -0.5
switch bodies tied to the source node                   -16.2          -4.5
=====================================================  =============  =============

Switches of nfet_01v8 w=1 alone keep the node near vctrl at the low end, but at
0.45 vdd and -40 C they cannot carry the current (-127 ps), and nfet_01v8_lvt
w=1 alone gave -25.6 ps at code 3 there. Each path is now a transmission gate of
pfet_01v8_lvt w=1 l=0.35 and nfet_01v8_lvt w=1 l=0.15, and each of the two
inverters drives the pfet of one path and the nfet of the other, so the pfd
outputs carry the same load as before.

The pump testbench (signoff sim, schematic) then reads:

==========================  ==================  ==================
Run                         Width skew before   Width skew after
==========================  ==================  ==================
tt                          2.93 ps             2.96 ps
tt at -40 C                 2.14 ps             1.97 ps
slow (ss, 1.71 V, 125 C)    5.36 ps             6.10 ps
slow at -40 C               6.90 ps             2.88 ps
fast (ff, 1.89 V, -40 C)    1.69 ps             2.53 ps
ss, 1.71 V, 125 C, low rc   6.30 ps             6.22 ps
==========================  ==================  ==================

The "before" entry at the low passives crossing is a direct ngspice run of the
same deck, the "after" entry is signoff sim of benches/crossings.toml. Mismatch,
amplifier offset and disabled offset stay within 0.5 %, 1.6 mV and 1.3 mV at
every run. The slow corner still misses the 5 ps limit, and the transmission
gates spread it over vctrl. Up is the wider path by 6.0 ps at code 0 and
0.45 vdd, and down by 5.4 ps at code 3 and 0.20 vdd (direct runs). Up stays
within 310 +- 1.5 ps while down falls from 314 to 304 ps across vctrl, because
the threshold of either gate device moves with vctrl along the slow gate
edges. The other gate sizes tried (pfet w=0.5 to 2, nfet w=0.6 to 1.5) gave
5.3 to 9.6 ps at the slow points that were run.

Pump current for the drift bandwidth
------------------------------------

With band and code held from one temperature end to the other, the loop model
gave 3.16 MHz at tt and 3.24 MHz at fast against the 3.0 MHz limit of
drift_bandwidth_high. The source mirror segments are now 0.91 of their former
widths, which with the transmission gates gives about 0.92 of the former code
currents. The model bench gives:

==========================  =========  =========  =========
Figure                      tt         slow       fast
==========================  =========  =========  =========
bandwidth_low (MHz)         1.83       1.37       1.56
bandwidth_high (MHz)        1.94       1.93       2.16
phase_margin (deg)          62.7       62.7       60.7
lock_time (us)              15.9       17.2       15.2
jitter (ps)                 8.00       9.75       7.47
drift_bandwidth_low (MHz)   1.213      1.243      1.238
drift_bandwidth_high (MHz)  2.926      2.492      2.991
drift_phase_margin (deg)    61.8       64.4       57.2
drift_vctrl_margin (V)      0.111      -0.0075    0.041
==========================  =========  =========  =========

Every row that was met stays met, but with little margin at both ends of the
drift pair (1% on drift_bandwidth_low at tt and 0.3% on drift_bandwidth_high at
fast). drift_vctrl_margin at slow moved from -6.6 mV to -7.5 mV and is still
the band tuning miss of the ring. A finer step of the codes was not tried.

Shared enable device moved the current source nodes
---------------------------------------------------

The first output enable used one device for both outputs and one matching
device for both dump paths. A single-sided pulse then moved the source and sink
nodes by the drop of the shared device, and the down width fell by about 25 ps
from 0.20 to 0.45 vdd in a direct ngspice run at tt. Each path now has its own
device, so each current source sees the same drop in both states.

Enable devices nearly off at slow and cold
------------------------------------------

With nfet_01v8 (w=2 l=0.15) as enable and matching devices, at ss, 1.71 V and
-40 C with vctrl at 0.45 vdd, the source-side matching device dropped 0.32 V
and the down width read 420 ps against 306 ps up at code 2. The four devices
are now nfet_01v8_lvt. The failure came from the pump testbench deck at that
crossing, run directly in ngspice.

Complement paths one stage apart
--------------------------------

A first split of the pfd outputs used two inverters for up and three for up_b,
with a dummy gate load to match the mean delay. The complement crossed the true
output up to 11 ps away, and the widths differed by up to about 15 ps at tt.
One cross-coupled pair at the middle nodes still left about 10 ps between the
crossings at some corners. Two pairs in series bring the crossings within a few
ps, and the pfd testbench prints them.

Short-pulse charge below the solver tolerance
---------------------------------------------

A 300 ps pulse delivers 2 to 6 fC, below the default chgtol of ngspice (10 fC).
The widths then moved with the step limit, for example 305 ps at a 10 ps limit
against 342 ps at 50 ps in the same case at tt. With two whole pfds driving the
pump and a 0.1 ns step limit, trap also rang after the inv_4 edges and made
extra pulses on up, and each run took about 40 s. The pump testbench now sets
reltol=1e-4 and chgtol=1e-16, which agrees with reltol=1e-6 within 0.3 ps at
ss, -40 C and code 0, and it drives the pump from copies of the pfd output
stages.

MIM plates beyond the kit's range
---------------------------------

C1 was four 49.85 um plates, the pump's zero capacitor one 50.8 um plate and
the replica capacitor one 31.5 um plate, beyond the 2 to 30 um side that the
kit's generator draws (the design review, finding L5). An ngspice ac run of
the kit model gives 2.0 fF/um2 over (w + 0.15 um)(l + 0.15 um) at tt (9.25 fF
for a 2 um plate, 1818 fF for a 30 um plate), so the model has no separate
perimeter term. C1 is now sixteen 24.85 um plates, the zero capacitor four
25.33 um plates and the replica capacitor two 22.23 um plates, each within
0.1% of its former total.

Correction that follows the pulse history
-----------------------------------------

The first matching loop dumped the idle side's current onto the 2 pF replica
node and referenced the replica amplifier to vctrl. A one-sided pulse then fed
the replica node with the idle current for the whole pulse, so ngate followed
the pulse duty, and the reference carried the zero resistor's I R step. Direct
ngspice runs of the landed netlist at slow (ss, 1.71 V, 125 C), code 2 and
vctrl 0.515 V, on the real filter, the disabled ladder and the held ring, gave:

=====================================================  =====================
Case                                                   Charge per cycle (fC)
=====================================================  =====================
0.3 ns up pulse from rest                              -2.60
0.3 ns up pulses after ten 5 ns down pulses at 50 MHz  -0.98, -0.63, -0.65
zero phase error after ten 10 ns up pulses             -4.9 to -7.1
=====================================================  =====================

A replica pump was drawn next: an always-on replica of the source segments and
the sink, which carries no switched current, held at cap_top by the replica
amplifier, and the steered-off currents flowing into a dump node that a
two-stage buffer inside the pump holds at vctrl.

A replica at a quarter of the widths was tried first. The narrow devices sit
at another threshold in the kit model, and at slow the quarter copy set the
sink 27% above the source (11.3 uA against 9.0 uA at code 2). The replica was
then drawn as a full copy of every segment and of the sink.

The first buffer had a 3 uA tail and 0.2 pF of Miller capacitance, so it slewed
at about 15 mV/ns while vctrl moved at 9 mV/ns during a 10 ns pulse, and dump
stood 97 mV off vctrl at the end of the pulse. A wide pull device (w=24 l=1)
also loaded the first stage, so the output resistance at the pulse edges was
set by the ratio of its gate to the Miller capacitor. The buffer was then given a
16 uA tail, a 35 fF Miller capacitor and a minimum-length pull device, which
gives about 140 MHz of loop gain with 52 degrees of margin at slow. A first
stage load of minimum length gave 4 mV of offset that followed vctrl, so the
load stays at l=1. A dump node 10 mV off vctrl moves about 0.3 fC onto vctrl
at every switch edge (direct runs at slow, code 2).

Charge taken through a 0 V source between the pump and the filter also carries
the charge that the pump's own capacitance on vctrl (about 20 fF) exchanges as
vctrl relaxes towards cap_top after a pulse: 1.2 fC in the first cycle after
ten 10 ns up pulses at slow, with no pulse in that cycle. This is no pump
current, so the scratch decks ran each history case a second time without the
pulses under test and took the difference.

After these changes the direct runs at slow, code 2 and 0.515 V read:

=====================================================  ==========  ==========
Case                                                   Alone (fC)  After (fC)
=====================================================  ==========  ==========
0.1 ns up after ten 5 ns down                          -0.903      -0.765
1 ns up after ten 5 ns down                            -8.22       -7.86
0.1 ns down after ten 5 ns up                          0.642       0.513
1 ns down after ten 5 ns up                            8.07        7.93
=====================================================  ==========  ==========

At zero phase error after ten 10 ns pulses the worst cycle delivers -0.28 fC
after up pulses and 0.18 fC after down pulses, decaying over the following
cycles. The 0.1 ns pulses still miss the 10% limit, at 15 to 20%. With dump tied to
vctrl by an ideal source the same cases gave 10.9% and -8.1%, so about half of
the error is the buffer's lag behind vctrl as vctrl relaxes (the lag is the
slope over the loop gain's crossing), and the other half is not yet traced.
The buffer's drains swing with every pulse, so the buffer was given its own
bias diode turned around from iref. This did not change the error (15.3% and
-20.0%). Cascodes on the source and sink would cut the capacitance of the
nodes that move onto vctrl by about three, and are the next step.

Width skew on the replica pump
------------------------------

This is the second recorded attempt at pump_width_skew (the first is in
Source node charge at slow and cold). On the replica pump with the dump
buffer, driving the real filter and the held ring, the up width rises with
vctrl while the down width stays near 305 ps:

==========================  ==========  ==========  ==========
Code 0 (ps)                 0.20 vdd    0.325 vdd   0.45 vdd
==========================  ==========  ==========  ==========
up, tt                      310.8       312.2       316.3
down, tt                    308.0       303.9       304.8
up, slow                    309.5       313.7       316.6
down, slow                  311.3       304.3       302.7
==========================  ==========  ==========  ==========

The worst skew is 11.5 ps at tt and 13.8 ps at slow (ss, 1.71 V, 125 C), both
at code 0 and 0.45 vdd, against 2.96 ps and 6.10 ps for the former pump on the
stiff vctrl source, and it falls with the code current (6.2 ps at code 3 at
tt). The tt figures come from signoff sim of the pump testbench, the slow
figures from a direct ngspice run of the same deck at slow without its pulse
history cases, both schematic. A fixed charge of about 0.05 fC on the up path alone would give
this, which points at the dump node: during a lone up pulse the source current
still flows into dump with nothing to take it, so dump rises by tens of mV
until the buffer answers, and the buffer's input device on vctrl couples part
of that swing onto vctrl. This is not yet separated by a direct run.

The replica pump was not carried into circuits/charge_pump.spice. It misses
pump_width_skew at tt, where the former pump meets it, and the 0.1 ns pulses
after a train still miss the 10% that the design review asks for. Its history cases cost
about 225 s of CPU for each 3.8 us transient at tt, far more than CI can carry.
The pump in the circuits stayed the former one until the cascoded pump of Replica
loop that follows its reference.

Pump bench on the loop filter
-----------------------------

The pump bench now drives the loop filter, the disabled trim ladder and a copy of the ring's
tuning branch, and takes the pump's charge through a 0 V source between the pump and the
filter. vctrl and cap_top start at 0.20, 0.325 and 0.45 vdd by initial condition. On this bench
the former pump, whose replica node took the idle side's current, read these at tt (signoff
sim of the pump bench before the pump below replaced it, schematic):

=====================================================  =====================
Figure                                                 Former pump, tt
=====================================================  =====================
width skew, worst over codes and vctrl                 10.3 ps
0.1 ns up after ten 5 ns down pulses, against alone    0.57 fC against -1.12 fC
0.1 ns down after ten 5 ns up pulses, against alone    -0.84 fC against 0.99 fC
aligned cycles after ten 10 ns down pulses             -7.4, -8.5, -8.7 fC
=====================================================  =====================

The stiff vctrl of the former bench had hidden both. The width skew there was 2.96 ps at tt.

The held ring costs about a quarter of each run for nothing but the tuning device's gate, so
the bench carries a copy of the tuning branch up to tune_sum instead (15.3 s against 20.9 s for
one history run in direct ngspice runs at slow, with the same charge within 0.005 fC). The
history cases run at reltol 1e-4 like the rest. The 0.1 ns pulse after a train read -0.1817 fC
against -0.9092 fC alone at 1e-4, and -0.1826 fC against -0.9093 fC at reltol 1e-5 and
chgtol 1e-17 (direct runs at slow with the former pump). reltol 1e-3 took 60% of the time but
moved the pulse alone by 1.6%, so it is not used.

Replica loop that follows its reference
---------------------------------------

This is the second recorded attempt at pump_memory. The replica pump of the first attempt was
kept (an always-on full copy of the segments and the sink held at cap_top by the replica
amplifier, the steered-off currents into a dump node held at vctrl by the two-stage buffer),
and cascodes were put between the source segments and their steering and between the sink
and its switches. The switched nodes then carry only the cascode drain and the switch
junctions, a few fF against 20 to 25 fF before.

In direct ngspice runs on the loop filter at slow, code 2 and 0.325 vdd, the 0.1 ns pulses
after a train still came out 17.8% and 19.4% short, and the 10 ns pulses 3.1% short. A
constant fraction of a long pulse is a current error and not an edge charge. During ten
5 ns down pulses cap_top rises by about 20 mV in 200 ns. The replica node (2 pF to vdd) must
follow it, and the only current that can move it is the difference of the copy's two
currents, so ngate moved by enough to take about 0.2 uA from the sink. The replica capacitor
now sits inside the replica amplifier between its inputs, from the replica node to cap_top,
so the node rides on its reference and ngate stays put. The loop is unchanged, because cap_top
is an AC ground for it. The same runs then gave:

====================================  ==================  ==================
Pulse after the train (slow, code 2)  Before the move     After the move
====================================  ==================  ==================
0.1 ns up after ten 5 ns down         -17.8%              -6.9%
1 ns up after ten 5 ns down           -4.6%               -1.0%
10 ns up after ten 5 ns down          -3.1%               -0.14%
0.1 ns down after ten 5 ns up         -19.4%              -9.0%
leftover, first aligned cycle         0.27 fC             0.13 fC
====================================  ==================  ==================

The first cascode bias left the segments about 0.26 V, and the code currents fell by 7.5% at
slow against the former pump, whose segment drains sat near vctrl. The source cascode's bias
diode is now w=0.42 l=3, which leaves the segments about 0.6 V at slow, and the segments and
their copies are 3% wider. A first-stage-only follower with 0.5 pF on dump was also tried in
a direct run of the buffer alone at slow: it stood 10 mV off its input and its output
resistance was 10 kOhm, so the two-stage buffer stays.

The pump bench (signoff sim, schematic) reads:

==========================================  ==============  ==============  ==============
Figure                                      tt              slow            fast
==========================================  ==============  ==============  ==============
0.1 ns up after down train, against alone   -4.7%           -7.4%           -4.3%
1 ns up after down train                    -0.70%          -0.87%          -0.54%
10 ns up after down train                   -0.09%          -0.13%          -0.07%
0.1 ns down after up train                  -5.8%           -9.3%           -4.1%
1 ns down after up train                    -0.62%          -1.18%          -0.36%
10 ns down after up train                   -0.10%          -0.15%          -0.06%
leftover after ten 10 ns down (fC)          0.097           0.155           0.083
leftover after ten 10 ns up (fC)            -0.126          -0.147          -0.137
pump_mismatch (%)                           0.07            0.16            0.10
pump_amplifier_offset (mV)                  1.38            1.67            1.30
pump_disabled_offset (mV)                   1.23            1.32            1.20
code currents at 0.325 vdd (uA)             5.90 to 14.37   4.85 to 11.67   7.23 to 17.76
code steps                                  1.33 to 1.38    1.33 to 1.36    1.33 to 1.39
pump and amplifier supply, code 2 (uW)      134             106             172
==========================================  ==============  ==============  ==============

The leftover is the first aligned cycle, and it halves with each cycle after. Every train row
is met at every corner, so this pump is in circuits/charge_pump.spice with its buffer in
circuits/dump_buffer.spice. The code currents at tt are within 0.3% of the former pump's on
this bench, and 1.7 to 2.2% below them at slow (the former bench's figures). The worst pulse is
the 0.1 ns pulse after a train at slow, about 0.07 fC short, which is the switched nodes'
few fF times the dump buffer's lag behind vctrl as vctrl relaxes after the train.

Width skew on the cascoded pump
-------------------------------

This is the third recorded attempt at pump_width_skew. On the pump above and the bench on the
loop filter (signoff sim, schematic), the skew is:

==========================  ==========  =========================================
Run                         Skew (ps)   Worst point
==========================  ==========  =========================================
tt                          5.67        up wider, code 0
slow (ss, 1.71 V, 125 C)    12.7        down wider, code 0, 0.20 vdd
slow at -40 C               9.50        up wider, code 0
fast (ff, 1.89 V, -40 C)    6.43        up wider, code 0
tt at -40 C                 7.48        up wider, code 0
==========================  ==========  =========================================

As with the former pump, the down width falls and the up width rises with vctrl, by about
10 ps each at slow and code 0 (318.4 to 308.1 ps and 305.7 to 315.6 ps). With dump tied to vctrl by
an ideal source the same points read 316.6 to 306.6 ps and 309.0 to 315.6 ps (direct run at
slow), so the spread comes from the switches, not from the buffer. Each switch turns on where
its gate edge meets the switched node, which sits at vctrl.

Steering pairs drawn as cascodes would take vctrl out of the switching, because the common
node of a saturated pair stays at its bias less the on device's gate voltage whichever side
conducts. A version with the cascodes as the steering pairs and each gate swinging between a
bias rail and the supply was run directly at slow, code 0:

=========================================  =====================  =====================
Drive                                      Up width (ps)          Down width (ps)
=========================================  =====================  =====================
one stage from the rails                   248.3, 265.0, 266.2    290.3, 289.6, 289.0
inv_4, then a stage that turns on harder   266.3, 297.6, 294.1    363.5, 361.1, 351.6
inv_4, then a balanced stage               221.4, 240.9, 242.9    293.5, 292.8, 292.3
the same at slow and -40 C                 160.2, 162.7, 164.2    307.0, 306.5, 306.0
=========================================  =====================  =====================

The three figures are at 0.20, 0.325 and 0.45 vdd. The source pair, pulled on by an nfet
to its rail, held its width within 1.3 ps over vctrl in every version. The sink pair's gate
can only be pulled up from a rail near 0.9 V. With one stage its pfet did not bring it on
within a 300 ps pulse, and at slow and -40 C the sink did not turn on at all. With an lvt
pull-up (l=0.35) behind an inv_4 the sink pair turns on, but both of its devices are off for a
moment at each edge, and the up pulse loses the charge of the gap at its end. Its width
also still follows vctrl, because at 0.20 vdd the output device has only about 0.14 V
across it. With one plate on each rail, the rails drooped by 20 mV
at each pulse and recovered only through their diodes, and the mismatch with both pulses on
rose to 2%. This drive was not carried into the
circuits, and pump_width_skew stays open.

Bench run time
--------------

The history cases and the width cases each simulate about 3 us a corner at a 0.1 ns step
limit. The history cases now run as a bench of their own, ``benches/pump_history.sp``, on the
same board as the pump bench (``benches/pump_loop_filter.spice``), so that the cold run at the
slow corner and the planted pump segment fault, which is judged on pump_code_step_high, run
the width cases alone. The split decks printed the same figures as the combined deck to the
last digit at tt, slow and fast (signoff sim of pump_history at the three corners and of pump
at tt, against the combined deck's runs of commit 3e6b57a), except off_pa, which read
25.7 pA against 0.25 pA at tt. That is 5.4 aC over its 210 ns window, below the 2 aC a cycle by
which the aligned cycles of a 1.6 us run at fast scatter at these tolerances, and no row reads
it. With eight runs sharing the machine's eight cores, the width deck took about 4.5 minutes a
run and the history deck about 5.3 (run times of those runs).

A 0.5 ns step limit on every case (a direct run at slow of the combined deck) cut its CPU time
from 481 to 328 s and moved the history figures by under 0.1 point (train_error_pct 9.37
against 9.30), but it moved width_skew_ps from 12.7 to 16.5 and mismatch_pct from 0.16 to
0.42, so the step limit stays at 0.1 ns.

Charge of aligned cycles in lock
--------------------------------

Eighty aligned cycles of 0.25 ns pulses both ways at 50 MHz, code 2, on the pump board with
vctrl started at the loop bench's locked vctrl of each corner (direct runs of the pump board
at tt, slow and fast on commit 3e6b57a), deliver a steady charge a cycle of -16.1 aC at tt,
+38.7 aC at slow and -40.1 aC at fast, positive into vctrl. Over the code 2 currents of
10.8, 8.8 and 13.4 uA that is 1.5, 4.4 and 3.0 ps of pulse width, the pump's share of the
loop's static offset. ngate held to six digits over the 1.6 us at every corner, and the replica
node stood 0.94 to 1.10 mV above cap_top, so the replica loop does not move in lock.
