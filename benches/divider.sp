derivedphaseclock divider bench
.include circuits/divider.spice
.option method=trap
.csparam vsupply={vdd}
.param period=1n

vsupply vdd 0 {vdd}

* complementary clock through the source impedance of a ring node
vclock_p source_p 0 pulse(0 {vdd} 0.2n 60p 60p {period/2-60p} {period})
vclock_n source_n 0 pulse({vdd} 0 0.2n 60p 60p {period/2-60p} {period})
rsource_p source_p in_p 300
rsource_n source_n in_n 300
xbuffer in_p in_n clock vdd 0 phase_buffer

* program bits from logic, one setting a segment with p rising through the sequence
vprogram_p0 p0_in 0 pwl(0 {vdd} {196*period} {vdd} {196*period+100p} 0 {501*period} 0 {501*period+100p} {vdd} {886*period} {vdd} {886*period+100p} 0 {1351*period} 0 {1351*period+100p} {vdd})
vprogram_p1 p1_in 0 pwl(0 {vdd} {196*period} {vdd} {196*period+100p} 0 {886*period} 0 {886*period+100p} {vdd})
vprogram_p2 p2_in 0 pwl(0 0 {196*period} 0 {196*period+100p} {vdd})
vprogram_s0 s0_in 0 pwl(0 0 {52*period} 0 {52*period+100p} {vdd} {97*period} {vdd} {97*period+100p} 0 {145*period} 0 {145*period+100p} {vdd} {196*period} {vdd} {196*period+100p} 0 {251*period} 0 {251*period+100p} {vdd} {309*period} {vdd} {309*period+100p} 0 {370*period} 0 {370*period+100p} {vdd} {434*period} {vdd} {434*period+100p} 0 {501*period} 0 {501*period+100p} {vdd} {572*period} {vdd} {572*period+100p} 0 {646*period} 0 {646*period+100p} {vdd} {723*period} {vdd} {723*period+100p} 0 {803*period} 0 {803*period+100p} {vdd} {886*period} {vdd} {886*period+100p} 0 {973*period} 0 {973*period+100p} {vdd} {1063*period} {vdd} {1063*period+100p} 0 {1156*period} 0 {1156*period+100p} {vdd} {1252*period} {vdd} {1252*period+100p} 0 {1351*period} 0 {1351*period+100p} {vdd})
vprogram_s1 s1_in 0 pwl(0 0 {97*period} 0 {97*period+100p} {vdd} {196*period} {vdd} {196*period+100p} 0 {309*period} 0 {309*period+100p} {vdd} {434*period} {vdd} {434*period+100p} 0 {572*period} 0 {572*period+100p} {vdd} {723*period} {vdd} {723*period+100p} 0 {886*period} 0 {886*period+100p} {vdd} {1063*period} {vdd} {1063*period+100p} 0 {1252*period} 0 {1252*period+100p} {vdd})
vprogram_s2 s2_in 0 pwl(0 0 {434*period} 0 {434*period+100p} {vdd} {501*period} {vdd} {501*period+100p} 0 {723*period} 0 {723*period+100p} {vdd} {886*period} {vdd} {886*period+100p} 0 {1063*period} 0 {1063*period+100p} {vdd} {1351*period} {vdd} {1351*period+100p} 0)
vreset reset_in 0 pwl(0 {vdd} {10*period} {vdd} {10*period+100p} 0)
xlogic_p0 p0_in 0 0 vdd vdd p0 sky130_fd_sc_hd__buf_1
xlogic_p1 p1_in 0 0 vdd vdd p1 sky130_fd_sc_hd__buf_1
xlogic_p2 p2_in 0 0 vdd vdd p2 sky130_fd_sc_hd__buf_1
xlogic_s0 s0_in 0 0 vdd vdd s0 sky130_fd_sc_hd__buf_1
xlogic_s1 s1_in 0 0 vdd vdd s1 sky130_fd_sc_hd__buf_1
xlogic_s2 s2_in 0 0 vdd vdd s2 sky130_fd_sc_hd__buf_1
xlogic_reset reset_in 0 0 vdd vdd reset sky130_fd_sc_hd__buf_1

xdivider clock p0 p1 p2 s0 s1 s2 reset out vdd 0 divider

* pfd input: flop clock and buffer, with the route
xpfd_flop out vdd vdd 0 0 vdd vdd pfd_q sky130_fd_sc_hd__dfrtp_1
xpfd_buffer out 0 0 vdd vdd pfd_drive sky130_fd_sc_hd__buf_1
cpfd_route out 0 5f

.control
set num_threads=1
let vs = vsupply
let vmid = vs / 2

* ratio test, two output periods a setting after the first edge
let starts = vector(20 + 1)
compose starts values 10 52 97 145 196 251 309 370 434 501 572 646 723 803 886 973 1063 1156 1252 1351 1454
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
  let tstep = tin / 50
  let tstop = tin * 1454
  tran $&tstep $&tstop

  let setting = 0
  while setting < settings
    let ta = starts[setting] * tin
    let tb = starts[setting + 1] * tin
    let n = ratios[setting]
    let e1 = -1
    let e2 = -1
    let e3 = -1
    meas tran e1 when v(out)=$&vmid rise=1 from=$&ta
    meas tran e2 when v(out)=$&vmid rise=2 from=$&ta
    meas tran e3 when v(out)=$&vmid rise=3 from=$&ta
    let wrong = 0
    if e1 < 0 | e2 < 0 | e3 < 0 | e3 > tb
      let wrong = 2
    else
      if abs((e2 - e1) / tin - n) > 0.5
        let wrong = wrong + 1
      end
      if abs((e3 - e2) / tin - n) > 0.5
        let wrong = wrong + 1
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
