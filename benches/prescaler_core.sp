derivedphaseclock drawn prescaler core bench
.include circuits/phase_buffer.spice
.include circuits/counter_dff.spice
.include circuits/tspc_dff.spice
.option method=trap klu
.csparam vsupply={vdd}
.param period=1n

* ring nodes swing from ground to vring, which sits 0.26 to 0.37 V below vdd, and each edge
* takes about two stage delays of the four-stage ring
.param ring_high={vdd-0.35}
.param ring_edge={period/4}

vsupply vdd 0 {vdd}

* ring nodes 0 and 4 through the source impedance of a ring node
vnode_0 source_p 0 pulse(0 {ring_high} 0.2n {ring_edge} {ring_edge} {period/2-ring_edge} {period})
vnode_4 source_n 0 pulse({ring_high} 0 0.2n {ring_edge} {ring_edge} {period/2-ring_edge} {period})
rsource_p4 source_p in_p4 300
rsource_n4 source_n in_n4 300
rsource_p5 source_p in_p5 300
rsource_n5 source_n in_n5 300

* divider buffers and the div_clock wires of the oscillator, the pll and the divider
xbuffer4 in_p4 in_n4 clock4 vdd 0 phase_buffer
xbuffer5 in_p5 in_n5 clock5 vdd 0 phase_buffer
cw_oscillator4 clock4 0 10f
cw_pll4 clock4 0 5f
cw_divider4 clock4 0 2f
cw_oscillator5 clock5 0 10f
cw_pll5 clock5 0 5f
cw_divider5 clock5 0 2f

* static modulus control through the divider's mc driver
vneq_high neq_high 0 0
vneq_low neq_low 0 {vdd}
xfront4 clock4 neq_high out4 vdd 0 divider_front
xfront5 clock5 neq_low out5 vdd 0 divider_front

* the core and what the divider hangs on mc and on its output, copied from the divider
.subckt divider_front clock neq_s pclk vdd vss
xmn_mc mc neq_s vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86
xmp_mc mc neq_s vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
cw_mc mc vss 4f
xprescaler clock mc pclk vdd vss prescaler45
cw_pclk pclk vss 6f

* retiming inverter and flop
xmn_pclk pclk_b pclk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmp_pclk pclk_b pclk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
cw_pclk_b pclk_b vss 2f
xretime pclk_b vss ret_q vdd vss tspc_dff

* first program counter flop and the terminal count flop
xpc0 pclk pc0_q vss pc0_q vdd vss counter_dff
cw_pc0_q pc0_q vss 3f
xterm pclk vss term_q vdd vss tspc_dff

* swallow clock gate and the first swallow counter flop
xmp_sclk_p sclk_mid pclk vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xmp_sclk_m sclk mc sclk_mid vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xmn_sclk_p sclk pclk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmn_sclk_m sclk mc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
cw_sclk sclk vss 2f
xsc0 sclk sc0_q vss sc0_q vdd vss counter_dff
cw_sc0_q sc0_q vss 3f
.ends divider_front

.control
set num_threads=1
let vs = vsupply
let vmid = vs / 2
let settle = 6
let periods_out = 8

* 150 to 1100 MHz by 25 MHz, past both ends of the specification's 200 MHz to 1.0 GHz
let count = 39
let wrong_periods = 0

let index = 0
while index < count
  let fnow = 150 + 25 * index
  let tin = 1e-6 / fnow
  alterparam period = $&tin
  reset
  save v(out4) v(out5)
  let tstep = tin / 50
  let tstop = tin * (settle + 5 * (periods_out + 1))

  * below 800 MHz a fiftieth of the period is longer than the clock edges, and steps of 100 ps
  * divided by 3 and 4 near 200 MHz, so the step stays at 25 ps or less
  let tmax = tstep
  if tmax > 25e-12
    let tmax = 25e-12
  end
  tran $&tstep $&tstop 0 $&tmax
  let tsettle = tin * settle

  * every period of each output, from the first edge after the settling periods
  let wrong4 = 0
  let wrong5 = 0
  let modulus = 4
  while modulus < 6
    let wrong = 0
    let edge = 1
    let missing = 0
    while edge <= periods_out + 1
      let tedge = -1
      if missing = 0
        if modulus = 4
          meas tran tedge when v(out4)=$&vmid rise=$&edge from=$&tsettle
        else
          meas tran tedge when v(out5)=$&vmid rise=$&edge from=$&tsettle
        end
      end
      if tedge < 0
        let missing = 1
        if edge > 1
          let wrong = wrong + 1
        end
      else
        if edge = 1
          if tedge - tsettle > modulus * tin + tin / 2
            let wrong = wrong + 1
          end
        else
          let ratio = (tedge - tprevious) / tin
          if abs(ratio - modulus) > 0.5
            let wrong = wrong + 1
          end
        end
      end
      let tprevious = tedge
      let edge = edge + 1
    end
    if modulus = 4
      let wrong4 = wrong
    else
      let wrong5 = wrong
    end
    let modulus = modulus + 1
  end

  let wrong_periods = wrong_periods + wrong4 + wrong5
  echo "input $&fnow MHz: wrong periods $&wrong4 of $&periods_out by 4, $&wrong5 of $&periods_out by 5"
  let index = index + 1
end

echo "wrong_periods = $&wrong_periods"
.endc
.end
