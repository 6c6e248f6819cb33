derivedphaseclock divider bench
.include circuits/divider.spice
.option method=trap klu
.csparam vsupply={vdd}
.param period=1n

vsupply vdd 0 {vdd}

* complementary clock through the source impedance of a ring node
vclock_p source_p 0 pulse(0 {vdd} 0.2n 60p 60p {period/2-60p} {period})
vclock_n source_n 0 pulse({vdd} 0 0.2n 60p 60p {period/2-60p} {period})
rsource_p source_p in_p 300
rsource_n source_n in_n 300
xbuffer in_p in_n clock vdd 0 phase_buffer

* div_clock wires of the oscillator and the pll
cw_oscillator clock 0 10f
cw_pll clock 0 5f

* program bits from logic, one setting a segment with n rising through the sequence
vprogram_p0 p0_in 0 pwl(0 {vdd} {139*period} {vdd} {139*period+100p} 0 {349*period} 0 {349*period+100p} {vdd} {609*period} {vdd} {609*period+100p} 0 {919*period} 0 {919*period+100p} {vdd})
vprogram_p1 p1_in 0 pwl(0 {vdd} {139*period} {vdd} {139*period+100p} 0 {609*period} 0 {609*period+100p} {vdd})
vprogram_p2 p2_in 0 pwl(0 0 {139*period} 0 {139*period+100p} {vdd})
vprogram_s0 s0_in 0 pwl(0 0 {40*period} 0 {40*period+100p} {vdd} {72*period} {vdd} {72*period+100p} 0 {105*period} 0 {105*period+100p} {vdd} {139*period} {vdd} {139*period+100p} 0 {179*period} 0 {179*period+100p} {vdd} {220*period} {vdd} {220*period+100p} 0 {262*period} 0 {262*period+100p} {vdd} {305*period} {vdd} {305*period+100p} 0 {349*period} 0 {349*period+100p} {vdd} {399*period} {vdd} {399*period+100p} 0 {450*period} 0 {450*period+100p} {vdd} {502*period} {vdd} {502*period+100p} 0 {555*period} 0 {555*period+100p} {vdd} {609*period} {vdd} {609*period+100p} 0 {669*period} 0 {669*period+100p} {vdd} {730*period} {vdd} {730*period+100p} 0 {792*period} 0 {792*period+100p} {vdd} {855*period} {vdd} {855*period+100p} 0 {919*period} 0 {919*period+100p} {vdd})
vprogram_s1 s1_in 0 pwl(0 0 {72*period} 0 {72*period+100p} {vdd} {139*period} {vdd} {139*period+100p} 0 {220*period} 0 {220*period+100p} {vdd} {305*period} {vdd} {305*period+100p} 0 {399*period} 0 {399*period+100p} {vdd} {502*period} {vdd} {502*period+100p} 0 {609*period} 0 {609*period+100p} {vdd} {730*period} {vdd} {730*period+100p} 0 {855*period} 0 {855*period+100p} {vdd})
vprogram_s2 s2_in 0 pwl(0 0 {305*period} 0 {305*period+100p} {vdd} {349*period} {vdd} {349*period+100p} 0 {502*period} 0 {502*period+100p} {vdd} {609*period} {vdd} {609*period+100p} 0 {730*period} 0 {730*period+100p} {vdd} {919*period} {vdd} {919*period+100p} 0)
vreset reset_in 0 pwl(0 {vdd} {10*period} {vdd} {10*period+100p} 0)
xlogic_p0 p0_in 0 0 vdd vdd p0 sky130_fd_sc_hd__buf_1
xlogic_p1 p1_in 0 0 vdd vdd p1 sky130_fd_sc_hd__buf_1
xlogic_p2 p2_in 0 0 vdd vdd p2 sky130_fd_sc_hd__buf_1
xlogic_s0 s0_in 0 0 vdd vdd s0 sky130_fd_sc_hd__buf_1
xlogic_s1 s1_in 0 0 vdd vdd s1 sky130_fd_sc_hd__buf_1
xlogic_s2 s2_in 0 0 vdd vdd s2 sky130_fd_sc_hd__buf_1
xlogic_reset reset_in 0 0 vdd vdd reset sky130_fd_sc_hd__buf_1

xdivider clock p0 p1 p2 s0 s1 s2 reset out vdd 0 divider

* pfd input buffer, the buffer to the logic and the route
xpfd_input out 0 0 vdd vdd pfd_in sky130_fd_sc_hd__buf_2
xlogic_buffer out 0 0 vdd vdd logic_drive sky130_fd_sc_hd__buf_2
cw_out out 0 5f

.control
set num_threads=1
let vs = vsupply
let vmid = vs / 2

* ratio test, one output period a setting
* The checked period starts at the first output edge 3 input periods after the change, so its
* clear comes after the new bits. The window also covers the period in progress at the change,
* which is 5P long when the swallow count has already passed a smaller new S.
let starts = vector(20 + 1)
compose starts values 10 40 72 105 139 179 220 262 305 349 399 450 502 555 609 669 730 792 855 919 989
let ratios = vector(20)
compose ratios values 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
let settings = length(ratios)
let ratio_errors = 0

let rate = 0
while rate < 2
  if rate = 0
    let tin = 1 / 600e6
  else
    let tin = 1 / 1e9
  end
  alterparam period = $&tin
  reset
  save v(out)
  let tstep = tin / 50
  let tstop = tin * starts[settings]
  tran $&tstep $&tstop

  let setting = 0
  while setting < settings
    let ta = (starts[setting] + 3) * tin
    let tb = starts[setting + 1] * tin
    let n = ratios[setting]
    let e1 = -1
    let e2 = -1
    meas tran e1 when v(out)=$&vmid rise=1 from=$&ta
    meas tran e2 when v(out)=$&vmid rise=2 from=$&ta
    let wrong = 0
    if e1 < 0 | e2 < 0 | e2 > tb
      let wrong = 1
    else
      if abs((e2 - e1) / tin - n) > 0.5
        let wrong = 1
      end
    end
    let ratio_errors = ratio_errors + wrong
    let fin = 1e-6 / tin
    echo "ratio check: $&fin MHz, n $&n, wrong periods $&wrong"
    let setting = setting + 1
  end
  let rate = rate + 1
end
echo "ratio_errors = $&ratio_errors"
.endc
.end
