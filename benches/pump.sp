charge pump on the loop filter: currents, drive skew, matching, off state and pulse history

* Tight tolerances, because the charge of a 100 ps pulse is about 1 fC, below the
* default chgtol. At reltol 1e-5 and chgtol 1e-17 the 0.1 ns pulse after a train and
* alone moved by under 0.001 fC (slow, code 2).
.option method=trap reltol=1e-4 chgtol=1e-16 klu
.param share=0.325 bit0=0 bit1=1 on=1 main=1
.param train_up=0 train_down=0 train_width=5e-9 test_up=0 test_down=0 test_width=1e-9
.param aligned=0 alone_up=0 alone_down=0

vsupply vdd 0 {vdd}
vpump_supply pump_vdd 0 {vdd}

* the run's temperature, read below to leave the pulse history out of the cold run
btemperature temperature 0 v=temper

vcode0 code0_source 0 {bit0*vdd}
vcode1 code1_source 0 {bit1*vdd}
venable enable_source 0 {on*vdd}
xcode0_drive code0_source 0 0 vdd vdd code0 sky130_fd_sc_hd__buf_2
xcode1_drive code1_source 0 0 vdd vdd code1 sky130_fd_sc_hd__buf_2
xenable_drive enable_source 0 0 vdd vdd enable sky130_fd_sc_hd__buf_2

* pfd flop outputs
* The sources stand for the pfd flops and sit in series, so that each run
* switches on its own pattern. A phase error of w gives the leading path w plus
* the 0.3 ns reset and the other path the reset alone, as in the pfd.
* Main pattern: short pulses of 0.3 ns at 30, 50 and 90 ns (both, up, down),
* long pulses of 4.3 ns at 130, 155 and 200 ns (both, up, down).
vq_up_main q_up_source q_up2 pwl(0 0 30n 0 30.05n {main*vdd} 30.3n {main*vdd} 30.35n 0
+ 50n 0 50.05n {main*vdd} 50.3n {main*vdd} 50.35n 0 130n 0 130.05n {main*vdd} 134.3n {main*vdd} 134.35n 0
+ 155n 0 155.05n {main*vdd} 159.3n {main*vdd} 159.35n 0)
vq_down_main q_down_source q_down2 pwl(0 0 30n 0 30.05n {main*vdd} 30.3n {main*vdd} 30.35n 0
+ 90n 0 90.05n {main*vdd} 90.3n {main*vdd} 90.35n 0 130n 0 130.05n {main*vdd} 134.3n {main*vdd} 134.35n 0
+ 200n 0 200.05n {main*vdd} 204.3n {main*vdd} 204.35n 0)

* trains of ten pulses at 50 MHz from 10 ns, and the pulse under test at 210 ns
vq_up_train q_up2 q_up3 pulse(0 {train_up*vdd} 10n 50p 50p {train_width+0.25e-9} 20n 10)
vq_up_train_reset q_up3 q_up4 pulse(0 {train_down*vdd} {10e-9+train_width} 50p 50p 0.25n 20n 10)
vq_up_test q_up4 q_up5 pulse(0 {test_up*vdd} 210n 50p 50p {test_width+0.25e-9} 1u 1)
vq_up_test_reset q_up5 q_up6 pulse(0 {test_down*vdd} {210e-9+test_width} 50p 50p 0.25n 1u 1)
vq_down_train q_down2 q_down3 pulse(0 {train_down*vdd} 10n 50p 50p {train_width+0.25e-9} 20n 10)
vq_down_train_reset q_down3 q_down4 pulse(0 {train_up*vdd} {10e-9+train_width} 50p 50p 0.25n 20n 10)
vq_down_test q_down4 q_down5 pulse(0 {test_down*vdd} 210n 50p 50p {test_width+0.25e-9} 1u 1)
vq_down_test_reset q_down5 q_down6 pulse(0 {test_up*vdd} {210e-9+test_width} 50p 50p 0.25n 1u 1)

* aligned edges for three cycles from 210 ns
vq_up_aligned q_up6 q_up7 pulse(0 {aligned*vdd} 210n 50p 50p 0.25n 20n 3)
vq_down_aligned q_down6 q_down7 pulse(0 {aligned*vdd} 210n 50p 50p 0.25n 20n 3)

* the pulses under test from rest: 0.1, 1 and 10 ns at 30, 80 and 130 ns
vq_up_alone q_up7 q_up8 pwl(0 0 30n 0 30.05n {alone_up*vdd} 30.4n {alone_up*vdd} 30.45n 0
+ 80n 0 80.05n {alone_up*vdd} 81.3n {alone_up*vdd} 81.35n 0 130n 0 130.05n {alone_up*vdd} 140.3n {alone_up*vdd} 140.35n 0)
vq_up_alone_reset q_up8 0 pwl(0 0 30.1n 0 30.15n {alone_down*vdd} 30.4n {alone_down*vdd} 30.45n 0
+ 81n 0 81.05n {alone_down*vdd} 81.3n {alone_down*vdd} 81.35n 0 140n 0 140.05n {alone_down*vdd} 140.3n {alone_down*vdd} 140.35n 0)
vq_down_alone q_down7 q_down8 pwl(0 0 30n 0 30.05n {alone_down*vdd} 30.4n {alone_down*vdd} 30.45n 0
+ 80n 0 80.05n {alone_down*vdd} 81.3n {alone_down*vdd} 81.35n 0 130n 0 130.05n {alone_down*vdd} 140.3n {alone_down*vdd} 140.35n 0)
vq_down_alone_reset q_down8 0 pwl(0 0 30.1n 0 30.15n {alone_up*vdd} 30.4n {alone_up*vdd} 30.45n 0
+ 81n 0 81.05n {alone_up*vdd} 81.3n {alone_up*vdd} 81.35n 0 140n 0 140.05n {alone_up*vdd} 140.3n {alone_up*vdd} 140.35n 0)

* pfd output drive
* buf_1 stands for the flop output, and each path below copies the output
* stages of circuits/pfd.spice, which must be kept equal to them.
xq_up q_up_source 0 0 vdd vdd q_up sky130_fd_sc_hd__buf_1
xq_down q_down_source 0 0 vdd vdd q_down sky130_fd_sc_hd__buf_1

xup_stage1 q_up 0 0 vdd vdd up_stage1 sky130_fd_sc_hd__inv_1
xup_stage2 up_stage1 0 0 vdd vdd up_stage2 sky130_fd_sc_hd__inv_1
xup_stage3 up_stage2 0 0 vdd vdd up_stage3 sky130_fd_sc_hd__inv_2
xup up_stage3 0 0 vdd vdd up sky130_fd_sc_hd__inv_4
xup_b_stage1 q_up 0 0 vdd vdd up_b_stage1 sky130_fd_sc_hd__inv_1
xup_b_stage2 up_b_stage1 0 0 vdd vdd up_b_stage2 sky130_fd_sc_hd__inv_2
xup_b up_b_stage2 0 0 vdd vdd up_b sky130_fd_sc_hd__inv_4
xup_hold1 up_stage2 0 0 vdd vdd up_b_stage1 sky130_fd_sc_hd__inv_1
xup_b_hold1 up_b_stage1 0 0 vdd vdd up_stage2 sky130_fd_sc_hd__inv_1
xup_hold2 up_stage3 0 0 vdd vdd up_b_stage2 sky130_fd_sc_hd__inv_1
xup_b_hold2 up_b_stage2 0 0 vdd vdd up_stage3 sky130_fd_sc_hd__inv_1
xup_b_trim 0 up_b_stage2 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

xdown_stage1 q_down 0 0 vdd vdd down_stage1 sky130_fd_sc_hd__inv_1
xdown_stage2 down_stage1 0 0 vdd vdd down_stage2 sky130_fd_sc_hd__inv_1
xdown_stage3 down_stage2 0 0 vdd vdd down_stage3 sky130_fd_sc_hd__inv_2
xdown down_stage3 0 0 vdd vdd down sky130_fd_sc_hd__inv_4
xdown_b_stage1 q_down 0 0 vdd vdd down_b_stage1 sky130_fd_sc_hd__inv_1
xdown_b_stage2 down_b_stage1 0 0 vdd vdd down_b_stage2 sky130_fd_sc_hd__inv_2
xdown_b down_b_stage2 0 0 vdd vdd down_b sky130_fd_sc_hd__inv_4
xdown_hold1 down_stage2 0 0 vdd vdd down_b_stage1 sky130_fd_sc_hd__inv_1
xdown_b_hold1 down_b_stage1 0 0 vdd vdd down_stage2 sky130_fd_sc_hd__inv_1
xdown_hold2 down_stage3 0 0 vdd vdd down_b_stage2 sky130_fd_sc_hd__inv_1
xdown_b_hold2 down_b_stage2 0 0 vdd vdd down_stage3 sky130_fd_sc_hd__inv_1
xdown_b_trim 0 down_b_stage2 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* pump, replica amplifier and bias as in the pll
* vctrl reaches the filter through vmeter, whose current is the pump's charge.
xdut up up_b down down_b enable code0 code1 iref pump_vctrl replica ngate pump_vdd 0 charge_pump
vmeter pump_vctrl vctrl 0
xamp replica cap_top ngate ibias_amp pump_vdd 0 replica_amp
xbias vdd ibias_ring ibias_amp iref vdd 0 bias

* filter and disabled ladder
xfilter vctrl cap_top vdd 0 loop_filter
xladder_enable_drive 0 0 0 vdd vdd ladder_enable sky130_fd_sc_hd__buf_2
xforce_drive 0 0 0 vdd vdd force sky130_fd_sc_hd__buf_2
xladder ladder_enable force force force cap_top vdd 0 trim_ladder

* ring's tuning branch on vctrl
* A copy of the tuning branch of circuits/ring.spice up to tune_sum, which must be kept
* equal to it. Its gate is the ring's only load on vctrl, and the ring stages would
* cost a third of the bench's time.
xtune_reference_r1 vdd tune_reference_upper 0 sky130_fd_pr__res_high_po_0p35 l=50
xtune_reference_r2 tune_reference_upper tune_reference 0 sky130_fd_pr__res_high_po_0p35 l=50
xtune_reference_r3 tune_reference tune_reference_lower 0 sky130_fd_pr__res_high_po_0p35 l=50
xtune_reference_r4 tune_reference_lower 0 0 sky130_fd_pr__res_high_po_0p35 l=50
xtune_deg vdd tune_source 0 sky130_fd_pr__res_high_po_1p41 l=4
xtune tune_drain vctrl tune_source tune_source sky130_fd_pr__pfet_01v8_lvt w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xtune_replica_deg vdd tune_replica_source 0 sky130_fd_pr__res_high_po_1p41 l=4
xtune_replica tune_replica_drain tune_reference tune_replica_source tune_replica_source sky130_fd_pr__pfet_01v8_lvt w=34 l=4 ad=9.86 as=9.86 pd=68.58 ps=68.58
cw_tune_well tune_source 0 30f
cw_tune_replica_well tune_replica_source 0 25f
xtune_replica_diode tune_replica_drain tune_replica_drain 0 0 sky130_fd_pr__nfet_01v8_lvt w=128 l=2 ad=37.12 as=37.12 pd=256.6 ps=256.6
xtune_replica_mirror tune_drain tune_replica_drain 0 0 sky130_fd_pr__nfet_01v8_lvt w=128 l=2 ad=37.12 as=37.12 pd=256.6 ps=256.6
xtune_diode tune_drain tune_drain 0 0 sky130_fd_pr__nfet_01v8_lvt w=128 l=2 ad=37.12 as=37.12 pd=256.6 ps=256.6
xtune_mirror tune_sum tune_drain 0 0 sky130_fd_pr__nfet_01v8_lvt w=128 l=2 ad=37.12 as=37.12 pd=256.6 ps=256.6
xtune_load tune_sum tune_sum vdd vdd sky130_fd_pr__pfet_01v8_lvt w=184 l=1.5 ad=53.36 as=53.36 pd=368.58 ps=368.58

* ring source diode on the bias output
xring_diode ibias_ring ibias_ring vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* wire estimates as in the pll
cw_vctrl vctrl 0 20f
cw_cap_top cap_top 0 10f
cw_up up 0 3f
cw_up_b up_b 0 3f
cw_down down 0 3f
cw_down_b down_b 0 3f
cw_replica replica 0 3f
cw_ngate ngate 0 5f
cw_iref iref 0 10f
cw_ibias_ring ibias_ring 0 20f
cw_ibias_amp ibias_amp 0 10f

.ic v(vctrl)={share*vdd} v(cap_top)={share*vdd}

.control
set num_threads=1
let failures = 0

* vectors that outlive each run's plot
compose widths values 0.1e-9 1e-9 10e-9
let direction = 0
let against = 0
let pulse_index = 0
let width = 0
let with_edges = 0
let error_worst = 0
let leftover_worst = 0
let train_charge = 0
let alone = vector(3)
let cycles = vector(3)
let history = 1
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

* pulse history at code 2 and 0.325 vdd
* Each pulse after a train is the charge of its cycle less that of the same
* train without it, and each pulse alone is its window less the idle window,
* so the pump's own capacitance, which vctrl charges as it relaxes after a
* train, is not counted as pump current. The cold run at the slow corner
* feeds only the width, matching and offset rows, so it leaves the history
* out, which would double the bench's time there.
let deck_temperature = 1000
let deck_supply = 0
meas tran deck_temperature find v(temperature) at=1n
meas tran deck_supply find v(vdd) at=1n
if deck_temperature eq 1000 or deck_supply eq 0
  let failures = failures + 1
end
if deck_temperature lt 0 and deck_supply lt 1.75
  let history = 0
end
if history eq 1
  alterparam main = 0
  alterparam bit0 = 0
  alterparam bit1 = 1
  alterparam share = 0.325
  while direction lt 2
    let against = 1 - direction
    alterparam train_up = $&direction
    alterparam train_down = $&against
    alterparam train_width = 5e-9

    * the train alone
    reset
    tran 0.1n 230n
    let q_train = 1
    meas tran q_train integ i(vmeter) from=209n to=229n
    let finish = time[length(time) - 1]
    if q_train eq 1 or finish lt 229.9e-9
      let failures = failures + 1
    end
    let train_charge = q_train

    * the pulses from rest
    alterparam train_up = 0
    alterparam train_down = 0
    alterparam alone_up = $&against
    alterparam alone_down = $&direction
    reset
    tran 0.1n 150n
    let q_rest = 1
    let q_alone1 = 1
    let q_alone2 = 1
    let q_alone3 = 1
    meas tran q_rest integ i(vmeter) from=9n to=29n
    meas tran q_alone1 integ i(vmeter) from=29n to=49n
    meas tran q_alone2 integ i(vmeter) from=79n to=99n
    meas tran q_alone3 integ i(vmeter) from=129n to=149n
    let finish = time[length(time) - 1]
    if q_rest eq 1 or q_alone1 eq 1 or q_alone2 eq 1 or q_alone3 eq 1 or finish lt 149.9e-9
      let failures = failures + 1
    end
    let alone[0] = q_alone1 - q_rest
    let alone[1] = q_alone2 - q_rest
    let alone[2] = q_alone3 - q_rest
    alterparam alone_up = 0
    alterparam alone_down = 0

    * the pulses after the train
    alterparam train_up = $&direction
    alterparam train_down = $&against
    alterparam test_up = $&against
    alterparam test_down = $&direction
    let pulse_index = 0
    while pulse_index lt 3
      let width = widths[pulse_index]
      alterparam test_width = $&width
      reset
      tran 0.1n 230n
      let q_test = 1
      meas tran q_test integ i(vmeter) from=209n to=229n
      let finish = time[length(time) - 1]
      if q_test eq 1 or finish lt 229.9e-9
        let failures = failures + 1
      end
      let after = q_test - train_charge
      let error = 100 * (after / alone[pulse_index] - 1)
      if abs(error) gt error_worst
        let error_worst = abs(error)
      end
      let after_fc = after * 1e15
      let alone_fc = alone[pulse_index] * 1e15
      let width_ns = width * 1e9
      echo "train of $&direction: $&width_ns ns pulse after $&after_fc fC, alone $&alone_fc fC, error $&error %"
      let pulse_index = pulse_index + 1
    end
    alterparam test_up = 0
    alterparam test_down = 0

    * aligned cycles after ten 10 ns pulses, against the same train without them
    alterparam train_width = 10e-9
    let with_edges = 0
    while with_edges lt 2
      alterparam aligned = $&with_edges
      reset
      tran 0.1n 270n
      let q_cycle1 = 1
      let q_cycle2 = 1
      let q_cycle3 = 1
      meas tran q_cycle1 integ i(vmeter) from=209n to=229n
      meas tran q_cycle2 integ i(vmeter) from=229n to=249n
      meas tran q_cycle3 integ i(vmeter) from=249n to=269n
      let finish = time[length(time) - 1]
      if q_cycle1 eq 1 or q_cycle2 eq 1 or q_cycle3 eq 1 or finish lt 269.9e-9
        let failures = failures + 1
      end
      if with_edges eq 0
        let cycles[0] = q_cycle1
        let cycles[1] = q_cycle2
        let cycles[2] = q_cycle3
      else
        let leftover1 = (q_cycle1 - cycles[0]) * 1e15
        let leftover2 = (q_cycle2 - cycles[1]) * 1e15
        let leftover3 = (q_cycle3 - cycles[2]) * 1e15
        echo "train of $&direction: aligned cycles $&leftover1 $&leftover2 $&leftover3 fC"
        if abs(leftover1) gt leftover_worst
          let leftover_worst = abs(leftover1)
        end
        if abs(leftover2) gt leftover_worst
          let leftover_worst = abs(leftover2)
        end
        if abs(leftover3) gt leftover_worst
          let leftover_worst = abs(leftover3)
        end
      end
      let with_edges = with_edges + 1
    end
    alterparam aligned = 0
    let direction = direction + 1
  end
  alterparam train_up = 0
  alterparam train_down = 0
  alterparam main = 1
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
  if history eq 1
    echo "train_error_pct = $&error_worst"
    echo "train_leftover_fc = $&leftover_worst"
  end
end
.endc

.end
