derivedphaseclock divider bench, runaway
.include circuits/divider.spice
.include circuits/ring.spice
.include circuits/oscillator.spice
.include benches/sampler_load.spice
.option method=trap
.csparam vsupply={vdd}

vsupply vdd 0 {vdd}

* ring at its fastest, band 0 and vctrl at 0 V
vhold hold_in 0 pwl(0 {vdd} 1n {vdd} 1.05n 0)
xlogic_hold hold_in 0 0 vdd vdd hold sky130_fd_sc_hd__buf_2
xlogic_band0 0 0 0 vdd vdd band0 sky130_fd_sc_hd__buf_2
xlogic_band1 0 0 0 vdd vdd band1 sky130_fd_sc_hd__buf_2
xlogic_band2 0 0 0 vdd vdd band2 sky130_fd_sc_hd__buf_2
vctrl_source vctrl_in 0 0
rctrl vctrl_in vctrl 1k
cfilter vctrl 0 1p

* ibias sink, 10 uA through a kit mirror
iref vdd bias_ref 10u
xreference bias_ref bias_ref 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink ibias bias_ref 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

xoscillator vctrl band0 band1 band2 hold ibias phase0 phase1 phase2 phase3 phase4 phase5 phase6 phase7 div_clock vdd 0 oscillator
xsampler0 phase0 vdd 0 sampler_load
xsampler1 phase1 vdd 0 sampler_load
xsampler2 phase2 vdd 0 sampler_load
xsampler3 phase3 vdd 0 sampler_load
xsampler4 phase4 vdd 0 sampler_load
xsampler5 phase5 vdd 0 sampler_load
xsampler6 phase6 vdd 0 sampler_load
xsampler7 phase7 vdd 0 sampler_load

* n = 12 (p = 3) until 75 ns, then n = 16 (p = 4)
vprogram_p0 p0_in 0 pwl(0 {vdd} 75n {vdd} 75.1n 0)
vprogram_p1 p1_in 0 pwl(0 {vdd} 75n {vdd} 75.1n 0)
vprogram_p2 p2_in 0 pwl(0 0 75n 0 75.1n {vdd})
vreset reset_in 0 pwl(0 {vdd} 15n {vdd} 15.1n 0)
xlogic_p0 p0_in 0 0 vdd vdd p0 sky130_fd_sc_hd__buf_1
xlogic_p1 p1_in 0 0 vdd vdd p1 sky130_fd_sc_hd__buf_1
xlogic_p2 p2_in 0 0 vdd vdd p2 sky130_fd_sc_hd__buf_1
xlogic_s0 0 0 0 vdd vdd s0 sky130_fd_sc_hd__buf_1
xlogic_s1 0 0 0 vdd vdd s1 sky130_fd_sc_hd__buf_1
xlogic_s2 0 0 0 vdd vdd s2 sky130_fd_sc_hd__buf_1
xlogic_reset reset_in 0 0 vdd vdd reset sky130_fd_sc_hd__buf_1

xdivider div_clock p0 p1 p2 s0 s1 s2 reset out vdd 0 divider

* pfd input: flop clock and buffer, with the route
xpfd_flop out vdd vdd 0 0 vdd vdd pfd_q sky130_fd_sc_hd__dfrtp_1
xpfd_buffer out 0 0 vdd vdd pfd_drive sky130_fd_sc_hd__buf_1
cpfd_route out 0 5f

.control
set num_threads=1
let vs = vsupply
let vmid = vs / 2

* runaway test, every divided period against n ring periods
tran 10p 160n
let runaway_errors = 0
let windows = vector(3)
compose windows values 15n 75n 160n
let moduli = vector(2)
compose moduli values 12 16
let window = 0
while window < 2
  let ta = windows[window]
  let tb = windows[window + 1]
  let n = moduli[window]
  let r1 = -1
  let r2 = -1
  let fring = 0
  meas tran r1 when v(div_clock)=$&vmid rise=1 from=$&ta
  meas tran r2 when v(div_clock)=$&vmid rise=41 from=$&ta
  let good = 0
  if r1 < 0 | r2 < 0
    let runaway_errors = runaway_errors + 1
  else
    let tring = (r2 - r1) / 40
    let fring = 1e-6 / tring
    if window = 0
      echo "runaway_ring_mhz = $&fring"
    end
    let edge = 1
    let tprevious = -1
    let looking = 1
    while looking = 1
      let tedge = -1
      meas tran tedge when v(out)=$&vmid rise=$&edge from=$&ta
      if tedge < 0 | tedge > tb
        let looking = 0
      else
        if edge > 1
          if abs((tedge - tprevious) / tring - n) > 0.5
            let runaway_errors = runaway_errors + 1
          else
            let good = good + 1
          end
        end
        let tprevious = tedge
        let edge = edge + 1
      end
    end
  end
  if good < 2
    let runaway_errors = runaway_errors + 1
  end
  echo "runaway check: n $&n, ring $&fring MHz, good periods $&good"
  let window = window + 1
end
echo "runaway_errors = $&runaway_errors"
.endc
.end
