charge pump currents, matching and off state

.option method=trap
.param share=0.325 bit0=0 bit1=1 on=1

vsupply vdd 0 {vdd}
vpump_supply pump_vdd 0 {vdd}
* vctrl held through an rc, so that trap does not ring on an ideal source
vvctrl vctrl_source 0 {share*vdd}
rvctrl vctrl_source vctrl 100
cvctrl vctrl 0 10p
vcode0 code0_source 0 {bit0*vdd}
vcode1 code1_source 0 {bit1*vdd}
venable enable_source 0 {on*vdd}
xcode0_drive code0_source 0 0 vdd vdd code0 sky130_fd_sc_hd__buf_2
xcode1_drive code1_source 0 0 vdd vdd code1 sky130_fd_sc_hd__buf_2
xenable_drive enable_source 0 0 vdd vdd enable sky130_fd_sc_hd__buf_2

* pulse pattern
* down alone at 100 and 250 ns, up alone at 400 and 550 ns, both at 700 and 850 ns
vup up_source 0 pwl(0 0 400n 0 400.05n {vdd} 402n {vdd} 402.05n 0 550n 0 550.05n {vdd}
+ 556n {vdd} 556.05n 0 700n 0 700.05n {vdd} 702n {vdd} 702.05n 0 850n 0 850.05n {vdd}
+ 860n {vdd} 860.05n 0)
vdown down_source 0 pwl(0 0 100n 0 100.05n {vdd} 102n {vdd} 102.05n 0 250n 0 250.05n {vdd}
+ 256n {vdd} 256.05n 0 700n 0 700.05n {vdd} 702n {vdd} 702.05n 0 850n 0 850.05n {vdd}
+ 860n {vdd} 860.05n 0)
xup_drive up_source 0 0 vdd vdd up sky130_fd_sc_hd__buf_2
xup_b_drive up_source 0 0 vdd vdd up_b sky130_fd_sc_hd__inv_2
xdown_drive down_source 0 0 vdd vdd down sky130_fd_sc_hd__buf_2
xdown_b_drive down_source 0 0 vdd vdd down_b sky130_fd_sc_hd__inv_2

xdut up up_b down down_b enable code0 code1 iref vctrl replica ngate pump_vdd 0 charge_pump
xamp replica vctrl ngate ibias_amp pump_vdd 0 replica_amp
xbias vdd ibias_ring ibias_amp iref vdd 0 bias

* ring source diode on the bias output
xring_diode ibias_ring ibias_ring vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

.control
set num_threads=1
let failures = 0
compose shares values 0.20 0.325 0.45
let mismatch_worst = 0
let isolated_worst = 0
let offset_worst = 0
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
    tran 0.1n 900n

    let q_down1 = 1
    let q_down2 = 1
    let q_up1 = 1
    let q_up2 = 1
    let q_both1 = 1
    let q_both2 = 1
    meas tran q_down1 integ i(vvctrl) from=99n to=140n
    meas tran q_down2 integ i(vvctrl) from=249n to=290n
    meas tran q_up1 integ i(vvctrl) from=399n to=440n
    meas tran q_up2 integ i(vvctrl) from=549n to=590n
    meas tran q_both1 integ i(vvctrl) from=699n to=740n
    meas tran q_both2 integ i(vvctrl) from=849n to=890n
    let offset = 1
    let difference = v(replica) - v(vctrl)
    meas tran offset avg difference from=50n to=95n
    if abs(offset) gt offset_worst
      let offset_worst = abs(offset)
    end
    if code eq 2 and share_index eq 1
      meas tran pump_now avg i(vpump_supply) from=50n to=95n
      let pump_current = pump_now
    end
    if q_down1 eq 1 or q_down2 eq 1 or q_up1 eq 1 or q_up2 eq 1 or q_both1 eq 1 or q_both2 eq 1 or offset eq 1
      let failures = failures + 1
    end

    * i(vvctrl) is positive when the pump sources into vctrl
    * Each current is the charge difference of a long and a short pulse, which
    * cancels the switching charge at the edges.
    let source = (q_down2 - q_down1) / 4e-9
    let sink = (q_up1 - q_up2) / 4e-9
    let net = (q_both2 - q_both1) / 8e-9
    let mismatch = 100 * abs(net) / source
    if mismatch gt mismatch_worst
      let mismatch_worst = mismatch
    end
    let isolated = 100 * abs(sink - source) / source
    if isolated gt isolated_worst
      let isolated_worst = isolated
    end
    if share_index eq 1
      let source_mid[code] = source
    end
    let source_ua = source * 1e6
    let sink_ua = sink * 1e6
    let net_na = net * 1e9
    echo "code $&code vctrl $&now vdd: source $&source_ua uA, isolated sink $&sink_ua uA, overlap net $&net_na nA"
    let share_index = share_index + 1
  end
  let code = code + 1
end

* enable low
alterparam on = 0
alterparam bit0 = 1
alterparam bit1 = 1
alterparam share = 0.325
reset
tran 0.1n 900n
meas tran supply find v(vdd) at=1n
let q_off = 1
meas tran q_off integ i(vvctrl) from=50n to=900n
if q_off eq 1
  let failures = failures + 1
end
let off_pa = abs(q_off) / 850e-9 * 1e12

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
  echo "mismatch_pct = $&mismatch_worst"
  echo "isolated_mismatch_pct = $&isolated_worst"
  echo "off_pa = $&off_pa"
  let amp_offset_mv = offset_worst * 1e3
  let power_uw = -pump_current * supply * 1e6
  echo "amp_offset_mv = $&amp_offset_mv"
  echo "power_uw = $&power_uw"
end
.endc

.end
