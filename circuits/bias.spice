.subckt bias enable ibias_ring ibias_amp iref vdd vss

xenable_b enable vss vss vdd vdd enable_b sky130_fd_sc_hd__inv_1

* beta multiplier
* l=2 throughout for supply rejection and matching
xcore_p1 nbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcore_p2 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcore_n1 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 4x the diode for the beta ratio
xcore_n2 pbias nbias degen vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* length sets 5 uA a branch
xcore_r degen vss vss sky130_fd_pr__res_high_po_0p35 l=20

* start-up
* A copy of the core current holds sense high, so xstart_kick is off once the
* core runs. Sensing the core gate voltage instead left the kick on at slow and
* cold, where nbias sits below threshold in the stuck state.
* twice the core current
xstart_sense sense pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* three long devices in series keep the pull-down under 4 uA at fast and cold
xstart_pull1 sense enable pull1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
xstart_pull2 pull1 enable pull2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
xstart_pull3 pull2 enable vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
* small injection, l=1 to limit it at fast
xstart_kick nbias sense vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.15 as=0.15 pd=1.58 ps=1.58

* outputs
* The ring share is vdd over res_high_po like iref. Its fall of about 5% from -40 to
* 125 C offsets part of the ring's own speed-up when hot.
xring_follower ring_mirror ref_gate ring_top vss sky130_fd_pr__nfet_01v8_lvt w=28 l=1 ad=8.12 as=8.12 pd=56.58 ps=56.58
* ten strips, 10 ua at tt
xring_r1 ring_top ring_r1 vss sky130_fd_pr__res_high_po_0p69 l=14.5
xring_r2 ring_r1 ring_r2 vss sky130_fd_pr__res_high_po_0p69 l=14.5
xring_r3 ring_r2 ring_r3 vss sky130_fd_pr__res_high_po_0p69 l=14.5
xring_r4 ring_r3 ring_r4 vss sky130_fd_pr__res_high_po_0p69 l=14.5
xring_r5 ring_r4 ring_r5 vss sky130_fd_pr__res_high_po_0p69 l=14.5
xring_r6 ring_r5 ring_r6 vss sky130_fd_pr__res_high_po_0p69 l=14.5
xring_r7 ring_r6 ring_r7 vss sky130_fd_pr__res_high_po_0p69 l=14.5
xring_r8 ring_r7 ring_r8 vss sky130_fd_pr__res_high_po_0p69 l=14.5
xring_r9 ring_r8 ring_r9 vss sky130_fd_pr__res_high_po_0p69 l=14.5
xring_r10 ring_r9 vss vss sky130_fd_pr__res_high_po_0p69 l=14.5
* The follower source sits at 0.4 vdd, too close to the ring diode at slow and cold to sink
* from it directly, so its current is turned around twice.
* lvt and wide so the follower drain stays near 1 v at slow and cold
xring_mirror_p ring_mirror ring_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xring_mirror_pout ring_sink ring_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xring_sink_diode ring_sink ring_sink vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* l=2 leaves it saturated with the ring diode near 0.8 v
xring_out ibias_ring ring_sink vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 0.4x the core, a low tail current keeps the replica loop slow
xamp_out ibias_amp nbias vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=2 ad=0.23 as=0.23 pd=2.18 ps=2.18

* vdd fraction
* The divider gives 0.4 vdd from ten equal strips, so the ratio does not
* depend on the sheet resistance.
* l=0.5 because minimum length leaked 180 nA at fast and hot, w=4 keeps the
* drop near 0.1% of vdd
xtap_switch divider_top enable_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 56 kohm strips at tt, 3.2 uA in the divider
xtap_r1 divider_top tap1 vss sky130_fd_pr__res_high_po_0p35 l=50
xtap_r2 tap1 tap2 vss sky130_fd_pr__res_high_po_0p35 l=50
xtap_r3 tap2 tap3 vss sky130_fd_pr__res_high_po_0p35 l=50
xtap_r4 tap3 tap4 vss sky130_fd_pr__res_high_po_0p35 l=50
xtap_r5 tap4 tap5 vss sky130_fd_pr__res_high_po_0p35 l=50
xtap_r6 tap5 vref vss sky130_fd_pr__res_high_po_0p35 l=50
xtap_r7 vref tap7 vss sky130_fd_pr__res_high_po_0p35 l=50
xtap_r8 tap7 tap8 vss sky130_fd_pr__res_high_po_0p35 l=50
xtap_r9 tap8 tap9 vss sky130_fd_pr__res_high_po_0p35 l=50
xtap_r10 tap9 vss vss sky130_fd_pr__res_high_po_0p35 l=50

* reference amplifier
* 0.25x the core, about 1.2 uA
xref_tail ref_tail nbias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.15 as=0.15 pd=1.58 ps=1.58
* lvt pair leaves the tail saturated with the inputs at 0.4 vdd
xref_in_p ref_mirror vref ref_tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xref_in_n ref_gate rtop ref_tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* lvt load sits near the output voltage, l=4 for gain
xref_load_diode ref_mirror ref_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xref_load ref_gate ref_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 200 ff dominant pole
xref_comp ref_gate vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* pump reference
* iref is sunk from the pump's own diode through the follower, so it carries
* 0.4 vdd over ten strips of the loop filter resistor.
* lvt and wide to leave drain headroom under the pump diode
xref_follower iref ref_gate rtop vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 25 kohm strips, the unit of the filter resistor
xref_r1 rtop rref1 vss sky130_fd_pr__res_high_po_0p69 l=52
xref_r2 rref1 rref2 vss sky130_fd_pr__res_high_po_0p69 l=52
xref_r3 rref2 rref3 vss sky130_fd_pr__res_high_po_0p69 l=52
xref_r4 rref3 rref4 vss sky130_fd_pr__res_high_po_0p69 l=52
xref_r5 rref4 rref5 vss sky130_fd_pr__res_high_po_0p69 l=52
xref_r6 rref5 rref6 vss sky130_fd_pr__res_high_po_0p69 l=52
xref_r7 rref6 rref7 vss sky130_fd_pr__res_high_po_0p69 l=52
xref_r8 rref7 rref8 vss sky130_fd_pr__res_high_po_0p69 l=52
xref_r9 rref8 rref9 vss sky130_fd_pr__res_high_po_0p69 l=52
xref_r10 rref9 vss vss sky130_fd_pr__res_high_po_0p69 l=52

* disable
* minimum, they only hold gates
xoff_p pbias enable vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xoff_n nbias enable_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xoff_sense sense enable vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xoff_gate ref_gate enable_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xoff_ring ring_mirror enable vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xoff_sink ring_sink enable_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

.ends bias
