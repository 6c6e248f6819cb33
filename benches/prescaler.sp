derivedphaseclock prescaler bench
.option method=trap klu
.csparam vsupply={vdd}
.param period=1n

vsupply vdd 0 {vdd}

* complementary clock through the source impedance of a ring node
vclock_p source_p 0 pulse(0 {vdd} 0.2n 60p 60p {period/2-60p} {period})
vclock_n source_n 0 pulse({vdd} 0 0.2n 60p 60p {period/2-60p} {period})
rsource_p4 source_p in_p4 300
rsource_n4 source_n in_n4 300
rsource_p5 source_p in_p5 300
rsource_n5 source_n in_n5 300

* divider buffers
xbuffer4 in_p4 in_n4 clock4 vdd 0 phase_buffer
xbuffer5 in_p5 in_n5 clock5 vdd 0 phase_buffer

* div_clock wires of the oscillator, the pll and the divider
cw_oscillator4 clock4 0 10f
cw_pll4 clock4 0 5f
cw_divider4 clock4 0 2f
cw_oscillator5 clock5 0 10f
cw_pll5 clock5 0 5f
cw_divider5 clock5 0 2f

* modulus control from logic
vmc_high mc_high_in 0 {vdd}
vmc_low mc_low_in 0 0
xlogic4 mc_high_in 0 0 vdd vdd mc4 sky130_fd_sc_hd__buf_1
xlogic5 mc_low_in 0 0 vdd vdd mc5 sky130_fd_sc_hd__buf_1

xdivide4 clock4 mc4 out4 vdd 0 prescaler45
xdivide5 clock5 mc5 out5 vdd 0 prescaler45

* counter and terminal flop clock pins, gates and route of the divider
xcounter4 out4 vdd 0 load_q4 vdd 0 counter_dff
xterm4 out4 0 term_q4 vdd 0 tspc_dff
cgates4 out4 0 10f
xcounter5 out5 vdd 0 load_q5 vdd 0 counter_dff
xterm5 out5 0 term_q5 vdd 0 tspc_dff
cgates5 out5 0 10f

.control
set num_threads=1
let vs = vsupply
let vmid = vs / 2
let periods_out = 5

* 200 to 1000 MHz by 100 MHz covers the specification's range, then the sweep goes up by
* 250 MHz and down by 50 MHz from it, each side stopping at its first failure
let frequencies = vector(28)
compose frequencies values 200 300 400 500 600 700 800 900 1000 1250 1500 1750 2000 2250 2500 2750 3000 3250 3500 3750 4000 4250 4500 4750 5000 150 100 50
let count = length(frequencies)
let top = 24
let passed = vector(28) * 0
let failed_above = 0
let failed_below = 0

let index = 0
while index < count
  let fnow = frequencies[index]
  let skip = 0
  if index > 8 & index <= top & failed_above = 1
    let skip = 1
  end
  if index > top & failed_below = 1
    let skip = 1
  end
  if skip = 1
    echo "frequency $&fnow MHz, not run, past the first failure on its side"
    let index = index + 1
    continue
  end
  let tin = 1e-6 / frequencies[index]
  alterparam period = $&tin
  reset
  save v(out4) v(out5)
  let tstep = tin / 50
  let tstop = tin * (12 + 6 * 5)

  * below 800 MHz a fiftieth of the period is longer than the clock edges, so the step stays
  * at 25 ps or less
  let tmax = tstep
  if tmax > 25e-12
    let tmax = 25e-12
  end
  tran $&tstep $&tstop 0 $&tmax
  let tsettle = tin * 10
  let errors = 0

  * divide by 4 and by 5, period by period and over the whole window
  let modulus = 4
  while modulus < 6
    let edge = 1
    let tfirst = -1
    let tlast = -1
    while edge <= periods_out + 1
      let tedge = -1
      if modulus = 4
        meas tran tedge when v(out4)=$&vmid rise=$&edge from=$&tsettle
      else
        meas tran tedge when v(out5)=$&vmid rise=$&edge from=$&tsettle
      end
      if tedge < 0
        let errors = errors + 1
      else
        if edge > 1
          let ratio = (tedge - tprevious) / tin
          if abs(ratio - modulus) > 0.5
            let errors = errors + 1
          end
        else
          let tfirst = tedge
        end
        let tlast = tedge
      end
      let tprevious = tedge
      let edge = edge + 1
    end
    if tfirst < 0 | tlast < 0
      let errors = errors + 1
    else
      let total = (tlast - tfirst) / tin
      if abs(total - modulus * periods_out) > 0.5
        let errors = errors + 1
      end
    end
    let modulus = modulus + 1
  end

  if errors = 0
    let passed[index] = 1
  else
    if index > 8 & index <= top
      let failed_above = 1
    end
    if index > top
      let failed_below = 1
    end
  end
  echo "frequency $&fnow MHz, errors $&errors"
  let index = index + 1
end

* band of correct division around 200 MHz, so a failure anywhere from 200 to 1000 MHz ends it
* below 1000 MHz
if passed[0] = 0
  echo "fmin_mhz = 1e6"
  echo "fmax_mhz = 0"
else
  let last = 0
  let going = 1
  let index = 1
  while index <= top
    if passed[index] = 0
      let going = 0
    end
    if going = 1
      let last = index
    end
    let index = index + 1
  end
  let first = 0
  let going = 1
  let index = top + 1
  while index < count
    if passed[index] = 0
      let going = 0
    end
    if going = 1
      let first = index
    end
    let index = index + 1
  end
  if last = top
    echo "note: the core divides up to the top of the sweep, so fmax_mhz is a lower bound"
  end
  if first = count - 1
    echo "note: the core divides down to the bottom of the sweep, so fmin_mhz is an upper bound"
  end
  let fmin = frequencies[first]
  let fmax = frequencies[last]
  echo "fmin_mhz = $&fmin"
  echo "fmax_mhz = $&fmax"
end
.endc
.end
