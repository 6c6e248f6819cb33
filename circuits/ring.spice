.subckt ring vctrl band0 band1 band2 hold ibias node0 node1 node2 node3 node4 node5 node6 node7 vdd vss

* vctrl source
xdeg vdd source vss sky130_fd_pr__res_high_po w=1 l=1 $ light degeneration, more would flatten the bottom of the range
xsrc vring vctrl source vdd sky130_fd_pr__pfet_01v8_lvt w=56 l=0.5 ad=16.24 as=16.24 pd=112.58 ps=112.58 $ lvt keeps overdrive at the top of the lock range

* fixed share
xdiode ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ reference for the 10 ua sunk at ibias
xshare vring ibias vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 20x the diode, fixed share of 200 ua

* band legs of the fixed share
xband_inv_n0 band0_b band0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic inverter
xband_inv_p0 band0_b band0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ logic inverter
xband_inv_n1 band1_b band1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic inverter
xband_inv_p1 band1_b band1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ logic inverter
xband_inv_n2 band2_b band2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic inverter
xband_inv_p2 band2_b band2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ logic inverter
xleg0 leg0 ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ 2.5x the diode, the share grows with the band code to even out the 1/c steps
xleg_switch0 vring band0_b leg0 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ switch, scaled with its leg
xleg1 leg1 ibias vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 5x the diode
xleg_switch1 vring band1_b leg1 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ switch, scaled with its leg
xleg2 leg2 ibias vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 10x the diode
xleg_switch2 vring band2_b leg2 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ switch, scaled with its leg

* vring decoupling
xdecap vring vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ about 0.2 pf, holds vring over one cycle

* start-up hold
xhold_inv_n hold_b hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic inverter
xhold_inv_p hold_b hold vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ logic inverter
xhold_n node0 hold vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ outdrives the stage 3 pmos
xhold_p node4 hold_b vring vring sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ outdrives the stage 3 nmos

* hold dummies for equal node loads
xdummy_n1 node1 vss vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches xhold_n
xdummy_n2 node2 vss vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches xhold_n
xdummy_n3 node3 vss vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches xhold_n
xdummy_n4 node4 vss vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches xhold_n
xdummy_n5 node5 vss vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches xhold_n
xdummy_n6 node6 vss vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches xhold_n
xdummy_n7 node7 vss vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches xhold_n
xdummy_p0 node0 vdd vring vring sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xhold_p
xdummy_p1 node1 vdd vring vring sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xhold_p
xdummy_p2 node2 vdd vring vring sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xhold_p
xdummy_p3 node3 vdd vring vring sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xhold_p
xdummy_p5 node5 vdd vring vring sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xhold_p
xdummy_p6 node6 vdd vring vring sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xhold_p
xdummy_p7 node7 vdd vring vring sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xhold_p

* stages, last pair crossed
xstage0 node0 node4 node1 node5 band0 band1 band2 vring vss ring_stage
xstage1 node1 node5 node2 node6 band0 band1 band2 vring vss ring_stage
xstage2 node2 node6 node3 node7 band0 band1 band2 vring vss ring_stage
xstage3 node3 node7 node4 node0 band0 band1 band2 vring vss ring_stage

* routing
cw_node0 node0 vss 3f $ wire estimate
cw_node1 node1 vss 3f $ wire estimate
cw_node2 node2 vss 3f $ wire estimate
cw_node3 node3 vss 3f $ wire estimate
cw_node4 node4 vss 3f $ wire estimate
cw_node5 node5 vss 3f $ wire estimate
cw_node6 node6 vss 3f $ wire estimate
cw_node7 node7 vss 3f $ wire estimate
cw_vring vring vss 10f $ wire estimate
cw_band0 band0 vss 10f $ wire estimate
cw_band1 band1 vss 10f $ wire estimate
cw_band2 band2 vss 10f $ wire estimate

.ends ring
