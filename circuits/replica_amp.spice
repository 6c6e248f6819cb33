.subckt replica_amp inp inn out ibias vdd vss

* tail
* 1:1 copy of ibias, l=2 for output resistance
xtail_diode ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail tail ibias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* input pair
* lvt for input range down to 0.2 vdd, l=2 for gain and a low loop gain-bandwidth
xin_p mirror inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xin_n out inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* load
* w=4.6 matches the current density of the sink at code 2, so the diode sits
* near the ngate voltage and the systematic offset stays small
xload_diode mirror mirror vss vss sky130_fd_pr__nfet_01v8 w=4.6 l=2 ad=1.33 as=1.33 pd=9.78 ps=9.78
xload out mirror vss vss sky130_fd_pr__nfet_01v8 w=4.6 l=2 ad=1.33 as=1.33 pd=9.78 ps=9.78

* replica node capacitor
* 2.0 pf in two plates from inp to inn, so that the replica node rides on its
* reference and a moving reference asks no current of the replica.
xinput_c1 inp inn sky130_fd_pr__cap_mim_m3_1 w=22.23 l=22.23
xinput_c2 inp inn sky130_fd_pr__cap_mim_m3_1 w=22.23 l=22.23

.ends replica_amp
