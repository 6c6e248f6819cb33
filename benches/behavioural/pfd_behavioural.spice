* bring-up model of the pfd: edge-set latches with a 300 ps reset, phase_ok tied high
.subckt pfd_behavioural ref div up up_b down down_b phase_ok vdd vss
.param hi_slope=0.05

* edge detectors
rref_delay ref ref_late 1k
cref_delay ref_late vss 100f
rdiv_delay div div_late 1k
cdiv_delay div_late vss 100f
bref_edge ref_edge vss V={0.5*(1+tanh((v(ref)-0.9)/hi_slope))*0.5*(1-tanh((v(ref_late)-0.9)/hi_slope))}
bdiv_edge div_edge vss V={0.5*(1+tanh((v(div)-0.9)/hi_slope))*0.5*(1-tanh((v(div_late)-0.9)/hi_slope))}

* reset after both are high
bboth both vss V={v(vdd)*0.5*(1+tanh((v(up)-0.9)/hi_slope))*0.5*(1+tanh((v(down)-0.9)/hi_slope))}
rreset both reset 3k
creset reset vss 100f

* latches
bup vss up I={1e-3*(v(ref_edge)*(v(vdd)-v(up)) - 0.5*(1+tanh((v(reset)-0.9)/hi_slope))*v(up))}
cup up vss 10f
bdown vss down I={1e-3*(v(div_edge)*(v(vdd)-v(down)) - 0.5*(1+tanh((v(reset)-0.9)/hi_slope))*v(down))}
cdown down vss 10f
bup_b up_b vss V={v(vdd)-v(up)}
bdown_b down_b vss V={v(vdd)-v(down)}
bphase_ok phase_ok vss V={v(vdd)}
.ends pfd_behavioural
