.subckt loop_filter vctrl cap_top vdd vss

* zero resistor
* 25 kohm, the same strip as the pump reference in bias
xzero vctrl cap_top vss sky130_fd_pr__res_high_po_0p69 l=52

* c1
* four 5 pf plates for 20 pf, bottom plates on vdd
xc1a cap_top vdd sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
xc1b cap_top vdd sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
xc1c cap_top vdd sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
xc1d cap_top vdd sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85

* c2
* 0.86 pf drawn, because the ring's vctrl source (0.125 pf at the lock point)
* and the vctrl wire supply the rest of the 1 pf
xc2 vctrl vdd sky130_fd_pr__cap_mim_m3_1 w=20.6 l=20.6

.ends loop_filter
