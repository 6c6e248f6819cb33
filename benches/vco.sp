derivedphaseclock oscillator bench
.include benches/vco_fixture.spice
.include benches/vco_sweep.spice

.control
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
let largest_step = 0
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
      * supply ramp with hold asserted from reset and released at 1 us, as in the start-up
      * sequence, because the bias and the share gate settle only within that time
      alterparam supply_start = 0
      alterparam hold_level = 1
      alterparam hold_release = 1u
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
    * only the three phases that the start is judged on: with every node saved, the edge search
    * below took 6 to 7 s a case at fast, as each vector lookup walked hundreds of vectors
    save v(phase0) v(phase2) v(phase4)
    alter vband0 dc = level0
    alter vband1 dc = level1
    alter vband2 dc = level2
    alter vctrl_source dc = vc
    * Every run ends 26 ns after the release, or 2 ns and 12 cycles later in a slow band. The
    * latched case steps at a fiftieth of the cycle that the sweep measured at this vctrl. The
    * ramp case leaves its step to the truncation error, with a 5 ns limit for the static hold.
    * After the ramp the share filter is still charging, and at slow the ring ran at 0.55 of the
    * sweep's frequency for the first 600 ns, so the ramp case's window holds twice the cycles;
    * with 12 the slower bands held fewer than the 10 edges the judgement needs and ran again to 600 ns.
    let cycle = 2n
    if frequency[band * 5 + 2] > 0
      let cycle = 1e-6 / frequency[band * 5 + 2]
    end
    let window_cycles = 12
    if case = 0
      let window_cycles = 24
    end
    let window = 26n
    if 2n + window_cycles * cycle > window
      let window = 2n + window_cycles * cycle
    end
    let origin = 1u
    let largest_step = 5n
    if case = 1
      let origin = 2n
      let largest_step = cycle / 50
    end
    let stop_time = origin + window
    let attempt = 0
    while attempt < 2
      tran 25p $&stop_time 0 $&largest_step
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
        let stop_time = origin + 600n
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
.endc

.include benches/vco_creep.spice
.end
