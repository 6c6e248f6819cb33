* bring-up model of the divider: an event-driven counter that divides by ratio
* (the program pins are not decoded)
* i_count=1 gives the first output edge after a whole count, as the real divider does
.subckt divider_behavioural clock p0 p1 p2 s0 s1 s2 reset out vdd vss
.param ratio=16 delay=300p vhigh=1.8
ainputs [clock reset] [clock_digital reset_digital] divider_adc
arun reset_digital run_digital divider_not
agate [clock_digital run_digital] gated_digital divider_and
adivide gated_digital out_digital divider_count
aout [out_digital] [ret_q] divider_dac
* the divider's own output stage, so that the pfd sees the real divided edge
xoutput ret_q out vdd vss divider_output
.model divider_adc adc_bridge(in_low=0.8 in_high=1.0 rise_delay=1p fall_delay=1p)
.model divider_not d_inverter(rise_delay=1p fall_delay=1p)
.model divider_and d_and(rise_delay=1p fall_delay=1p)
.model divider_count d_fdiv(div_factor={ratio} high_cycles={ratio/2} i_count=1 rise_delay={delay} fall_delay={delay})
.model divider_dac dac_bridge(out_low=0 out_high={vhigh} t_rise=50p t_fall=50p)
.ends divider_behavioural
