pfd reset width, phase check and gain

.include circuits/divider.spice
.option method=trap klu

vsupply vdd 0 {vdd}
vpfd_supply pfd_vdd 0 {vdd}

* reference through the kit buffer, placed on the divided edge less the skew
* The state the operating point leaves in the flops depends on the corner. An edge at 5 ns
* leaves up set or both clear, and one at 12 ns, well ahead of the first divided edge, then
* ends the first cycle with both clear.
.param ref_delay=38n
vref ref_source ref_start pulse(0 {vdd} {ref_delay} 50p 50p 10n 20n)
vref_start ref_start 0 pwl(0 0 5n 0 5.05n {vdd} 7.05n {vdd} 7.1n 0 12n 0 12.05n {vdd} 14.05n {vdd} 14.1n 0)
xref_drive ref_source 0 0 vdd vdd ref sky130_fd_sc_hd__buf_2

* divided clock through the divider's retiming flop and output stage
* The prescaler clock runs at 200 MHz through a minimum inverter as in the divider, and the
* terminal count moves once a reference period, so div rises on a falling prescaler edge.
vprescaler prescaler_source 0 pulse(0 {vdd} 1n 100p 100p 2.4n 5n)
xmn_pclk pclk_b prescaler_source 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmp_pclk pclk_b prescaler_source vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
cw_pclk_b pclk_b 0 2f
vterm term_source 0 pulse(0 {vdd} 15.5n 100p 100p 9.9n 20n)
xterm_drive term_source 0 0 vdd vdd term_b sky130_fd_sc_hd__inv_1
xretime pclk_b term_b ret_q vdd 0 tspc_dff
cw_ret_q ret_q 0 2f
xoutput ret_q div vdd 0 divider_output

* the logic's buffer on div and the route, as in the pll
xdiv_logic div 0 0 vdd vdd div_logic sky130_fd_sc_hd__buf_2
cw_div div 0 5f

xdut ref div up up_b down down_b phase_ok pfd_vdd 0 pfd

* pump as load
xpump up up_b down down_b pump_enable code0 code1 iref vctrl replica ngate vdd 0 charge_pump
xamp replica cap_top ngate ibias_amp vdd 0 replica_amp
xbias vdd ibias_ring ibias_amp iref vdd 0 bias
xfilter vctrl cap_top vdd 0 loop_filter
vpump_enable pump_enable 0 0
vcode0 code0 0 0
vcode1 code1 0 {vdd}

* ring source diode on the bias output
xring_diode ibias_ring ibias_ring vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* wire estimates as in the pll
cw_up up 0 3f
cw_up_b up_b 0 3f
cw_down down 0 3f
cw_down_b down_b 0 3f

xphase_clock ref_source 0 0 vdd vdd phase_clock sky130_fd_sc_hd__buf_2
xphase_load phase_clock phase_ok 0 0 vdd vdd phase_ok_load sky130_fd_sc_hd__dfxtp_1

.control
set num_threads=1
let failures = 0

set probes = ( v(vdd) v(ref) v(div) v(up) v(up_b) v(down) v(down_b) v(phase_ok) v(xdut.ref_late) v(xdut.q_up) v(xdut.q_down) i(vpfd_supply) )
save $probes

* the divided edge moves with the corner's divider delay, so the reference is placed on it
tran 10p 40n 0 20p
meas tran supply find v(vdd) at=1n
let half = supply / 2
let divided = -1
let placed = -1
meas tran divided when v(div)=$&half rise=1 td=10n
meas tran placed when v(ref)=$&half rise=1 td=10n
if divided lt 0 or placed lt 0
  let failures = failures + 1
  let divided = 18e-9
  let placed = 12e-9
end
let edge = divided + 20e-9
let aligned = edge - (placed - 12e-9)
let window = edge - 4e-9
let sampled = edge + 15e-9
let stop = edge + 20e-9
set aligned = $&aligned
set edge = $&edge
set window = $&window
set sampled = $&sampled
set stop = $&stop
setplot const

compose skews values (-3e-9) (-1e-9) (-200e-12) (-50e-12) 0 50e-12 200e-12 1e-9 3e-9
let updown = vector(9)
let widths_up = vector(9)
let widths_down = vector(9)
let oks = vector(9)
let delays = vector(9)
let currents = vector(9)
let crossings = vector(4)
let input_skew = 1
let index = 0
while index lt 9
  let now = $aligned - skews[index]
  alterparam ref_delay = $&now
  reset
  save $probes
  tran 10p $stop 0 20p

  * second cycle, after the first has cleared the flops
  meas tran supply find v(vdd) at=1n
  let half = supply / 2
  let width_up = -1
  let width_down = -1
  let ok = -1
  meas tran width_up trig v(up) val=$&half td=$window rise=1 targ v(up) val=$&half td=$window fall=1
  meas tran width_down trig v(down) val=$&half td=$window rise=1 targ v(down) val=$&half td=$window fall=1
  meas tran ok find v(phase_ok) at=$sampled
  let delay = -1
  let current = 1
  meas tran current avg i(vpfd_supply) from=$edge to=$stop
  meas tran delay trig v(ref) val=$&half td=$window rise=1 targ v(xdut.ref_late) val=$&half td=$window rise=1
  if width_up lt 0
    let failures = failures + 1
  end
  if width_down lt 0
    let failures = failures + 1
  end
  if ok lt -0.5
    let failures = failures + 1
  end
  if delay lt 0 or current eq 1
    let failures = failures + 1
  end
  if index eq 4
    * crossing of each output with its complement, aligned edges
    let up_rise = 1
    let up_fall = 1
    let down_rise = 1
    let down_fall = 1
    meas tran up_rise trig v(up) val=$&half td=$window rise=1 targ v(up_b) val=$&half td=$window fall=1
    meas tran up_fall trig v(up) val=$&half td=$window fall=1 targ v(up_b) val=$&half td=$window rise=1
    meas tran down_rise trig v(down) val=$&half td=$window rise=1 targ v(down_b) val=$&half td=$window fall=1
    meas tran down_fall trig v(down) val=$&half td=$window fall=1 targ v(down_b) val=$&half td=$window rise=1
    if up_rise eq 1 or up_fall eq 1 or down_rise eq 1 or down_fall eq 1
      let failures = failures + 1
    end
    let crossings[0] = up_rise
    let crossings[1] = up_fall
    let crossings[2] = down_rise
    let crossings[3] = down_fall

    * each pin to its own flop, down against up
    let ref_to_up = -1
    let div_to_down = -1
    meas tran ref_to_up trig v(ref) val=$&half td=$window rise=1 targ v(xdut.q_up) val=$&half td=$window rise=1
    meas tran div_to_down trig v(div) val=$&half td=$window rise=1 targ v(xdut.q_down) val=$&half td=$window rise=1
    if ref_to_up lt 0 or div_to_down lt 0
      let failures = failures + 1
    end
    let input_skew = div_to_down - ref_to_up
  end
  let updown[index] = width_up - width_down
  let widths_up[index] = width_up
  let widths_down[index] = width_down
  let oks[index] = ok
  let delays[index] = delay
  let currents[index] = current
  let index = index + 1
end

* figures
* skews[4] is aligned, skews[0] is div early by 3 ns, skews[8] is div late by 3 ns
let reset_ps = widths_up[4] * 1e12
let reset_down_ps = widths_down[4] * 1e12
let phase_ok_aligned = oks[4] gt half
let phase_ok_lead = oks[0] gt half
let phase_ok_lag = oks[8] gt half
let sample_delay_ps = delays[4] * 1e12
let power_uw = -currents[4] * supply * 1e6
let input_skew_ps = input_skew * 1e12
let gain_50ps = (updown[5] - updown[3]) / 100e-12
let gain_1ns = (updown[7] - updown[1]) / 2e-9
let updown_ps = updown * 1e12
echo "measure_failures = $&failures"
if failures eq 0
  echo "reset_ps = $&reset_ps"
  echo "reset_down_ps = $&reset_down_ps"
  echo "phase_ok_aligned = $&phase_ok_aligned"
  echo "phase_ok_lag = $&phase_ok_lag"
  echo "phase_ok_lead = $&phase_ok_lead"
  echo "sample_delay_ps = $&sample_delay_ps"
  echo "power_uw = $&power_uw"
  echo "input_skew_ps = $&input_skew_ps"
  echo "gain_50ps = $&gain_50ps"
  echo "gain_1ns = $&gain_1ns"
  let up_rise_ps = crossings[0] * 1e12
  let up_fall_ps = crossings[1] * 1e12
  let down_rise_ps = crossings[2] * 1e12
  let down_fall_ps = crossings[3] * 1e12
  echo "up_b falls $&up_rise_ps ps after up rises, rises $&up_fall_ps ps after up falls"
  echo "down_b falls $&down_rise_ps ps after down rises, rises $&down_fall_ps ps after down falls"
  let index = 0
  while index lt 9
    let skew_ps = skews[index] * 1e12
    let value = updown_ps[index]
    echo "skew $&skew_ps ps: up - down = $&value ps"
    let index = index + 1
  end
end
.endc

.end
