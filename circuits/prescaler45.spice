.subckt prescaler45 clock mc out vdd vss

* flop a, first stage merged with the gate, a_first = not(b_q and (c_q or mc))
xmp_a_gate_b a_mid b_q vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ wider than b and c, it drives through a second series device
xmp_a_gate_m a_mc mc vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ three in series on the divide-by-5 path
xmp_a_gate_c a_mid c_q a_mc vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xmp_a_gate_m
xmp_a_clock a_first clock a_mid vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ same as every stage-1 clock device
xmn_a_gate_b a_first b_q a_stack vss sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt, two in series inside one input period
xmn_a_gate_c a_stack c_q vss vss sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xmn_a_gate_b
xmn_a_gate_m a_stack mc vss vss sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xmn_a_gate_b

* flop a, second and third stages
xmp_a_second a_second clock vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ precharge, sized with the clocked nmos for 2.5 GHz at ss
xmn_a_second a_second a_first a_foot vss sky130_fd_pr__nfet_01v8_lvt w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ lvt for the evaluate edge
xmn_a_clock a_foot clock vss vss sky130_fd_pr__nfet_01v8_lvt w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ lvt, equal to xmn_a_second
xmp_a_out a_q a_second vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ drives two inverters and the gate of flop a
xmn_a_clock3 a_q clock a_tail vss sky130_fd_pr__nfet_01v8_lvt w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ next to the output so a_q sees only a_tail charge at the edge
xmn_a_out a_tail a_second vss vss sky130_fd_pr__nfet_01v8_lvt w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ lvt, equal to xmn_a_clock3

* inverter a to b
xmn_a_b b_d a_q vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ light load on a_q
xmp_a_b b_d a_q vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2x nmos for equal edges

* flop b
xmp_b_data b_mid b_d vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ data device at the supply, so b_first is isolated in clock high
xmp_b_clock b_first clock b_mid vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ same as every stage-1 clock device
xmn_b_data b_first b_d vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ lvt, single device against two pmos in series
xmp_b_second b_second clock vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ as xmp_a_second
xmn_b_second b_second b_first b_foot vss sky130_fd_pr__nfet_01v8_lvt w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ as xmn_a_second
xmn_b_clock b_foot clock vss vss sky130_fd_pr__nfet_01v8_lvt w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ as xmn_a_clock
xmp_b_out b_q b_second vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ as xmp_a_out
xmn_b_clock3 b_q clock b_tail vss sky130_fd_pr__nfet_01v8_lvt w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ as xmn_a_clock3
xmn_b_out b_tail b_second vss vss sky130_fd_pr__nfet_01v8_lvt w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ as xmn_a_out

* inverter b to c
xmn_b_c c_d b_q vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as xmn_a_b
xmp_b_c c_d b_q vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xmp_a_b

* flop c
xmp_c_data c_mid c_d vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ as xmp_b_data
xmp_c_clock c_first clock c_mid vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ as xmp_b_clock
xmn_c_data c_first c_d vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as xmn_b_data
xmp_c_second c_second clock vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ as xmp_a_second
xmn_c_second c_second c_first c_foot vss sky130_fd_pr__nfet_01v8_lvt w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ as xmn_a_second
xmn_c_clock c_foot clock vss vss sky130_fd_pr__nfet_01v8_lvt w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ as xmn_a_clock
xmp_c_out c_q c_second vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ as xmp_a_out
xmn_c_clock3 c_q clock c_tail vss sky130_fd_pr__nfet_01v8_lvt w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ as xmn_a_clock3
xmn_c_out c_tail c_second vss vss sky130_fd_pr__nfet_01v8_lvt w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ as xmn_a_out

* output driver, out is state bit a
xmn_out out a_q vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the counter clocks and their wire
xmp_out out a_q vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2x nmos for equal edges

.ends prescaler45
