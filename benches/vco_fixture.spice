* oscillator with its bias block, buffers and loads as in the ip
.include circuits/ring.spice
.include circuits/oscillator.spice
.include benches/sampler_load.spice
.option method=trap klu
.csparam vsupply={vdd}

.param supply_start=1 hold_level=1 hold_release=1n node_even=0 node_odd=0 band_change=1 band_step=0

* supply, flat or ramped from zero
vsupply vdd 0 pwl(0 {vdd*supply_start} 20n {vdd})

* bias block, its other outputs loaded by copies of the pump and amplifier diodes
xenable_drive vdd 0 0 vdd vdd enable sky130_fd_sc_hd__buf_2
xbias enable ibias ibias_amp iref vdd 0 bias
xpump_diode iref iref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xamp_diode ibias_amp ibias_amp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* vctrl through the filter resistance, with C2 as its load
vctrl_source vctrl_in 0 0.6
rctrl vctrl_in vctrl 1k
cfilter vctrl 0 1p

* band bits and hold from logic buffers, with a step on every band bit at band_change
vband_step band_step 0 pwl(0 0 {band_change} 0 {band_change+50p} {vdd*band_step})
vband0 band0_in band_step 0
vband1 band1_in band_step 0
vband2 band2_in band_step 0
xbuffer0 band0_in 0 0 vdd vdd band0 sky130_fd_sc_hd__buf_2
xbuffer1 band1_in 0 0 vdd vdd band1 sky130_fd_sc_hd__buf_2
xbuffer2 band2_in 0 0 vdd vdd band2 sky130_fd_sc_hd__buf_2
vhold hold_in 0 pwl(0 {vdd*hold_level} {hold_release} {vdd*hold_level} {hold_release+50p} 0)
xbuffer_hold hold_in 0 0 vdd vdd hold sky130_fd_sc_hd__buf_2

xosc vctrl band0 band1 band2 hold ibias phase0 phase1 phase2 phase3 phase4 phase5 phase6 phase7 div_clock vdd 0 oscillator

* lane samplers and the prescaler clock pin
xsampler0 phase0 vdd 0 sampler_load
xsampler1 phase1 vdd 0 sampler_load
xsampler2 phase2 vdd 0 sampler_load
xsampler3 phase3 vdd 0 sampler_load
xsampler4 phase4 vdd 0 sampler_load
xsampler5 phase5 vdd 0 sampler_load
xsampler6 phase6 vdd 0 sampler_load
xsampler7 phase7 vdd 0 sampler_load
xprescaler div_clock vdd 0 clock_dummy
cprescaler_wire div_clock 0 10f

* node levels at time zero, the latched pattern only in the second cold start
.ic v(xosc.node0)={node_even} v(xosc.node2)={node_even} v(xosc.node4)={node_even} v(xosc.node6)={node_even}
.ic v(xosc.node1)={node_odd} v(xosc.node3)={node_odd} v(xosc.node5)={node_odd} v(xosc.node7)={node_odd}
