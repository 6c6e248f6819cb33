* bring-up model of the oscillator: a quadrature oscillator whose frequency follows
* f = fcentre * exp(gain * (vctrl - vcentre)), fitted to the oscillator bench at the corner
* divide > 1 runs it that many times slower, for a divider model that divides less by as much
.subckt oscillator_behavioural vctrl band0 band1 band2 hold ibias phase0 phase1 phase2 phase3 phase4 phase5 phase6 phase7 div_clock vdd vss
.param fcentre=800e6 vcentre=0.585 gain=-0.55 edge=20 divide=1

* amplitude-held quadrature pair, in nanoseconds
bomega omega vss V={2*pi*1e-9*fcentre/divide*exp(gain*(v(vctrl)-vcentre))}
bx vss x I={1e9*(-v(omega)*v(y)) + 1e9*v(x)*(1-v(x)*v(x)-v(y)*v(y))}
cx x vss 1
by vss y I={1e9*v(omega)*v(x) + 1e9*v(y)*(1-v(x)*v(x)-v(y)*v(y))}
* start kick, because the operating point sits at the unstable centre
ikick vss x pwl(0 0 0.5n 2e9 1n 0)
cy y vss 1

* phase k lags phase 0 by 45k degrees
bphase0 phase0 vss V={0.5*v(vdd)*(1+tanh(edge*v(y)))}
bphase1 phase1 vss V={0.5*v(vdd)*(1+tanh(edge*(v(y)*cos(pi/4)-v(x)*sin(pi/4))))}
bphase2 phase2 vss V={0.5*v(vdd)*(1+tanh(edge*(-v(x))))}
bphase3 phase3 vss V={0.5*v(vdd)*(1+tanh(edge*(v(y)*cos(3*pi/4)-v(x)*sin(3*pi/4))))}
bphase4 phase4 vss V={0.5*v(vdd)*(1-tanh(edge*v(y)))}
bphase5 phase5 vss V={0.5*v(vdd)*(1-tanh(edge*(v(y)*cos(pi/4)-v(x)*sin(pi/4))))}
bphase6 phase6 vss V={0.5*v(vdd)*(1+tanh(edge*v(x)))}
bphase7 phase7 vss V={0.5*v(vdd)*(1-tanh(edge*(v(y)*cos(3*pi/4)-v(x)*sin(3*pi/4))))}
bdiv_clock div_clock vss V={0.5*v(vdd)*(1+tanh(edge*v(y)))}
rhold hold vss 1meg
ribias ibias vdd 100k
.ends oscillator_behavioural
