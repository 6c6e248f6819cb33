charge pump on the loop filter: currents, drive skew, matching and off state

* Tight tolerances, because the charge of a 300 ps pulse is a few fC, below the
* default chgtol, and the width skew is a difference of a few ps between two such pulses.
.option method=trap reltol=1e-4 chgtol=1e-16 klu
.include benches/pump_loop_filter.spice

.control
set num_threads=1
let failures = 0

* vectors that outlive each run's plot
compose shares values 0.20 0.325 0.45
let mismatch_worst = 0
let isolated_worst = 0
let offset_worst = 0
let skew_worst = 0
let skew_signed = 0
let static_worst = 0
let pump_current = 0
let source_mid = vector(4)
let code = 0
while code lt 4
  let share_index = 0
  while share_index lt 3
    let bit0 = code % 2
    let bit1 = floor(code / 2)
    let now = shares[share_index]
    alterparam bit0 = $&bit0
    alterparam bit1 = $&bit1
    alterparam share = $&now
    reset
    tran 0.1n 225n

    * charge windows of 20 ns, idle window before the first pulse
    let q_idle = 1
    let q_both_short = 1
    let q_up_short = 1
    let q_down_short = 1
    let q_both_long = 1
    let q_up_long = 1
    let q_down_long = 1
    meas tran q_idle integ i(vmeter) from=9n to=29n
    meas tran q_both_short integ i(vmeter) from=29n to=49n
    meas tran q_up_short integ i(vmeter) from=49n to=69n
    meas tran q_down_short integ i(vmeter) from=89n to=109n
    meas tran q_both_long integ i(vmeter) from=129n to=149n
    meas tran q_up_long integ i(vmeter) from=154n to=174n
    meas tran q_down_long integ i(vmeter) from=199n to=219n
    let finish = time[length(time) - 1]
    if finish lt 224.9e-9
      let failures = failures + 1
    end
    let offset = 1
    let difference = v(replica) - v(cap_top)
    meas tran offset avg difference from=5n to=29n
    if abs(offset) gt offset_worst
      let offset_worst = abs(offset)
    end
    if code eq 2 and share_index eq 1
      meas tran pump_now avg i(vpump_supply) from=5n to=29n
      let pump_current = pump_now
    end
    if q_idle eq 1 or q_up_short eq 1 or q_up_long eq 1 or q_down_short eq 1 or q_down_long eq 1 or q_both_short eq 1 or q_both_long eq 1 or offset eq 1
      let failures = failures + 1
    end

    * i(vmeter) is positive when the pump sources into vctrl
    * Currents are differences of a long and a short pulse, which cancels the
    * switching charge at the edges. Widths are each path's charge alone over
    * the source current, so they carry the current mismatch too.
    let source = (q_down_long - q_down_short) / 4e-9
    let sink = (q_up_short - q_up_long) / 4e-9
    let net = (q_both_long - q_both_short) / 4e-9
    let width_up = (q_idle - q_up_short) / source
    let width_down = (q_down_short - q_idle) / source
    let skew = (width_up - width_down) * 1e12
    let static = (q_idle - q_both_short) / source * 1e12
    let mismatch = 100 * abs(net) / source
    if mismatch gt mismatch_worst
      let mismatch_worst = mismatch
    end
    let isolated = 100 * abs(sink - source) / source
    if isolated gt isolated_worst
      let isolated_worst = isolated
    end
    if abs(skew) gt skew_worst
      let skew_worst = abs(skew)
      let skew_signed = skew
    end
    if abs(static) gt abs(static_worst)
      let static_worst = static
    end
    if share_index eq 1
      let source_mid[code] = source
    end
    let source_ua = source * 1e6
    let sink_ua = sink * 1e6
    let net_na = net * 1e9
    let up_ps = width_up * 1e12
    let down_ps = width_down * 1e12
    echo "code $&code vctrl $&now vdd: source $&source_ua uA, sink alone $&sink_ua uA, overlap net $&net_na nA, widths up $&up_ps ps down $&down_ps ps, pair $&static ps"
    let share_index = share_index + 1
  end
  let code = code + 1
end

* enable low, with the replica against vctrl
alterparam on = 0
alterparam bit0 = 1
alterparam bit1 = 1
alterparam share = 0.325
reset
tran 0.1n 225n
meas tran supply find v(vdd) at=1n
let q_off = 1
meas tran q_off integ i(vmeter) from=9n to=219n
let off_offset = 1
let difference = v(replica) - v(vctrl)
meas tran off_offset avg difference from=5n to=219n
let finish = time[length(time) - 1]
if q_off eq 1 or off_offset eq 1 or finish lt 224.9e-9
  let failures = failures + 1
end
let off_pa = abs(q_off) / 210e-9 * 1e12

echo "measure_failures = $&failures"
if failures eq 0
  let icp_code0_ua = source_mid[0] * 1e6
  let icp_code1_ua = source_mid[1] * 1e6
  let icp_code2_ua = source_mid[2] * 1e6
  let icp_code3_ua = source_mid[3] * 1e6
  echo "icp_code0_ua = $&icp_code0_ua"
  echo "icp_code1_ua = $&icp_code1_ua"
  echo "icp_code2_ua = $&icp_code2_ua"
  echo "icp_code3_ua = $&icp_code3_ua"

  * adjacent code ratios, which the gain trim takes as near 4/3
  let step_min = 10
  let step_max = 0
  let code = 1
  while code lt 4
    let ratio = source_mid[code] / source_mid[code - 1]
    if ratio lt step_min
      let step_min = ratio
    end
    if ratio gt step_max
      let step_max = ratio
    end
    let code = code + 1
  end
  echo "code_step_min = $&step_min"
  echo "code_step_max = $&step_max"
  echo "mismatch_pct = $&mismatch_worst"
  echo "isolated_mismatch_pct = $&isolated_worst"
  echo "width_skew_ps = $&skew_worst"
  echo "signed width skew at the worst point: $&skew_signed ps"
  echo "pair offset at the worst point (positive when up is wider): $&static_worst ps"
  echo "off_pa = $&off_pa"
  let off_offset_mv = abs(off_offset) * 1e3
  echo "off_offset_mv = $&off_offset_mv"
  let amp_offset_mv = offset_worst * 1e3
  let power_uw = -pump_current * supply * 1e6
  echo "amp_offset_mv = $&amp_offset_mv"
  echo "power_uw = $&power_uw"
end
.endc

.end
