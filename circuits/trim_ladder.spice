.subckt trim_ladder enable force_low force_mid force_high cap_top vdd vss

* gate drive
xenable_b enable vss vss vdd vdd enable_b sky130_fd_sc_hd__inv_1
xlow_on force_low enable vss vss vdd vdd low_on sky130_fd_sc_hd__and2_1
xlow_on_b force_low enable vss vss vdd vdd low_on_b sky130_fd_sc_hd__nand2_1
xmid_on force_mid enable vss vss vdd vdd mid_on sky130_fd_sc_hd__and2_1
xmid_on_b force_mid enable vss vss vdd vdd mid_on_b sky130_fd_sc_hd__nand2_1
xhigh_on force_high enable vss vss vdd vdd high_on sky130_fd_sc_hd__and2_1
xhigh_on_b force_high enable vss vss vdd vdd high_on_b sky130_fd_sc_hd__nand2_1

* ladder
* Segment lengths are cut for 0.55, 0.125, 0.125 and 0.20 of 12 kohm, less
* about 100 ohm in the top switch and 40 ohm in the bottom one.
* wide so that the switches stay near 1% of the ladder
xtop_switch ladder_top enable_b vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
* 5.73 um strips keep the head resistance near 1% of the shortest segment
xr_top ladder_top tap_high vss sky130_fd_pr__res_high_po_5p73 l=113.58
xr_high tap_high tap_mid vss sky130_fd_pr__res_high_po_5p73 l=25.22
xr_mid tap_mid tap_low vss sky130_fd_pr__res_high_po_5p73 l=25.22
xr_low tap_low ladder_bottom vss sky130_fd_pr__res_high_po_5p73 l=40.42
* wide so that the switches stay near 1% of the ladder
xbottom_switch ladder_bottom enable vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58

* tap gates
* lvt, because at slow and cold a standard gate is barely on at 0.45 vdd and
* pushed the worst tap to 4.98 kohm
xlow_n tap_low low_on cap_top vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xlow_p tap_low low_on_b cap_top vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmid_n tap_mid mid_on cap_top vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmid_p tap_mid mid_on_b cap_top vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
xhigh_n tap_high high_on cap_top vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xhigh_p tap_high high_on_b cap_top vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58

.ends trim_ladder
