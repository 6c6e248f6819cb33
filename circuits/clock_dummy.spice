.subckt clock_dummy in vdd vss

* stage-1 clock pmos of flops a, b and c
xmp_a_clock vdd in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of prescaler45 xmp_a_clock
xmp_b_clock vdd in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of prescaler45 xmp_b_clock
xmp_c_clock vdd in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of prescaler45 xmp_c_clock

* precharge pmos
xmp_a_second vdd in vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ copy of prescaler45 xmp_a_second
xmp_b_second vdd in vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ copy of prescaler45 xmp_b_second
xmp_c_second vdd in vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ copy of prescaler45 xmp_c_second

* shared clocked nmos
xmn_a_clock vss in vss vss sky130_fd_pr__nfet_01v8_lvt w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ copy of prescaler45 xmn_a_clock
xmn_b_clock vss in vss vss sky130_fd_pr__nfet_01v8_lvt w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ copy of prescaler45 xmn_b_clock
xmn_c_clock vss in vss vss sky130_fd_pr__nfet_01v8_lvt w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ copy of prescaler45 xmn_c_clock

.ends clock_dummy
