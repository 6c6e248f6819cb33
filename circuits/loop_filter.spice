.subckt loop_filter vctrl cap_top vdd vss

* zero resistor
* 25.0 kohm at tt, the same strip as the pump reference in bias
xzero vctrl cap_top vss sky130_fd_pr__res_high_po_0p69 l=52

* c1
* sixteen 1.25 pf plates for 20 pf, bottom plates on vdd
xc1_1 cap_top vdd sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
xc1_2 cap_top vdd sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
xc1_3 cap_top vdd sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
xc1_4 cap_top vdd sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
xc1_5 cap_top vdd sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
xc1_6 cap_top vdd sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
xc1_7 cap_top vdd sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
xc1_8 cap_top vdd sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
xc1_9 cap_top vdd sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
xc1_10 cap_top vdd sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
xc1_11 cap_top vdd sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
xc1_12 cap_top vdd sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
xc1_13 cap_top vdd sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
xc1_14 cap_top vdd sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
xc1_15 cap_top vdd sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
xc1_16 cap_top vdd sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85

* c2
* 0.25 pf drawn, because the ring's tuning device (about 0.73 pf at the lock
* point) and the vctrl wire supply the rest of the 1 pf
xc2 vctrl vdd sky130_fd_pr__cap_mim_m3_1 w=11 l=11

.ends loop_filter
