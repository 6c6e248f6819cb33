bias start-up, outputs and off state

.include circuits/ring.spice
.option method=trap

* supply ramp with no initial condition
vsupply vdd 0 pwl(0 0 1u {vdd})
vbias_supply bias_vdd 0 pwl(0 0 1u {vdd})

* enable follows the supply, drops at 6 us and returns at 9 us
venable enable_source 0 pwl(0 0 1u {vdd} 6u {vdd} 6.0001u 0 9u 0 9.0001u {vdd})
xenable_drive enable_source 0 0 vdd vdd enable sky130_fd_sc_hd__buf_2

xdut enable ibias_ring ibias_amp iref bias_vdd 0 bias

* loads
* The ring itself takes ibias_ring, held as in the start-up sequence, so its diode, share
* filter and mirror gate load the output as in the ip.
vring_meter ring_ibias ibias_ring 0
xhold_drive vdd 0 0 vdd vdd hold sky130_fd_sc_hd__buf_2
xring vvctrl_ring 0 0 0 hold ring_ibias node0 node1 node2 node3 node4 node5 node6 node7 vdd 0 ring
vvctrl_ring vvctrl_ring 0 pwl(0 0 1u {0.325*vdd})
vamp_meter amp_bias ibias_amp 0
xamp replica vctrl ngate amp_bias vdd 0 replica_amp
vref_meter pump_ref iref 0
xpump 0 vdd 0 vdd 0 0 vdd pump_ref vctrl replica ngate vdd 0 charge_pump
vvctrl vctrl 0 pwl(0 0 1u {0.325*vdd})

* filter resistor for the iref r product
vzero_top filter_vctrl 0 pwl(0 0 1u {0.5*vdd})
vzero_bottom filter_top 0 pwl(0 0 1u {0.5*vdd - 0.1})
xfilter filter_vctrl filter_top vdd 0 loop_filter

.control
set num_threads=1
tran 1n 12u

let failures = 0
let ring = 0
let amp = 0
let ref = 0
let supply = 0
let bias_current = 0
let filter_current = 0
let ring_off = 1
let bias_off = 1
let ref_off = 1
meas tran supply find v(vdd) at=5.5u
meas tran ring avg i(vring_meter) from=5u to=6u
meas tran amp avg i(vamp_meter) from=5u to=6u
meas tran ref avg i(vref_meter) from=5u to=6u
meas tran bias_current avg i(vbias_supply) from=5u to=6u
meas tran filter_current avg i(vzero_top) from=5u to=6u
meas tran ring_off avg i(vring_meter) from=8u to=9u
meas tran ref_off avg i(vref_meter) from=8u to=9u
meas tran bias_off avg i(vbias_supply) from=8u to=9u
if ring eq 0 or ref eq 0 or amp eq 0 or bias_current eq 0 or filter_current eq 0
  let failures = failures + 1
end
if ring_off eq 1 or ref_off eq 1 or bias_off eq 1
  let failures = failures + 1
end

* start from the beginning of the supply ramp and from enable, to 95% of the
* settled ring current
let target = 0.95 * ring
let t_ramp = -1
let t_enable = -1
meas tran t_ramp when i(vring_meter)=$&target rise=1
meas tran t_enable when i(vring_meter)=$&target td=9u rise=1
if t_ramp lt 0 or t_enable lt 0
  let failures = failures + 1
end
let start_ns = t_ramp * 1e9
let restart_ns = (t_enable - 9u) * 1e9

* the ring current must also stay settled after start-up
let late = 0
meas tran late avg i(vring_meter) from=11u to=12u
let settle_error_pct = 100 * abs(late - ring) / ring

echo "measure_failures = $&failures"
if failures eq 0
  let ibias_ring_ua = ring * 1e6
  let ibias_amp_ua = amp * 1e6
  let iref_ua = ref * 1e6
  let filter_r = 0.1 / abs(filter_current)
  let iref_r_share_pct = 100 * ref * filter_r / supply
  let power_uw = -bias_current * supply * 1e6
  let off_na = 1e9 * max(abs(ring_off), max(abs(ref_off), abs(bias_off)))
  echo "ibias_ring_ua = $&ibias_ring_ua"
  echo "ibias_amp_ua = $&ibias_amp_ua"
  echo "iref_ua = $&iref_ua"
  echo "iref_r_share_pct = $&iref_r_share_pct"
  echo "start_ns = $&start_ns"
  echo "restart_ns = $&restart_ns"
  echo "settle_error_pct = $&settle_error_pct"
  echo "power_uw = $&power_uw"
  echo "off_na = $&off_na"
end
.endc

.end
