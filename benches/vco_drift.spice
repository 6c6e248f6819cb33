* temperature drift at mid-range and band tuning margin, run last because it moves the temperature
.control
alterparam supply_start = 1
alterparam hold_level = 1
alterparam hold_release = 1n
alterparam node_even = 0
alterparam node_odd = 0
reset
let drift = vector(8)
let cold = vector(8)
let end_temperature = vector(2)
let end_temperature[0] = -40
let end_temperature[1] = 125
let vc = vs * 0.325

* scalars kept outside the transient plots, which every run destroys
let f_end = 0
let edges = 0
let last = 0
let first_window = 0
let time_step = 0
let measured = 0
let attempt = 0
let drift_ratio = 1

* the end at which the deck runs was measured by the sweep, over the same window
let run_temperature = 1000
if $?temp
  let run_temperature = $temp
end

let end = 0
while end < 2
  let t = end_temperature[end]
  if t <> run_temperature
    option temp = $&t
  end
  let drift_ratio = 1
  let band = 0
  while band < 8
    if t = run_temperature
      let f_end = drift_mid[band]
      if f_end = 0
        echo "error: band $&band at $&t C does not oscillate"
        let failures = failures + 1
        let f_end = 1
      end
    else
      let bit0 = band - 2 * floor(band / 2)
      let bit1 = floor(band / 2) - 2 * floor(band / 4)
      let bit2 = floor(band / 4)
      let level0 = vs * bit0
      let level1 = vs * bit1
      let level2 = vs * bit2
      alter vband0 dc = level0
      alter vband1 dc = level1
      alter vband2 dc = level2
      alter vctrl_source dc = vc

      * 50 to 54 steps of the run's own cycle, predicted from the sweep and the drift of the
      * band before, as in the sweep
      let time_step = 12p
      if cycles[band * 5 + 2] > 0
        let time_step = 0.97 * cycles[band * 5 + 2] * drift_ratio / 50
      end
      let measured = 0
      let attempt = 0
      while measured = 0
        tran $&time_step 16n 0 $&time_step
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
        let measured = 1
        let attempt = attempt + 1
        if edges >= 3
          let cycle = (last - first_window) / (edges - 1)
          let steps = cycle / time_step
          if steps < 50 or steps > 54
            if attempt < 3
              let time_step = 0.99 * cycle / 50
              let measured = 0
            end
          end
        end
        destroy all
      end
      if edges < 3
        echo "error: band $&band at $&t C does not oscillate"
        let failures = failures + 1
        let f_end = 1
      else
        let f_end = 1 / cycle
        if cycles[band * 5 + 2] > 0
          let drift_ratio = cycle / cycles[band * 5 + 2]
        end
      end
    end
    let f_end_mhz = f_end / 1e6
    if end = 0
      echo "f_b{$&band}_cold_mhz = $&f_end_mhz"
    else
      echo "f_b{$&band}_hot_mhz = $&f_end_mhz"
    end
    if end = 0
      let cold[band] = f_end
    else
      let drift[band] = abs(ln(f_end / cold[band]))
    end
    let band = band + 1
  end
  let end = end + 1
end

* each band must tune its largest adjacent step, twice the drift and the count resolution
let tune_margin = 1e3
let band = 0
while band < 8
  let base = band * 5
  let largest_step = 0
  if band > 0
    let largest_step = ln(frequency[base - 3] / frequency[base + 2])
  end
  if band < 7
    let next_step = ln(frequency[base + 2] / frequency[base + 7])
    if next_step > largest_step
      let largest_step = next_step
    end
  end
  let tuning = ln(frequency[base] / frequency[base + 4])
  let needed = largest_step + 2 * drift[band] + ln(1.0625)
  let margin = tuning / needed
  let drift_pct = 100 * drift[band]
  echo "drift_b{$&band}_pct = $&drift_pct"
  echo "tune_margin_b{$&band} = $&margin"
  if margin < tune_margin
    let tune_margin = margin
  end
  let band = band + 1
end
if failures > 0
  let tune_margin = 0
end
echo "tune_margin = $&tune_margin"
.endc
