derivedphaseclock divider bench, runaway
.include circuits/divider.spice
.include circuits/ring.spice
.include circuits/oscillator.spice
.include benches/sampler_load.spice
.option method=trap klu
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

* bias block, enabled from logic
xlogic_enable vdd 0 0 vdd vdd enable sky130_fd_sc_hd__buf_2
xbias enable ibias_ring ibias_amp iref vdd 0 bias
cw_ibias_ring ibias_ring 0 20f
cw_ibias_amp ibias_amp 0 10f
cw_iref iref 0 10f

* pump reference diode and amplifier tail diode on the other outputs
xpump_diode iref iref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xamp_diode ibias_amp ibias_amp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

xoscillator vctrl band0 band1 band2 hold ibias_ring phase0 phase1 phase2 phase3 phase4 phase5 phase6 phase7 div_clock vdd 0 oscillator
xsampler0 phase0 vdd 0 sampler_load
xsampler1 phase1 vdd 0 sampler_load
xsampler2 phase2 vdd 0 sampler_load
xsampler3 phase3 vdd 0 sampler_load
xsampler4 phase4 vdd 0 sampler_load
xsampler5 phase5 vdd 0 sampler_load
xsampler6 phase6 vdd 0 sampler_load
xsampler7 phase7 vdd 0 sampler_load
cw_div_clock div_clock 0 5f

* n = 12 (p = 3) until 42 ns, then n = 16 (p = 4)
vprogram_p0 p0_in 0 pwl(0 {vdd} 42n {vdd} 42.1n 0)
vprogram_p1 p1_in 0 pwl(0 {vdd} 42n {vdd} 42.1n 0)
vprogram_p2 p2_in 0 pwl(0 0 42n 0 42.1n {vdd})
vreset reset_in 0 pwl(0 {vdd} 5n {vdd} 5.1n 0)
xlogic_p0 p0_in 0 0 vdd vdd p0 sky130_fd_sc_hd__buf_1
xlogic_p1 p1_in 0 0 vdd vdd p1 sky130_fd_sc_hd__buf_1
xlogic_p2 p2_in 0 0 vdd vdd p2 sky130_fd_sc_hd__buf_1
xlogic_s0 0 0 0 vdd vdd s0 sky130_fd_sc_hd__buf_1
xlogic_s1 0 0 0 vdd vdd s1 sky130_fd_sc_hd__buf_1
xlogic_s2 0 0 0 vdd vdd s2 sky130_fd_sc_hd__buf_1
xlogic_reset reset_in 0 0 vdd vdd reset sky130_fd_sc_hd__buf_1

xdivider div_clock p0 p1 p2 s0 s1 s2 reset out vdd 0 divider

* pfd input buffer, the buffer to the logic and the route
xpfd_input out 0 0 vdd vdd pfd_in sky130_fd_sc_hd__buf_2
xlogic_buffer out 0 0 vdd vdd logic_drive sky130_fd_sc_hd__buf_2
cw_out out 0 5f

.control
set num_threads=1
let vs = vsupply
let vmid = vs / 2

* runaway test, every divided period against n ring periods
save v(div_clock) v(out)
* The windows hold at least one whole period for a ring at 760 MHz or faster. Edges are taken
* from 3 ns after each change, so the first checked period starts with the new bits.
* 11 ps keeps 50 steps a cycle for the fast corner's runaway ring near 1.7 GHz
tran 11p 100n
let runaway_errors = 0
let windows = vector(3)
compose windows values 5n 42n 100n
let moduli = vector(2)
compose moduli values 12 16
let window = 0
while window < 2
  let ta = windows[window] + 3n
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
  if good < 1
    let runaway_errors = runaway_errors + 1
  end
  echo "runaway check: n $&n, ring $&fring MHz, good periods $&good"
  let window = window + 1
end
echo "runaway_errors = $&runaway_errors"
.endc
.end
