.subckt pll ref phase0 phase1 phase2 phase3 phase4 phase5 phase6 phase7 div phase_ok band0 band1 band2 code0 code1 p0 p1 p2 s0 s1 s2 force_low force_mid force_high ladder_enable pump_enable divider_reset ring_hold enable vdd vss

* bias
xbias enable ibias_ring ibias_amp iref vdd vss bias

* oscillator and buffers
xoscillator vctrl band0 band1 band2 ring_hold ibias_ring phase0 phase1 phase2 phase3 phase4 phase5 phase6 phase7 div_clock vdd vss oscillator

* divider
xdivider div_clock p0 p1 p2 s0 s1 s2 divider_reset div_out vdd vss divider

* divided clock to the logic
* a kit buffer keeps the logic's load off the pfd input
xdiv_buffer div_out vss vss vdd vdd div sky130_fd_sc_hd__buf_2

* phase detector
xpfd ref div_out up up_b down down_b phase_ok vdd vss pfd

* charge pump and its replica amplifier
xpump up up_b down down_b pump_enable code0 code1 iref vctrl replica ngate vdd vss charge_pump
xreplica replica cap_top ngate ibias_amp vdd vss replica_amp

* filter and trim ladder
xfilter vctrl cap_top vdd vss loop_filter
xladder ladder_enable force_low force_mid force_high cap_top vdd vss trim_ladder

* wire estimates
cw_vctrl vctrl vss 20f
cw_cap_top cap_top vss 10f
cw_div_clock div_clock vss 5f
cw_div_out div_out vss 5f
cw_up up vss 3f
cw_up_b up_b vss 3f
cw_down down vss 3f
cw_down_b down_b vss 3f
cw_replica replica vss 3f
cw_ngate ngate vss 5f
cw_iref iref vss 10f
cw_ibias_ring ibias_ring vss 20f
cw_ibias_amp ibias_amp vss 10f

.ends pll
