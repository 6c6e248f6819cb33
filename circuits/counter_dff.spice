.subckt counter_dff clock d clear q vdd vss

* first stage
xmp_data mid d vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ 2x nmos, two pmos in series
xmp_clock first clock mid vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ next to first so first is isolated in clock high
xmn_data first d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, regular vt for low leakage at 125 C

* second stage, precharged in clock low
xmp_second second clock vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, xmn_clear must overcome it in clock low
xmn_second second first foot vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ two in series
xmn_clock foot clock vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ equal to xmn_second

* clear holds second low in either clock phase, so q is high
xmn_clear second clear vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 4x the precharge pmos

* third stage
xmp_out q second vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ 2x nmos, single device
xmn_clock3 q clock tail vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ next to q, so q sees only tail charge at the edge
xmn_out tail second vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ equal to xmn_clock3

.ends counter_dff
