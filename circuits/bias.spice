.subckt bias enable ibias_ring ibias_amp iref vdd vss

xenable_b enable vss vss vdd vdd enable_b sky130_fd_sc_hd__inv_1

* beta multiplier
xcore_p1 nbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcore_p2 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcore_n1 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 4x the diode for the beta ratio
xcore_n2 pbias nbias degen vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcore_r degen vss vss sky130_fd_pr__res_high_po_0p35 l=20

* start-up
* long weak pull-up, so it draws well under 1 uA once the core runs
xstart_pull kick enable_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
xstart_sense kick nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xstart_kick pbias kick nbias vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* outputs
* 2x the core for 10 uA
xring_out ibias_ring nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 0.8x the core for the amplifier tail
xamp_out ibias_amp nbias vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=2 ad=0.46 as=0.46 pd=3.78 ps=3.78

* vdd fraction
xtap_switch divider_top enable_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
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
xref_tail ref_tail nbias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.15 as=0.15 pd=1.58 ps=1.58
xref_in_p ref_mirror vref ref_tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xref_in_n ref_gate rtop ref_tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xref_load_diode ref_mirror ref_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xref_load ref_gate ref_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xref_comp ref_gate vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* pump reference
xref_follower iref ref_gate rtop vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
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
xoff_p pbias enable vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xoff_n nbias enable_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xoff_kick kick enable_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xoff_gate ref_gate enable_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

.ends bias
