derivedphaseclock oscillator bench
.include circuits/ring.spice
.include circuits/oscillator.spice
.include benches/sampler_load.spice
.option method=trap
.csparam vsupply={vdd}

.param supply_start=1 hold_level=1 hold_release=1n node_even=0 node_odd=0

* supply, flat or ramped from zero
vsupply vdd 0 pwl(0 {vdd*supply_start} 20n {vdd})

* ibias sink, 10 uA through a kit mirror
iref vdd bias_ref 10u
xref bias_ref bias_ref 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink ibias bias_ref 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* vctrl through the filter resistance, with C2 as its load
vctrl_source vctrl_in 0 0.6
rctrl vctrl_in vctrl 1k
cfilter vctrl 0 1p

* band bits and hold from logic buffers
vband0 band0_in 0 0
vband1 band1_in 0 0
vband2 band2_in 0 0
xbuffer0 band0_in 0 0 vdd vdd band0 sky130_fd_sc_hd__buf_2
xbuffer1 band1_in 0 0 vdd vdd band1 sky130_fd_sc_hd__buf_2
xbuffer2 band2_in 0 0 vdd vdd band2 sky130_fd_sc_hd__buf_2
vhold hold_in 0 pwl(0 {vdd*hold_level} {hold_release} {vdd*hold_level} {hold_release+50p} 0)
xbuffer_hold hold_in 0 0 vdd vdd hold sky130_fd_sc_hd__buf_2

xosc vctrl band0 band1 band2 hold ibias phase0 phase1 phase2 phase3 phase4 phase5 phase6 phase7 div_clock vdd 0 oscillator

* lane samplers and the prescaler clock pin
xsampler0 phase0 vdd 0 sampler_load
xsampler1 phase1 vdd 0 sampler_load
xsampler2 phase2 vdd 0 sampler_load
xsampler3 phase3 vdd 0 sampler_load
xsampler4 phase4 vdd 0 sampler_load
xsampler5 phase5 vdd 0 sampler_load
xsampler6 phase6 vdd 0 sampler_load
xsampler7 phase7 vdd 0 sampler_load
xprescaler div_clock vdd 0 clock_dummy
cprescaler_wire div_clock 0 10f

* node levels at time zero, the latched pattern only in the second cold start
.ic v(xosc.node0)={node_even} v(xosc.node2)={node_even} v(xosc.node4)={node_even} v(xosc.node6)={node_even}
.ic v(xosc.node1)={node_odd} v(xosc.node3)={node_odd} v(xosc.node5)={node_odd} v(xosc.node7)={node_odd}

.control
set num_threads=1
let vs = vsupply
let vmid = vs / 2
let failures = 0

* lock range points, as fractions of vdd
let fractions = vector(5)
let fractions[0] = 0.20
let fractions[1] = 0.2625
let fractions[2] = 0.325
let fractions[3] = 0.3875
let fractions[4] = 0.45
let frequency = vector(40)

* frequency sweep, each run started by a 1 ns hold
let band = 0
while band < 8
  let bit0 = band - 2 * floor(band / 2)
  let bit1 = floor(band / 2) - 2 * floor(band / 4)
  let bit2 = floor(band / 4)
  let level0 = vs * bit0
  let level1 = vs * bit1
  let level2 = vs * bit2
  alter vband0 dc = level0
  alter vband1 dc = level1
  alter vband2 dc = level2
  let point = 0
  while point < 5
    let vc = vs * fractions[point]
    alter vctrl_source dc = vc
    tran 15p 12n 0 15p
    let wave = v(phase0)
    let times = time
    let count = length(wave)
    let edges = 0
    let last = 0
    let first_window = 0
    let index = 1
    while index < count
      if wave[index] >= vmid
        if wave[index - 1] < vmid
          let crossing = times[index - 1] + (vmid - wave[index - 1]) * (times[index] - times[index - 1]) / (wave[index] - wave[index - 1])
          if crossing > 4n
            if edges = 0
              let first_window = crossing
            end
            let last = crossing
            let edges = edges + 1
          end
        end
      end
      let index = index + 1
    end
    let slot = band * 5 + point
    if edges >= 3
      let frequency[slot] = (edges - 1) / (last - first_window) / 1e6
    else
      let frequency[slot] = 0
      let failures = failures + 1
      echo "error: band $&band at vctrl $&vc does not oscillate"
    end
    destroy all
    let point = point + 1
  end
  let band = band + 1
end

* per band figures
let band = 0
let fmax = 0
let fmin = 1e9
while band < 8
  let f_bottom = frequency[band * 5]
  let f_lower = frequency[band * 5 + 1]
  let f_mid = frequency[band * 5 + 2]
  let f_upper = frequency[band * 5 + 3]
  let f_top = frequency[band * 5 + 4]
  echo "f_b{$&band}_bottom_mhz = $&f_bottom"
  echo "f_b{$&band}_lower_mhz = $&f_lower"
  echo "f_b{$&band}_mid_mhz = $&f_mid"
  echo "f_b{$&band}_upper_mhz = $&f_upper"
  echo "f_b{$&band}_top_mhz = $&f_top"
  if f_top > 0
    let step = vs * 0.0625
    let slope_bottom = ln(f_lower / f_bottom) / step
    let slope_mid = ln(f_upper / f_lower) / (2 * step)
    let slope_top = ln(f_top / f_upper) / step
    echo "dlnf_dv_b{$&band}_bottom = $&slope_bottom"
    echo "dlnf_dv_b{$&band}_mid = $&slope_mid"
    echo "dlnf_dv_b{$&band}_top = $&slope_top"
  end
  let point = 0
  while point < 5
    if frequency[band * 5 + point] > fmax
      let fmax = frequency[band * 5 + point]
    end
    if frequency[band * 5 + point] < fmin
      let fmin = frequency[band * 5 + point]
    end
    let point = point + 1
  end
  let band = band + 1
end

* overlap of adjacent bands, against the faster band's bottom
let overlap = 1e9
let band = 0
while band < 7
  let meet = frequency[band * 5 + 4]
  let share = 100 * (frequency[band * 5 + 5] - meet) / meet
  echo "overlap_b{$&band}_pct = $&share"
  if share < overlap
    let overlap = share
  end
  let band = band + 1
end

* cold starts, every band
let start_worst = 0
let edge_times = vector(4000)
let settled = 0
let start = 0
let start_ns = 0
let stop_time = 0
let attempt = 0
let edges = 0
let last2 = 0
let last4 = 0
let final_period = 0
let k = 0
let searching = 0
let period = 0
let lag2 = 0
let lag4 = 0
let settle_limit = 0
let origin = 0
let band = 0
while band < 8
  let bit0 = band - 2 * floor(band / 2)
  let bit1 = floor(band / 2) - 2 * floor(band / 4)
  let bit2 = floor(band / 4)
  let level0 = vs * bit0
  let level1 = vs * bit1
  let level2 = vs * bit2
  let vc = vs * 0.325
  let case = 0
  while case < 2
    if case = 0
      * supply ramp, hold unused
      alterparam supply_start = 0
      alterparam hold_level = 0
      alterparam node_even = 0
      alterparam node_odd = 0
    else
      * latched pattern, hold released at 2 ns as in the start-up sequence
      alterparam supply_start = 1
      alterparam hold_level = 1
      alterparam hold_release = 2n
      let even_level = vs * 0.8
      alterparam node_even = $&even_level
      alterparam node_odd = 0
    end
    reset
    alter vband0 dc = level0
    alter vband1 dc = level1
    alter vband2 dc = level2
    alter vctrl_source dc = vc
    let origin = 0
    if case = 1
      let origin = 2n
    end
    let stop_time = 40n
    if case = 1
      let stop_time = 28n
    end
    let attempt = 0
    while attempt < 2
      tran 25p $&stop_time 0 25p
      let wave = v(phase0)
      let wave2 = v(phase2)
      let wave4 = v(phase4)
      let times = time
      let count = length(wave)
      let edges = 0
      let last2 = 0
      let last4 = 0
      let index = 1
      while index < count
        if wave[index] >= vmid
          if wave[index - 1] < vmid
            if edges < 4000
              let edge_times[edges] = times[index - 1] + (vmid - wave[index - 1]) * (times[index] - times[index - 1]) / (wave[index] - wave[index - 1])
              let edges = edges + 1
            end
          end
        end
        if wave2[index] >= vmid
          if wave2[index - 1] < vmid
            let last2 = times[index]
          end
        end
        if wave4[index] >= vmid
          if wave4[index - 1] < vmid
            let last4 = times[index]
          end
        end
        let index = index + 1
      end
      let settled = 0
      if edges >= 10
        let final_period = (edge_times[edges - 1] - edge_times[edges - 7]) / 6
        let k = edges - 1
        let start = edge_times[0] - origin
        let searching = 1
        while searching = 1
          let period = edge_times[k] - edge_times[k - 1]
          if abs(period - final_period) > 0.05 * final_period
            let start = edge_times[k] - origin
            let searching = 0
          end
          let k = k - 1
          if k < 1
            let searching = 0
          end
        end
        let lag2 = (last2 - edge_times[edges - 1]) / final_period
        let lag2 = lag2 - floor(lag2)
        let lag4 = (last4 - edge_times[edges - 1]) / final_period
        let lag4 = lag4 - floor(lag4)
        let settle_limit = edge_times[edges - 7] - origin
        if start < settle_limit
          if abs(lag2 - 0.25) < 0.1
            if abs(lag4 - 0.5) < 0.1
              let settled = 1
            end
          end
        end
      end
      destroy all
      if settled = 1
        let attempt = 2
      else
        let attempt = attempt + 1
        let start = stop_time - origin
        let stop_time = 600n
      end
    end
    if settled = 0
      echo "error: band $&band did not start in order within the run, its run length is printed"
    end
    let start_ns = start * 1e9
    if case = 0
      echo "start_b{$&band}_ramp_ns = $&start_ns"
    else
      echo "start_b{$&band}_latched_ns = $&start_ns"
    end
    if start_ns > start_worst
      let start_worst = start_ns
    end
    let case = case + 1
  end
  let band = band + 1
end
echo "start_ns = $&start_worst"

if failures > 0
  echo "error: $&failures sweep points did not oscillate, range figures forced to fail"
  let fmin = 1e4
  let fmax = 0
  let overlap = -100
end
echo "fmin_mhz = $&fmin"
echo "fmax_mhz = $&fmax"
echo "overlap_pct = $&overlap"

.endc
.end
