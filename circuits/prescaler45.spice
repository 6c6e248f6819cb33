.subckt prescaler45 clock mc out vdd vss

* flop a, first stage merged with the gate, a_first = not(b_q and (c_q or mc))
* b_q and c_q come straight from flops, so this stage has the receiver threshold
xmp_a_gate_b a_mid b_q vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt and wide, so an early level on b_q reads as low
xmp_a_gate_m a_mc mc vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mc is static, regular vt and wide for the series path
xmp_a_gate_c a_mid c_q a_mc vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ wider than xmp_a_gate_b, it drives through xmp_a_gate_m
xmp_a_clock a_first clock a_mid vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ wide, in series with the gate pmos
xmn_a_gate_b a_first b_q a_stack vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ regular vt and long, raises the threshold of the stack
xmn_a_gate_c a_stack c_q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as xmn_a_gate_b
xmn_a_gate_m a_stack mc vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mc is static, lvt so only b_q sets the divide-by-4 edge

* flop a, second and third stages on one clocked nmos
* in clock low a held-low a_q is charged through both data nmos towards vdd - vth whenever
* a_first is high, so every stage that receives a flop output has its threshold above that level
xmp_a_second a_second clock vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ precharge, only has to beat the clock-low phase
xmn_a_second a_second a_first a_shared vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ lvt for the evaluate edge
xmp_a_out a_q a_second vdd vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ drives the receiver and the gate of flop a
xmn_a_out a_q a_second a_shared vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ regular vt, its threshold sets the early level of a held low
xmn_a_clock a_shared clock vss vss sky130_fd_pr__nfet_01v8_lvt w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ lvt, carries the second and third stage at the rising edge

* receiver a to b
xmp_a_b b_d a_q vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt and wide, so a held low charged early reads as low
xmn_a_b b_d a_q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long and regular vt, threshold above the early level

* flop b
xmp_b_data b_mid b_d vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ data device at the supply, so b_first is isolated in clock high
xmp_b_clock b_first clock b_mid vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as every stage-1 clock device
xmn_b_data b_first b_d vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ lvt, single device against two pmos in series
xmp_b_second b_second clock vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ as in flop a
xmn_b_second b_second b_first b_shared vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as in flop a
xmp_b_out b_q b_second vdd vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ as in flop a
xmn_b_out b_q b_second b_shared vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as in flop a
xmn_b_clock b_shared clock vss vss sky130_fd_pr__nfet_01v8_lvt w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ as in flop a

* receiver b to c
xmp_b_c c_d b_q vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xmp_a_b
xmn_b_c c_d b_q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as xmn_a_b

* flop c
xmp_c_data c_mid c_d vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xmp_b_data
xmp_c_clock c_first clock c_mid vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xmp_b_clock
xmn_c_data c_first c_d vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as xmn_b_data
xmp_c_second c_second clock vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ as in flop a
xmn_c_second c_second c_first c_shared vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as in flop a
xmp_c_out c_q c_second vdd vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ as in flop a
xmn_c_out c_q c_second c_shared vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as in flop a
xmn_c_clock c_shared clock vss vss sky130_fd_pr__nfet_01v8_lvt w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ as in flop a

* output driver from b_d, out is the complement of a_q
xmn_out_b out_b b_d vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ light load on b_d
xmp_out_b out_b b_d vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2x nmos
xmn_out out out_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the counter clocks and their wire
xmp_out out out_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2x nmos for equal edges

.ends prescaler45
