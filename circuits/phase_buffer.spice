.subckt phase_buffer in in_b out vdd vss

* input pair
* The pair is split unequally on purpose. The rising edge of out comes from xn_a pulling a
* down against xk_a, and b only releases xk_a, so the b side gives up its area to xn_a.
* Out therefore falls later than it rises, with a duty near 0.68 at the slow corner.
xn_a a in vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ its threshold mismatch sets the spacing of the rising edges
xp_a a in vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum width, still partly on while in sits at vring
xn_b b in_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 3.5 plus 0.5 um keeps the gate load that each ring node was sized for
xp_b b in_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ matches xp_a

* cross-coupled pull-ups
xk_a a b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ pulls a to vdd once b is low
xk_b b a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ matches xk_a

* output driver
xn_o out a vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ edges near 70 ps into one sampler clock input
xp_o out a vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the nmos for balanced edges

* matching load on b
xn_d out_b b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same gate load as xn_o
xp_d out_b b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same gate load as xp_o

* routing
* out_b had only its drain junctions, and its trap ringing stalled the fast corner
cw_out_b out_b vss 2f $ wire estimate

.ends phase_buffer
