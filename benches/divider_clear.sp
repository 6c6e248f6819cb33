derivedphaseclock divider bench, program counter clear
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

* program bits from logic, p = 3 to 7 with s = 0, one setting a segment
vprogram_p0 p0_in 0 pwl(0 {vdd} {40*period} {vdd} {40*period+100p} 0 {80*period} 0 {80*period+100p} {vdd} {128*period} {vdd} {128*period+100p} 0 {184*period} 0 {184*period+100p} {vdd})
vprogram_p1 p1_in 0 pwl(0 {vdd} {40*period} {vdd} {40*period+100p} 0 {128*period} 0 {128*period+100p} {vdd})
vprogram_p2 p2_in 0 pwl(0 0 {40*period} 0 {40*period+100p} {vdd})
vreset reset_in 0 pwl(0 {vdd} {10*period} {vdd} {10*period+100p} 0)
xlogic_p0 p0_in 0 0 vdd vdd p0 sky130_fd_sc_hd__buf_1
xlogic_p1 p1_in 0 0 vdd vdd p1 sky130_fd_sc_hd__buf_1
xlogic_p2 p2_in 0 0 vdd vdd p2 sky130_fd_sc_hd__buf_1
xlogic_s0 0 0 0 vdd vdd s0 sky130_fd_sc_hd__buf_1
xlogic_s1 0 0 0 vdd vdd s1 sky130_fd_sc_hd__buf_1
xlogic_s2 0 0 0 vdd vdd s2 sky130_fd_sc_hd__buf_1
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

* one output period a setting at 1 GHz, each cleared from the terminal count of the new p
* The checked period starts at the first output edge 3 input periods after the change, so the
* clear that starts it comes from the count that matched the new p. A counter that clears only
* on a clock edge stalls there and misses the window's end.
let tin = 1n
alterparam period = $&tin
reset
save v(out)
let starts = vector(5 + 1)
compose starts values 10 40 80 128 184 248
let ratios = vector(5)
compose ratios values 12 16 20 24 28
let settings = length(ratios)
let tstep = tin / 50
let tstop = tin * starts[settings]
tran $&tstep $&tstop

let clear_errors = 0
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
  let clear_errors = clear_errors + wrong
  let p = n / 4
  echo "clear check: p $&p, s 0, n $&n, wrong periods $&wrong"
  let setting = setting + 1
end
echo "clear_errors = $&clear_errors"
.endc
.end
