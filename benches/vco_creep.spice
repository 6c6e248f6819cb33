* frequency creep after a band change, at the corner's temperature
* As in the start-up sequence, hold is asserted one reference cycle before the band changes and
* released 100 ns after it was asserted. The ring starts in band 7, where every bank switch is on,
* so every bottom plate sits at 0 V in the operating point and none has an initial condition.
.control
alterparam supply_start = 1
alterparam hold_level = 1
alterparam node_even = 0
alterparam node_odd = 0
alterparam hold_release = 100n
alterparam band_change = 20n
alterparam band_step = -1
reset
save v(phase0)
alter vband0 dc = vs
alter vband1 dc = vs
alter vband2 dc = vs
let vc = vs * 0.325
alter vctrl_source dc = vc

* two windows of 200 cycles, 0.5 us and 3 us after the release
* Both windows run at the same step limit, so the frequency error of trap cancels in the ratio.
* The limit is a 25th of the cycle where the cycle is longer than 1.25 ns (slow), and a 50th
* below it. At ff and -40 C a 25th let the truncation error reject a quarter of the steps and
* each step tried took about nine Newton iterations, and at tt and fast a 25th or a 40th took as
* many iterations over the case as a 50th.
let creep_cycle = 2n
if cycles[2] > 0
  let creep_cycle = cycles[2]
end
let creep_divisions = 50
if creep_cycle > 1.25n
  let creep_divisions = 25
end
let creep_step = creep_cycle / creep_divisions
let early_start = 600n
let late_start = 3.1u
let creep_stop = late_start + 210 * creep_cycle
let early_span = 0
let late_span = 0
tran $&creep_step $&creep_stop 0 $&creep_step
meas tran early_span trig v(phase0) val=$&vmid rise=1 td=$&early_start targ v(phase0) val=$&vmid rise=201 td=$&early_start
meas tran late_span trig v(phase0) val=$&vmid rise=1 td=$&late_start targ v(phase0) val=$&vmid rise=201 td=$&late_start
if early_span > 0 and late_span > 0
  let creep_early_mhz = 200e-6 / early_span
  let creep_late_mhz = 200e-6 / late_span
  let creep_pct = 100 * abs(creep_late_mhz / creep_early_mhz - 1)
  echo "creep_early_mhz = $&creep_early_mhz"
  echo "creep_late_mhz = $&creep_late_mhz"
else
  echo "the creep case found no 200 cycles in a window, so creep_pct is forced to fail"
  let creep_pct = 100
end
echo "creep_pct = $&creep_pct"
destroy all
.endc
