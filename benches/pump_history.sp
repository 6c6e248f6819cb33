charge pump on the loop filter: pulses after trains of pulses the other way, and the charge left after them

* Tight tolerances, because the charge of a 100 ps pulse is about 1 fC, below the
* default chgtol. At reltol 1e-5 and chgtol 1e-17 the 0.1 ns pulse after a train and
* alone moved by under 0.001 fC (slow, code 2).
.option method=trap reltol=1e-4 chgtol=1e-16 klu
.include benches/pump_loop_filter.spice

.control
set num_threads=1
let failures = 0

* vectors that outlive each run's plot
compose widths values 0.1e-9 1e-9 10e-9
let direction = 0
let against = 0
let pulse_index = 0
let width = 0
let with_edges = 0
let error_worst = 0
let leftover_worst = 0
let train_charge = 0
let alone = vector(3)
let cycles = vector(3)

* pulse history at code 2 and 0.325 vdd
* Each pulse after a train is the charge of its cycle less that of the same
* train without it, and each pulse alone is its window less the idle window,
* so the pump's own capacitance, which vctrl charges as it relaxes after a
* train, is not counted as pump current.
alterparam main = 0
alterparam bit0 = 0
alterparam bit1 = 1
alterparam share = 0.325
while direction lt 2
  let against = 1 - direction
  alterparam train_up = $&direction
  alterparam train_down = $&against
  alterparam train_width = 5e-9

  * the train alone
  reset
  tran 0.1n 230n
  let q_train = 1
  meas tran q_train integ i(vmeter) from=209n to=229n
  let finish = time[length(time) - 1]
  if q_train eq 1 or finish lt 229.9e-9
    let failures = failures + 1
  end
  let train_charge = q_train

  * the pulses from rest
  alterparam train_up = 0
  alterparam train_down = 0
  alterparam alone_up = $&against
  alterparam alone_down = $&direction
  reset
  tran 0.1n 150n
  let q_rest = 1
  let q_alone1 = 1
  let q_alone2 = 1
  let q_alone3 = 1
  meas tran q_rest integ i(vmeter) from=9n to=29n
  meas tran q_alone1 integ i(vmeter) from=29n to=49n
  meas tran q_alone2 integ i(vmeter) from=79n to=99n
  meas tran q_alone3 integ i(vmeter) from=129n to=149n
  let finish = time[length(time) - 1]
  if q_rest eq 1 or q_alone1 eq 1 or q_alone2 eq 1 or q_alone3 eq 1 or finish lt 149.9e-9
    let failures = failures + 1
  end
  let alone[0] = q_alone1 - q_rest
  let alone[1] = q_alone2 - q_rest
  let alone[2] = q_alone3 - q_rest
  alterparam alone_up = 0
  alterparam alone_down = 0

  * the pulses after the train
  alterparam train_up = $&direction
  alterparam train_down = $&against
  alterparam test_up = $&against
  alterparam test_down = $&direction
  let pulse_index = 0
  while pulse_index lt 3
    let width = widths[pulse_index]
    alterparam test_width = $&width
    reset
    tran 0.1n 230n
    let q_test = 1
    meas tran q_test integ i(vmeter) from=209n to=229n
    let finish = time[length(time) - 1]
    if q_test eq 1 or finish lt 229.9e-9
      let failures = failures + 1
    end
    let after = q_test - train_charge
    let error = 100 * (after / alone[pulse_index] - 1)
    if abs(error) gt error_worst
      let error_worst = abs(error)
    end
    let after_fc = after * 1e15
    let alone_fc = alone[pulse_index] * 1e15
    let width_ns = width * 1e9
    echo "train of $&direction: $&width_ns ns pulse after $&after_fc fC, alone $&alone_fc fC, error $&error %"
    let pulse_index = pulse_index + 1
  end
  alterparam test_up = 0
  alterparam test_down = 0

  * aligned cycles after ten 10 ns pulses, against the same train without them
  alterparam train_width = 10e-9
  let with_edges = 0
  while with_edges lt 2
    alterparam aligned = $&with_edges
    reset
    tran 0.1n 270n
    let q_cycle1 = 1
    let q_cycle2 = 1
    let q_cycle3 = 1
    meas tran q_cycle1 integ i(vmeter) from=209n to=229n
    meas tran q_cycle2 integ i(vmeter) from=229n to=249n
    meas tran q_cycle3 integ i(vmeter) from=249n to=269n
    let finish = time[length(time) - 1]
    if q_cycle1 eq 1 or q_cycle2 eq 1 or q_cycle3 eq 1 or finish lt 269.9e-9
      let failures = failures + 1
    end
    if with_edges eq 0
      let cycles[0] = q_cycle1
      let cycles[1] = q_cycle2
      let cycles[2] = q_cycle3
    else
      let leftover1 = (q_cycle1 - cycles[0]) * 1e15
      let leftover2 = (q_cycle2 - cycles[1]) * 1e15
      let leftover3 = (q_cycle3 - cycles[2]) * 1e15
      echo "train of $&direction: aligned cycles $&leftover1 $&leftover2 $&leftover3 fC"
      if abs(leftover1) gt leftover_worst
        let leftover_worst = abs(leftover1)
      end
      if abs(leftover2) gt leftover_worst
        let leftover_worst = abs(leftover2)
      end
      if abs(leftover3) gt leftover_worst
        let leftover_worst = abs(leftover3)
      end
    end
    let with_edges = with_edges + 1
  end
  alterparam aligned = 0
  let direction = direction + 1
end
alterparam train_up = 0
alterparam train_down = 0

echo "measure_failures = $&failures"
if failures eq 0
  echo "train_error_pct = $&error_worst"
  echo "train_leftover_fc = $&leftover_worst"
end
.endc

.end
