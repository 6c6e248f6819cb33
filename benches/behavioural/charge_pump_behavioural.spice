* bring-up model of the charge pump: up sinks from vctrl, down sources into it
.subckt charge_pump_behavioural up up_b down down_b enable code0 code1 iref vctrl replica ngate vdd vss
.param icp0=6.7u icp1=9.0u icp2=12.0u icp3=16.1u hi_slope=0.05
bcode icp vss V={(1-0.5*(1+tanh((v(code0)-0.9)/hi_slope)))*(1-0.5*(1+tanh((v(code1)-0.9)/hi_slope)))*icp0
+ + 0.5*(1+tanh((v(code0)-0.9)/hi_slope))*(1-0.5*(1+tanh((v(code1)-0.9)/hi_slope)))*icp1
+ + (1-0.5*(1+tanh((v(code0)-0.9)/hi_slope)))*0.5*(1+tanh((v(code1)-0.9)/hi_slope))*icp2
+ + 0.5*(1+tanh((v(code0)-0.9)/hi_slope))*0.5*(1+tanh((v(code1)-0.9)/hi_slope))*icp3}
bpump vctrl vss I={v(icp)*0.5*(1+tanh((v(enable)-0.9)/hi_slope))*(v(up)-v(down))/v(vdd)}
rreplica replica vss 1meg
rngate ngate vss 1meg
riref iref vdd 100k
.ends charge_pump_behavioural
