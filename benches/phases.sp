derivedphaseclock phase spacing bench
.include circuits/ring.spice
.include circuits/oscillator.spice
.include benches/sampler_load.spice
.option method=trap
.csparam vsupply={vdd}

vsupply vdd 0 {vdd}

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
vhold hold_in 0 pwl(0 {vdd} 1n {vdd} 1.05n 0)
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

.control
set num_threads=1
let vs = vsupply
let vmid = vs / 2
let target = 800e6
let band = 3
let fraction = 0.325
let stage = 0
let trials = 0
let frequency = 0
let mismatch = 0
let best_band = 3
let best_mismatch = 1
let last_fraction = 0
let last_mismatch = 0
let slope = -0.5
let edges = 0
let first_edge = 0
let last_edge = 0
let crossing = 0
let index = 0

* band at mid-range nearest 800 MHz, then vctrl for 800 MHz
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
  tran 15p 12n 0 15p
  let wave = v(phase0)
  let times = time
  let count = length(wave)
  let edges = 0
  let index = 1
  while index < count
    if wave[index] >= vmid
      if wave[index - 1] < vmid
        let crossing = times[index - 1] + (vmid - wave[index - 1]) * (times[index] - times[index - 1]) / (wave[index] - wave[index - 1])
        if crossing > 5n
          if edges = 0
            let first_edge = crossing
          end
          let last_edge = crossing
          let edges = edges + 1
        end
      end
    end
    let index = index + 1
  end
  destroy all
  if edges < 3
    echo "error: band $&band at vctrl $&vc does not oscillate"
    let frequency = 1
  else
    let frequency = (edges - 1) / (last_edge - first_edge)
  end
  let mismatch = ln(frequency / target)
  let trials = trials + 1

  if stage = 0
    if abs(mismatch) < abs(best_mismatch)
      let best_band = band
      let best_mismatch = mismatch
    end
    let next_band = band
    if mismatch > 0.05
      let next_band = band + 1
    end
    if mismatch < -0.05
      let next_band = band - 1
    end
    if next_band > 7
      let next_band = 7
    end
    if next_band < 0
      let next_band = 0
    end
    if next_band = band
      let stage = 1
    else
      if trials > 8
        let stage = 1
      end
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
    if abs(mismatch) < 0.001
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
      if fraction < 0.1
        let fraction = 0.1
      end
      if fraction > 0.6
        let fraction = 0.6
      end
      if trials > 14
        let stage = 2
        let fraction = last_fraction
      end
    end
  end
end
let frequency_mhz = frequency / 1e6
echo "band = $&band"
echo "vctrl_fraction = $&fraction"
echo "search_frequency_mhz = $&frequency_mhz"

* spacing run at the found point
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
let crossings = vector(128)
let counts = vector(8)
tran 10p 20n 0 10p

* rising crossings of every phase after 8 ns, 16 at most each
foreach phase 0 1 2 3 4 5 6 7
  let wave = v(phase$phase)
  let times = time
  let count = length(wave)
  let found = 0
  let index = 1
  while index < count
    if wave[index] >= vmid
      if wave[index - 1] < vmid
        let crossing = times[index - 1] + (vmid - wave[index - 1]) * (times[index] - times[index - 1]) / (wave[index] - wave[index - 1])
        if crossing > 8n
          if found < 16
            let crossings[$phase * 16 + found] = crossing
            let found = found + 1
          end
        end
      end
    end
    let index = index + 1
  end
  let counts[$phase] = found
end
destroy all

* offsets from phase 0, averaged over cycles
let cycles = counts[0] - 2
let period = (crossings[cycles] - crossings[0]) / cycles
let offsets = vector(9)
let valid = 1
if cycles < 4
  let valid = 0
end
let phase = 1
while phase < 8
  let total = 0
  let cycle = 0
  while cycle < cycles
    let reference = crossings[cycle]
    let slot = 0
    let searching = 1
    while searching = 1
      if slot >= counts[phase]
        let searching = 0
        let valid = 0
      else
        if crossings[phase * 16 + slot] > reference
          let total = total + crossings[phase * 16 + slot] - reference
          let searching = 0
        end
      end
      let slot = slot + 1
    end
    let cycle = cycle + 1
  end
  let offsets[phase] = total / cycles
  let phase = phase + 1
end
let offsets[8] = period

* spacing errors of the eight adjacent pairs
let worst = 0
let phase = 0
while phase < 8
  let spacing = 360 * (offsets[phase + 1] - offsets[phase]) / period
  let error = abs(spacing - 45)
  echo "spacing_{$&phase}_deg = $&spacing"
  if error > worst
    let worst = error
  end
  let phase = phase + 1
end
let frequency_mhz = 1e-6 / period
echo "frequency_mhz = $&frequency_mhz"
if valid = 0
  echo "error: a phase output has too few edges, spacing forced to fail"
  let worst = 180
end
echo "spacing_error_deg = $&worst"

.endc
.end
