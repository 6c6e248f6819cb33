derivedphaseclock phase spacing bench
.include circuits/ring.spice
.include circuits/oscillator.spice
.include benches/sampler_load.spice
.option method=trap klu
.csparam vsupply={vdd}

* lock range of vctrl, as fractions of vdd
.param lock_low=0.20 lock_high=0.45
.csparam lock_low={lock_low}
.csparam lock_high={lock_high}

vsupply vdd 0 {vdd}

* bias block, enabled from logic
xlogic_enable vdd 0 0 vdd vdd enable sky130_fd_sc_hd__buf_2
xbias enable ibias_ring ibias_amp iref vdd 0 bias
cw_ibias_ring ibias_ring 0 20f
cw_ibias_amp ibias_amp 0 10f
cw_iref iref 0 10f

* pump reference diode and amplifier tail diode on the other outputs
xpump_diode iref iref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xamp_diode ibias_amp ibias_amp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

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
vhold hold_in 0 pwl(0 {vdd} 0.2n {vdd} 0.25n 0)
xbuffer_hold hold_in 0 0 vdd vdd hold sky130_fd_sc_hd__buf_2

xosc vctrl band0 band1 band2 hold ibias_ring phase0 phase1 phase2 phase3 phase4 phase5 phase6 phase7 div_clock vdd 0 oscillator

* lane samplers
xsampler0 phase0 vdd 0 sampler_load
xsampler1 phase1 vdd 0 sampler_load
xsampler2 phase2 vdd 0 sampler_load
xsampler3 phase3 vdd 0 sampler_load
xsampler4 phase4 vdd 0 sampler_load
xsampler5 phase5 vdd 0 sampler_load
xsampler6 phase6 vdd 0 sampler_load
xsampler7 phase7 vdd 0 sampler_load

* the drawn core dividing by 4 on div_clock, with the pll wire and the divider's own clock wire
xprescaler div_clock vdd prescaler_out vdd 0 prescaler45
cw_pll div_clock 0 5f
cw_divider div_clock 0 2f
cw_prescaler_out prescaler_out 0 6f

.control
set num_threads=1
save v(phase0) v(phase1) v(phase2) v(phase3) v(phase4) v(phase5) v(phase6) v(phase7)
let vs = vsupply
let vmid = vs / 2
let low = lock_low
let high = lock_high
let target = 800e6
let step = 25p
let search_from = 2n
let band_stop = 6.5n
let settle_from = 4.5n
let vctrl_stop = 7.5n
let record_from = 4.5n
let record_stop = 12n

let band = 3
let fraction = (low + high) / 2
let stage = 0
let trials = 0
let best_band = band
let best_mismatch = 1
let last_fraction = 0
let last_mismatch = 0
let slope = -0.55
let mismatch = 0
let frequency = 0
let edge_first = -1
let edge_last = -1

* nearest band at mid-range, then vctrl for 800 MHz
while stage < 2
  let bit0 = band - 2 * floor(band / 2)
  let bit1 = floor(band / 2) - 2 * floor(band / 4)
  let bit2 = floor(band / 4)
  let level0 = vs * bit0
  let level1 = vs * bit1
  let level2 = vs * bit2
  alter vband0 dc = level0
  alter vband1 dc = level1
  alter vband2 dc = level2
  let vc = vs * fraction
  alter vctrl_source dc = vc
  if stage = 0
    tran $&step $&band_stop
  else
    tran $&step $&vctrl_stop
  end
  let edge_first = -1
  let edge_last = -1

  * The ring is still speeding up by about 1% a few ns after hold is released, so the
  * vctrl trials time a later period, the one that the record starts on.
  let edges_from = search_from
  if stage > 0
    let edges_from = settle_from
  end
  meas tran edge_first when v(phase0)=$&vmid rise=1 from=$&edges_from
  meas tran edge_last when v(phase0)=$&vmid rise=2 from=$&edges_from

  * a band too slow for two edges counts as half the target, so the walk moves on
  if edge_first < 0 | edge_last <= edge_first
    echo "note: band $&band at vctrl $&vc gives fewer than two edges"
    let frequency = target / 2
  else
    let frequency = 1 / (edge_last - edge_first)
  end
  destroy all
  let mismatch = ln(frequency / target)
  let trials = trials + 1

  if stage = 0
    if abs(mismatch) < abs(best_mismatch)
      let best_band = band
      let best_mismatch = mismatch
    end
    let next_band = band
    if mismatch > 0.06
      let next_band = band + 1
    end
    if mismatch < -0.06
      let next_band = band - 1
    end
    if next_band > 7 | next_band < 0 | next_band = band | trials > 8
      let stage = 1
    end
    if stage = 1
      let band = best_band
      let last_fraction = fraction
      let last_mismatch = best_mismatch
      let fraction = fraction - best_mismatch / (slope * vs)
    else
      let band = next_band
    end
  else
    if abs(mismatch) < 0.003
      let stage = 2
    else
      if abs(fraction - last_fraction) > 1e-4
        let slope = (mismatch - last_mismatch) / ((fraction - last_fraction) * vs)
      end
      if slope > -0.05
        let slope = -0.05
      end
      let last_fraction = fraction
      let last_mismatch = mismatch
      let fraction = fraction - mismatch / (slope * vs)
      if trials > 12
        let stage = 2
        let fraction = last_fraction
      end
    end
  end
  if fraction < low
    let fraction = low
  end
  if fraction > high
    let fraction = high
  end
  if stage = 1
    if abs(fraction - last_fraction) < 1e-6
      let stage = 2
    end
  end
end
let search_mhz = frequency / 1e6
echo "band = $&band"
echo "vctrl_fraction = $&fraction"
echo "search_trials = $&trials"
echo "search_frequency_mhz = $&search_mhz"

* record at the found point
let bit0 = band - 2 * floor(band / 2)
let bit1 = floor(band / 2) - 2 * floor(band / 4)
let bit2 = floor(band / 4)
let level0 = vs * bit0
let level1 = vs * bit1
let level2 = vs * bit2
alter vband0 dc = level0
alter vband1 dc = level1
alter vband2 dc = level2
let vc = vs * fraction
alter vctrl_source dc = vc
tran $&step $&record_stop
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata phases.txt v(phase0) v(phase1) v(phase2) v(phase3) v(phase4) v(phase5) v(phase6) v(phase7)
let target_mhz = target / 1e6
let record_from_ns = record_from * 1e9
let record_stop_ns = record_stop * 1e9
echo "target_mhz = $&target_mhz"
echo "record_from_ns = $&record_from_ns"
echo "record_stop_ns = $&record_stop_ns"
echo "threshold_v = $&vmid"
.endc
.end
