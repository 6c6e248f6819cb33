.subckt oscillator vctrl band0 band1 band2 hold ibias phase0 phase1 phase2 phase3 phase4 phase5 phase6 phase7 div_clock vdd vss

xring vctrl band0 band1 band2 hold ibias node0 node1 node2 node3 node4 node5 node6 node7 vdd vss ring

* phase buffers
xphase0 node0 node4 phase0 vdd vss phase_buffer
xphase1 node1 node5 phase1 vdd vss phase_buffer
xphase2 node2 node6 phase2 vdd vss phase_buffer
xphase3 node3 node7 phase3 vdd vss phase_buffer
xphase4 node4 node0 phase4 vdd vss phase_buffer
xphase5 node5 node1 phase5 vdd vss phase_buffer
xphase6 node6 node2 phase6 vdd vss phase_buffer
xphase7 node7 node3 phase7 vdd vss phase_buffer

* divider buffer
xdivider node0 node4 div_clock vdd vss phase_buffer

* dummies on the other orientations
xdummy40 node4 node0 dummy40 vdd vss phase_buffer
xload40 dummy40 vdd vss clock_dummy
xdummy15 node1 node5 dummy15 vdd vss phase_buffer
xload15 dummy15 vdd vss clock_dummy
xdummy51 node5 node1 dummy51 vdd vss phase_buffer
xload51 dummy51 vdd vss clock_dummy
xdummy26 node2 node6 dummy26 vdd vss phase_buffer
xload26 dummy26 vdd vss clock_dummy
xdummy62 node6 node2 dummy62 vdd vss phase_buffer
xload62 dummy62 vdd vss clock_dummy
xdummy37 node3 node7 dummy37 vdd vss phase_buffer
xload37 dummy37 vdd vss clock_dummy
xdummy73 node7 node3 dummy73 vdd vss phase_buffer
xload73 dummy73 vdd vss clock_dummy

* routing
cw_node0 node0 vss 5f $ wire estimate
cw_node1 node1 vss 5f $ wire estimate
cw_node2 node2 vss 5f $ wire estimate
cw_node3 node3 vss 5f $ wire estimate
cw_node4 node4 vss 5f $ wire estimate
cw_node5 node5 vss 5f $ wire estimate
cw_node6 node6 vss 5f $ wire estimate
cw_node7 node7 vss 5f $ wire estimate
cw_phase0 phase0 vss 2f $ wire estimate
cw_phase1 phase1 vss 2f $ wire estimate
cw_phase2 phase2 vss 2f $ wire estimate
cw_phase3 phase3 vss 2f $ wire estimate
cw_phase4 phase4 vss 2f $ wire estimate
cw_phase5 phase5 vss 2f $ wire estimate
cw_phase6 phase6 vss 2f $ wire estimate
cw_phase7 phase7 vss 2f $ wire estimate
cw_div_clock div_clock vss 10f $ wire estimate
cw_dummy40 dummy40 vss 10f $ wire estimate
cw_dummy15 dummy15 vss 10f $ wire estimate
cw_dummy51 dummy51 vss 10f $ wire estimate
cw_dummy26 dummy26 vss 10f $ wire estimate
cw_dummy62 dummy62 vss 10f $ wire estimate
cw_dummy37 dummy37 vss 10f $ wire estimate
cw_dummy73 dummy73 vss 10f $ wire estimate

.ends oscillator
