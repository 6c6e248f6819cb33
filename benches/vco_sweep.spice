* frequency sweep, local gain, hold and tuning mirror, at the corner's temperature and both ends
.control
set num_threads=1
set probes = ( v(phase0) v(phase2) v(phase4) v(xosc.xring.vring) v(xosc.node0) v(xosc.node4) v(xosc.node7) @m.xosc.xring.xshare_out.msky130_fd_pr__pfet_01v8_lvt[id] @m.xosc.xring.xtune_out.msky130_fd_pr__pfet_01v8_lvt[id] @m.xosc.xring.xtune_out.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xosc.xring.xtune_out.msky130_fd_pr__pfet_01v8_lvt[vdsat] )
save $probes
let vs = vsupply
let vmid = vs / 2
let failures = 0

* the corner's own temperature first, then each temperature end that differs from it
let corner_temperature = $temp
let temperatures = vector(3) * 0
let temperatures[0] = corner_temperature
let temperature_count = 1
if corner_temperature <> -40
  let temperatures[temperature_count] = -40
  let temperature_count = temperature_count + 1
end
if corner_temperature <> 125
  let temperatures[temperature_count] = 125
  let temperature_count = temperature_count + 1
end

* lock range points, as fractions of vdd
let fractions = vector(5)
let fractions[0] = 0.20
let fractions[1] = 0.2625
let fractions[2] = 0.325
let fractions[3] = 0.3875
let fractions[4] = 0.45

* results of every temperature, 40 points each, and the figures of each end
let frequency = vector(40) * 0
let cycles = vector(40) * 0
let corner_cycles = vector(40) * 0
let corner_frequency = vector(40) * 0
let end_frequency = vector(80) * 0
let end_mid = vector(16) * 0
let end_failures = vector(2) * 0
let gain_ends = 0
let overlap_ends = 1e9
let hold_ends = 1e9
let mirror_margin = 1e3
let headroom_run = 1e4
let gain_ratio = 0
let fmax = 0
let fmin = 1e9
let overlap = 1e9
let run_failures = 0
let mirror_run = 1e3
let mirror_vds = 0
let mirror_vdsat = 0
let vring_v = 0
let share_current = 0
let tune_current = 0
let held_vring = 0
let held_node0 = 0
let held_node4 = 0
let held_node7 = 0
let hold_node4_ratio = 0
let stop_time = 0
let time_step = 0
let cycle = 0
let window_start = 0
let predicted = 0
let gain = vector(4) * 0
let t = 0

let run = 0
while run < temperature_count
  let t = temperatures[run]
  option temp = $&t
  set suffix = ""
  if run > 0
    if t = -40
      set suffix = "_cold"
    else
      set suffix = "_hot"
    end
  end
  let end_slot = -1
  if t = -40
    let end_slot = 0
  end
  if t = 125
    let end_slot = 1
  end
  let run_failures = 0
  let mirror_run = 1e3
  let headroom_run = 1e4

  * frequency sweep, each run started by a 1 ns hold
  * Every run takes 50 to 54 steps of its own cycle, so that the small frequency error of trap
  * is nearly the same at all points and cancels in the local gain. The cycle is predicted from
  * the band before, or from the trend of band 0, and a run outside that range is repeated.
  * The window opens 4 ns after the release, when vring has settled, and holds at least four
  * whole cycles.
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

      let slot = band * 5 + point
      let guess = 0
      let reference = 1
      if band = 0
        if point = 1
          let guess = cycles[0]
        end
        if point > 1
          let guess = cycles[slot - 1] * cycles[slot - 1]
          let reference = cycles[slot - 2]
        end
      else
        if point = 0
          let guess = cycles[0]
          if band > 1
            let guess = cycles[slot - 5] * cycles[slot - 5]
            let reference = cycles[slot - 10]
          end
        else
          let guess = cycles[slot - 5] * cycles[band * 5]
          let reference = cycles[band * 5 - 5]
        end
      end
      let predicted = 1.5n
      let time_step = 12p
      if reference > 0
        if guess > 0
          let predicted = guess / reference
          let time_step = 0.97 * predicted / 50
        end
      end
      let window_start = 5n
      let stop_time = window_start + 5 * predicted

      let measured = 0
      let attempt = 0
      while measured = 0
        tran $&time_step $&stop_time 0 $&time_step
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
              if crossing > window_start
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
        if edges >= 2
          let cycle = (last - first_window) / (edges - 1)
          let steps = cycle / time_step
          if steps < 50 or steps > 54 or edges < 5
            if attempt < 3
              let time_step = 0.99 * cycle / 50
              let stop_time = window_start + 5 * cycle
              let measured = 0
              destroy all
            end
          end
        end
      end

      if edges >= 5
        let frequency[slot] = 1e-6 / cycle
        let cycles[slot] = cycle
      else
        let frequency[slot] = 0
        let run_failures = run_failures + 1
        echo "error: band $&band at vctrl $&vc and $&t C does not oscillate"
      end
      if point = 2
        if end_slot >= 0
          let end_mid[end_slot * 8 + band] = 1e6 * frequency[slot]
        end
      end

      * tuning mirror at the bottom of the lock range, where the tuning current is largest
      * The margin |vds| - |vdsat| of xtune_out comes from the device's own vds and vdsat in the
      * transient, each averaged over the measured window of the run.
      if point = 0
        let mirror_vds = 0
        let mirror_vdsat = 0
        meas tran mirror_vds avg @m.xosc.xring.xtune_out.msky130_fd_pr__pfet_01v8_lvt[vds] from=$&window_start to=$&stop_time
        meas tran mirror_vdsat avg @m.xosc.xring.xtune_out.msky130_fd_pr__pfet_01v8_lvt[vdsat] from=$&window_start to=$&stop_time
        if mirror_vds = 0 or mirror_vdsat = 0
          echo "error: tuning mirror measures found nothing in band $&band at $&t C"
          let run_failures = run_failures + 1
          let margin = -1
        else
          let margin = abs(mirror_vds) - abs(mirror_vdsat)
        end
        echo "mirror_margin_b{$&band}{$suffix}_v = $&margin"
        if margin < mirror_run
          let mirror_run = margin
        end
      end

      * source currents and headroom at the ends of the lock range in bands 0 and 7
      if band = 0 or band = 7
        if point = 0 or point = 4
          let vring_v = 0
          let share_current = 0
          let tune_current = 0
          meas tran vring_v avg v(xosc.xring.vring) from=$&window_start to=$&stop_time
          meas tran share_current avg @m.xosc.xring.xshare_out.msky130_fd_pr__pfet_01v8_lvt[id] from=$&window_start to=$&stop_time
          meas tran tune_current avg @m.xosc.xring.xtune_out.msky130_fd_pr__pfet_01v8_lvt[id] from=$&window_start to=$&stop_time
          if vring_v = 0 or share_current = 0 or tune_current = 0
            echo "error: source measures found nothing in band $&band at $&t C"
            let run_failures = run_failures + 1
          end
          let share_ua = 1e6 * share_current
          let tune_ua = 1e6 * tune_current
          let room = 1000 * (vs - vring_v)
          echo "vring_b{$&band}_p{$&point}{$suffix}_v = $&vring_v"
          echo "share_b{$&band}_p{$&point}{$suffix}_ua = $&share_ua"
          echo "tune_out_b{$&band}_p{$&point}{$suffix}_ua = $&tune_ua"
          if room < headroom_run
            let headroom_run = room
          end
        end
      end
      destroy all
      let point = point + 1
    end
    let band = band + 1
  end

  * per band figures, local gain over four segments of the lock range
  let step = vs * 0.0625
  let gain_ratio = 0
  let fmax = 0
  let fmin = 1e9
  let band = 0
  while band < 8
    let base = band * 5
    let f_top = frequency[base]
    let f_mid = frequency[base + 2]
    let f_bottom = frequency[base + 4]
    echo "f_b{$&band}_top{$suffix}_mhz = $&f_top"
    echo "f_b{$&band}_mid{$suffix}_mhz = $&f_mid"
    echo "f_b{$&band}_bottom{$suffix}_mhz = $&f_bottom"
    let point = 0
    while point < 5
      if frequency[base + point] > fmax
        let fmax = frequency[base + point]
      end
      if frequency[base + point] < fmin
        let fmin = frequency[base + point]
      end
      let point = point + 1
    end
    if frequency[base + 4] > 0
      let segment = 0
      while segment < 4
        let gain[segment] = ln(frequency[base + segment] / frequency[base + segment + 1]) / step
        let segment = segment + 1
      end
      let slope_bottom = -gain[0]
      let slope_mid = -ln(frequency[base + 1] / frequency[base + 3]) / (2 * step)
      let slope_top = -gain[3]
      echo "dlnf_dv_b{$&band}_bottom{$suffix} = $&slope_bottom"
      echo "dlnf_dv_b{$&band}_mid{$suffix} = $&slope_mid"
      echo "dlnf_dv_b{$&band}_top{$suffix} = $&slope_top"
      if vecmin(gain) > 0
        let ratio = vecmax(gain) / vecmin(gain)
      else
        let ratio = 100
        echo "error: band $&band at $&t C does not fall monotonically with vctrl"
      end
      echo "gain_ratio_b{$&band}{$suffix} = $&ratio"
      if ratio > gain_ratio
        let gain_ratio = ratio
      end
    end
    let band = band + 1
  end

  * overlap of adjacent bands, against the faster band's bottom
  let overlap = 1e9
  let band = 0
  while band < 7
    let meet = frequency[band * 5 + 4]
    let share = 100 * (frequency[band * 5 + 5] - meet) / meet
    echo "overlap_b{$&band}{$suffix}_pct = $&share"
    if share < overlap
      let overlap = share
    end
    let band = band + 1
  end

  * hold at the largest ring current
  * reset restores the deck's own temperature and probes, so both are set again
  let vc = vs * 0.2
  alterparam hold_release = 20n
  reset
  option temp = $&t
  save $probes
  alter vband0 dc = 0
  alter vband1 dc = 0
  alter vband2 dc = 0
  alter vctrl_source dc = vc
  tran 25p 4n 0 25p
  let held_vring = 0
  let held_node0 = 0
  let held_node4 = 0
  let held_node7 = 0
  meas tran held_vring avg v(xosc.xring.vring) from=3n to=4n
  meas tran held_node0 avg v(xosc.node0) from=3n to=4n
  meas tran held_node4 avg v(xosc.node4) from=3n to=4n
  meas tran held_node7 avg v(xosc.node7) from=3n to=4n
  if held_vring = 0 or held_node4 = 0
    echo "error: hold measures found nothing at $&t C"
    let run_failures = run_failures + 1
    let hold_node4_ratio = 0
  else
    let hold_node4_ratio = held_node4 / held_vring
  end
  let hold_node0_mv = 1000 * held_node0
  let hold_node7_mv = 1000 * held_node7
  echo "hold_node0{$suffix}_mv = $&hold_node0_mv"
  echo "hold_node7{$suffix}_mv = $&hold_node7_mv"
  destroy all
  alterparam hold_release = 1n
  reset
  save $probes

  if run_failures > 0
    echo "error: $&run_failures sweep, mirror or hold measures failed at $&t C, their figures are forced to fail"
    let fmin = 1e4
    let fmax = 0
    let overlap = -100
    let gain_ratio = 100
    let hold_node4_ratio = 0
    let mirror_run = -1
    let failures = failures + run_failures
  end
  echo "headroom{$suffix}_mv = $&headroom_run"
  if run = 0
    echo "gain_ratio = $&gain_ratio"
    echo "fmin_mhz = $&fmin"
    echo "fmax_mhz = $&fmax"
    echo "overlap_pct = $&overlap"
    echo "hold_node4_ratio = $&hold_node4_ratio"
    let corner_cycles = cycles
    let corner_frequency = frequency
  end
  if end_slot >= 0
    if end_slot = 0
      echo "gain_ratio_cold = $&gain_ratio"
      echo "fmin_cold_mhz = $&fmin"
      echo "fmax_cold_mhz = $&fmax"
      echo "overlap_cold_pct = $&overlap"
      echo "hold_node4_ratio_cold = $&hold_node4_ratio"
    else
      echo "gain_ratio_hot = $&gain_ratio"
      echo "fmin_hot_mhz = $&fmin"
      echo "fmax_hot_mhz = $&fmax"
      echo "overlap_hot_pct = $&overlap"
      echo "hold_node4_ratio_hot = $&hold_node4_ratio"
    end
    let end_failures[end_slot] = run_failures
    let slot = 0
    while slot < 40
      let end_frequency[end_slot * 40 + slot] = frequency[slot]
      let slot = slot + 1
    end
    if gain_ratio > gain_ends
      let gain_ends = gain_ratio
    end
    if overlap < overlap_ends
      let overlap_ends = overlap
    end
    if hold_node4_ratio < hold_ends
      let hold_ends = hold_node4_ratio
    end
  end
  if mirror_run < mirror_margin
    let mirror_margin = mirror_run
  end
  let run = run + 1
end
let cycles = corner_cycles
let frequency = corner_frequency

echo "gain_ratio_ends = $&gain_ends"
echo "overlap_ends_pct = $&overlap_ends"
echo "hold_node4_ratio_ends = $&hold_ends"
echo "mirror_margin_v = $&mirror_margin"

* drift at mid-range and band tuning margin at each end
* Each band must tune its largest adjacent step at that end, twice its drift from -40 to 125 C
* and the count resolution.
let drift = vector(8) * 0
let band = 0
while band < 8
  let f_cold = end_mid[band]
  let f_hot = end_mid[8 + band]
  if f_cold > 0 and f_hot > 0
    let drift[band] = abs(ln(f_hot / f_cold))
  else
    echo "error: band $&band has no mid-range frequency at a temperature end"
    let failures = failures + 1
    let drift[band] = 1
  end
  let drift_pct = 100 * drift[band]
  echo "drift_b{$&band}_pct = $&drift_pct"
  let band = band + 1
end

let tune_end = vector(2) * 0
let end_slot = 0
while end_slot < 2
  set suffix = "_cold"
  if end_slot = 1
    set suffix = "_hot"
  end
  let base_end = end_slot * 40
  let worst = 1e3
  let band = 0
  while band < 8
    let base = base_end + band * 5
    let largest_step = 0
    if band > 0
      let largest_step = ln(end_frequency[base - 3] / end_frequency[base + 2])
    end
    if band < 7
      let next_step = ln(end_frequency[base + 2] / end_frequency[base + 7])
      if next_step > largest_step
        let largest_step = next_step
      end
    end
    let tuning = ln(end_frequency[base] / end_frequency[base + 4])
    let needed = largest_step + 2 * drift[band] + ln(1.0625)
    let margin = tuning / needed
    echo "tune_margin_b{$&band}{$suffix} = $&margin"
    if margin < worst
      let worst = margin
    end
    let band = band + 1
  end
  if end_failures[end_slot] > 0
    let worst = 0
  end
  let tune_end[end_slot] = worst
  let end_slot = end_slot + 1
end
if failures > 0
  let tune_end[0] = 0
  let tune_end[1] = 0
end
let tune_cold = tune_end[0]
let tune_hot = tune_end[1]
let tune_margin = vecmin(tune_end)
echo "tune_margin_cold = $&tune_cold"
echo "tune_margin_hot = $&tune_hot"
echo "tune_margin = $&tune_margin"
.endc
