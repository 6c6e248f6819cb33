.subckt dump_buffer in out iref vdd vss

* bias
* The buffer takes its own copy of iref through an nmos diode, so the swing of out
* never reaches the pump's mirror gate.
xbias_copy bias_n iref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xbias_n bias_n bias_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbias_sink bias_p bias_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbias_p bias_p bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* first stage
* 3x the bias current
xtail tail bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
* lvt for an input range down to 0.2 vdd
xin_fb mirror out tail vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xin stage1 in tail vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_diode mirror mirror vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload stage1 mirror vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* output stage
* 10x the bias current, so out can source the largest code current during a lone down pulse
xpull_up out bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
xpull_down out stage1 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* compensation
xmiller_r stage1 miller vss sky130_fd_pr__res_high_po_0p35 l=4
xmiller_c miller out sky130_fd_pr__cap_mim_m3_1 w=6 l=6

.ends dump_buffer
