* frequency sweep, local gain and hold, shared by the vco decks
.control
set num_threads=1
let vs = vsupply
let vmid = vs / 2
let failures = 0
save v(phase0) v(phase2) v(phase4) v(xosc.xring.vring) v(xosc.node0) v(xosc.node4) v(xosc.node7) @m.xosc.xring.xshare_out.msky130_fd_pr__pfet_01v8_lvt[id] @m.xosc.xring.xtune_out.msky130_fd_pr__pfet_01v8_lvt[id]

* lock range points, as fractions of vdd
let fractions = vector(5)
let fractions[0] = 0.20
let fractions[1] = 0.2625
let fractions[2] = 0.325
let fractions[3] = 0.3875
let fractions[4] = 0.45
let frequency = vector(40)
let cycles = vector(40)
let drift_mid = vector(8)
let headroom_mv = 1e4
let stop_time = 0
let time_step = 0
let cycle = 0

* frequency sweep, each run started by a 1 ns hold
* Every run takes 50 to 54 steps of its own cycle, so that the small frequency error of trap
* is nearly the same at all points and cancels in the local gain. The cycle is predicted from
* the band before, or from the trend of band 0, and a run outside that range is repeated.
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
  let window_stop = 12n
  if band > 3
    let window_stop = 15n
  end
  let point = 0
  while point < 5
    let vc = vs * fractions[point]
    alter vctrl_source dc = vc
    let stop_time = window_stop

    * the drift deck takes its mid-range figure from the same run, over 4 to 16 ns
    let drift_run = 0
    if point = 2
      if $?drift_window
        let drift_run = 1
        let stop_time = 16n
      end
    end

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
    let time_step = 12p
    if reference > 0
      if guess > 0
        let time_step = 0.97 * guess / reference / 50
      end
    end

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
      let drift_edges = 0
      let drift_last = 0
      let drift_first = 0
      let index = 1
      while index < count
        if wave[index] >= vmid
          if wave[index - 1] < vmid
            let crossing = times[index - 1] + (vmid - wave[index - 1]) * (times[index] - times[index - 1]) / (wave[index] - wave[index - 1])
            if crossing > 3n
              if crossing <= window_stop
                if edges = 0
                  let first_window = crossing
                end
                let last = crossing
                let edges = edges + 1
              end
            end
            if crossing > 4n
              if drift_edges = 0
                let drift_first = crossing
              end
              let drift_last = crossing
              let drift_edges = drift_edges + 1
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
            destroy all
          end
        end
      end
    end

    if edges >= 3
      let frequency[slot] = 1e-6 / cycle
      let cycles[slot] = cycle
    else
      let frequency[slot] = 0
      let failures = failures + 1
      echo "error: band $&band at vctrl $&vc does not oscillate"
    end
    if drift_run = 1
      if drift_edges >= 3
        let drift_mid[band] = (drift_edges - 1) / (drift_last - drift_first)
      end
    end

    * source currents and headroom at the ends of the lock range in bands 0 and 7
    if band = 0 or band = 7
      if point = 0 or point = 4
        meas tran vring_v avg v(xosc.xring.vring) from=10n to=12n
        meas tran share_current avg @m.xosc.xring.xshare_out.msky130_fd_pr__pfet_01v8_lvt[id] from=10n to=12n
        meas tran tune_current avg @m.xosc.xring.xtune_out.msky130_fd_pr__pfet_01v8_lvt[id] from=10n to=12n
        let share_ua = 1e6 * share_current
        let tune_ua = 1e6 * tune_current
        let room = 1000 * (vs - vring_v)
        echo "vring_b{$&band}_p{$&point}_v = $&vring_v"
        echo "share_b{$&band}_p{$&point}_ua = $&share_ua"
        echo "tune_out_b{$&band}_p{$&point}_ua = $&tune_ua"
        if room < headroom_mv
          let headroom_mv = room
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
let gain = vector(4)
let gain_ratio = 0
let fmax = 0
let fmin = 1e9
let band = 0
while band < 8
  let base = band * 5
  let f_top = frequency[base]
  let f_mid = frequency[base + 2]
  let f_bottom = frequency[base + 4]
  echo "f_b{$&band}_top_mhz = $&f_top"
  echo "f_b{$&band}_mid_mhz = $&f_mid"
  echo "f_b{$&band}_bottom_mhz = $&f_bottom"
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
    echo "dlnf_dv_b{$&band}_bottom = $&slope_bottom"
    echo "dlnf_dv_b{$&band}_mid = $&slope_mid"
    echo "dlnf_dv_b{$&band}_top = $&slope_top"
    if vecmin(gain) > 0
      let ratio = vecmax(gain) / vecmin(gain)
    else
      let ratio = 100
      echo "error: band $&band does not fall monotonically with vctrl"
    end
    echo "gain_ratio_b{$&band} = $&ratio"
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
  echo "overlap_b{$&band}_pct = $&share"
  if share < overlap
    let overlap = share
  end
  let band = band + 1
end

* hold at the largest ring current
let vc = vs * 0.2
alterparam hold_release = 20n
reset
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
  echo "error: hold measures found nothing"
  let failures = failures + 1
  let hold_node4_ratio = 0
else
  let hold_node4_ratio = held_node4 / held_vring
end
let hold_node0_mv = 1000 * held_node0
let hold_node7_mv = 1000 * held_node7
echo "hold_node4_ratio = $&hold_node4_ratio"
echo "hold_node0_mv = $&hold_node0_mv"
echo "hold_node7_mv = $&hold_node7_mv"
destroy all
alterparam hold_release = 1n
reset

if failures > 0
  echo "error: $&failures sweep or hold runs failed, their figures are forced to fail"
  let fmin = 1e4
  let fmax = 0
  let overlap = -100
  let gain_ratio = 100
end
echo "headroom_mv = $&headroom_mv"
echo "gain_ratio = $&gain_ratio"
echo "fmin_mhz = $&fmin"
echo "fmax_mhz = $&fmax"
echo "overlap_pct = $&overlap"
.endc
