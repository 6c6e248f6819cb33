.subckt tspc_dff clock d q vdd vss

* first stage
xmp_data mid d vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ 2x nmos, two pmos in series
xmp_clock first clock mid vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ next to first so first is isolated in clock high
xmn_data first d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, regular vt for low leakage

* second stage, precharged in clock low
xmp_second second clock vdd vdd sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 ad=0.16 as=0.16 pd=1.68 ps=1.68 $ precharge, only has to beat the clock-low phase
xmn_second second first shared vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ two in series

* third stage
* in clock low a held-low q is charged through both data nmos towards vdd - vth whenever first
* is high, so every stage that receives q must have its threshold above that level
xmp_out q second vdd vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ wide, q drives receivers with a high threshold
xmn_out q second shared vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ regular vt, its threshold sets the early level of a held low

* clocked foot of the second and third stages
xmn_clock shared clock vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ carries the second and third stage at the rising edge

.ends tspc_dff
