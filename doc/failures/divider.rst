Divider
=======

Eight-transistor flop with one clocked pmos for two stages
----------------------------------------------------------

What failed
   The flop of "High Performance Dual-Modulus Prescaler with Low Power
   D-flipflops", section II.2, was built as read from its text: one clocked
   pmos at the supply feeds the data pmos of the first stage and the pull-up
   of the second stage, and one clocked nmos is shared by the second and third
   stages. Connected as a toggle, it changed state on every clock edge instead
   of every second one. Three of them in the 4/5 core divided by 2 for both
   values of mc.

Cause
   After the flop samples a high input, its input falls while the clock is
   still high. The data pmos then joins the floating first-stage node to the
   shared top node, and through the second-stage pull-up, to the charged
   second-stage node. The first-stage node rose to 0.65 V, turned on the
   second-stage nmos and discharged the second stage, so the output went high
   again in the same clock phase.

Fix
   The second stage keeps its own clocked pmos, so the top node of the first
   stage no longer reaches the second stage in clock high.

Run
   Schematic, scratch toggle testbench at tt with 200 MHz and 1 GHz clocks,
   and the prescaler testbench with the 4/5 core built from this flop at tt,
   ss 125 C and ff -40 C with 200 MHz and 1 GHz clocks.

Clocked nmos shared by the second and third stages
--------------------------------------------------

What failed
   With separate clocked pmos devices but the clocked nmos still shared, a
   toggle flop with a conditionally charged second stage changed state on
   every edge at ss 125 C with a 10 ns clock. With a precharged second stage
   its output rose to 0.8 V during clock low while it should have held low. A downstream flop, which is transparent in that phase, would then take
   the next state one cycle early.

Cause
   In clock low the shared node floats and joins the second-stage node to the
   output through the two data nmos devices whenever the first-stage node and
   the second-stage node are both high. This happens after every sampled high
   input that is followed by a low one, so the held low output is charged from
   the second stage.

Fix
   In the counters every stage has its own clocked nmos, and the third-stage
   clocked nmos is placed next to the output, so the output is isolated in
   clock low and sees only the small tail node at the rising edge.
   ``counter_dff`` is this nine-transistor form with both clocked pmos devices
   and the data pmos at the supply, plus its clear. The 4/5 core and the
   terminal and retiming flops keep the shared clocked nmos and live with the
   early level instead (see "Early level of a held low in the eight-transistor
   flop").

Run
   Schematic, scratch toggle testbench at ss 125 C, 10 ns clock, with the
   first-stage pmos devices at 0.42 um so that the first failure is out of the
   way.

Clocked pmos next to the supply in the first stage
--------------------------------------------------

What failed
   The nine-transistor flop with the first-stage clocked pmos at the supply
   toggled on every edge at 100 MHz at tt and at ss 125 C.

Cause
   When the input falls in clock high, the node between the clocked pmos and
   the data pmos shares its charge with the floating first-stage node. With
   1 um devices that node rose to about 0.64 V at ss 125 C, which is enough for
   the second-stage nmos to discharge the second stage over a long clock-high
   phase.

Fix
   The data pmos is placed at the supply and the clocked pmos next to the
   first-stage node, which isolates that node in clock high.

Run
   Schematic, scratch toggle testbench at tt and ss 125 C, 10 ns and 20 ns
   clock.

Ratio and runaway tests in one deck
-----------------------------------

What failed
   A single deck that selected the ratio fixture or the ring fixture with
   ``.if`` on a parameter stopped at parse time with undefined resistor and
   capacitor parameters (``rrdl``, ``cp1f``). With both fixtures in one netlist
   and the ring held still, the ratio runs took about five times as long.

Cause
   With any ``.if`` in a deck, ngspice evaluates the kit's model lines in
   textual order, and the resistor and capacitor models use parameters that
   the corner files define after them. A held ring still costs its full device
   evaluation at every time point.

Fix
   The ratio test and the runaway test are two decks, ``benches/divider.sp``
   and ``benches/divider_runaway.sp``, run one after the other by
   ``benches/divider.py`` as the divider bench.

Run
   Schematic, divider bench at tt, with a single deck and a scratch copy of
   the two fixtures with the ring held.

Early level of a held low in the eight-transistor flop
------------------------------------------------------

What failed
   The eight-transistor flop of "High Performance Dual-Modulus Prescaler with
   Low Power D-flipflops", section II.2, with one clocked nmos shared by the
   second and third stages, charges a held-low output in clock low (see
   "Clocked nmos shared by the second and third stages"). The level cannot be
   removed inside the flop without adding a device.

Cause
   The output follows the precharged second-stage node through both data nmos
   devices, so it settles near vdd minus the body-biased threshold of the
   regular-vt third-stage nmos. A scratch hold testbench of ``tspc_dff`` with
   5 fF on the output gave these levels.

   ======  ===================  ====================
   corner  4 ns after d falls   50 ns in clock low
   ======  ===================  ====================
   tt      1.05 V               1.15 V
   slow    0.99 V               1.12 V
   fast    1.14 V               1.22 V
   ======  ===================  ====================

Fix
   The eight-transistor flop is kept, and every stage that receives a flop
   output has its switching threshold above the early level. The receivers
   use a wide ``pfet_01v8_lvt`` at 0.35 um against a long regular-vt nmos:
   2 um against 0.42/1 um in the 4/5 core (1.16 to 1.21 V over the corners)
   and 3 um against 0.42/2 um after ``tspc_dff`` in the divider (1.28 to
   1.32 V), where the clock-low phase of the terminal and retiming flops is
   longer. The merged gate of flop a is the receiver of ``b_q`` and ``c_q``.
   The output of the core is taken from the receiver after flop a (``b_d``)
   through two ordinary inverters, so the counter clocks never see the early
   level.

Run
   Schematic, scratch hold testbench and inverter DC sweeps at tt, ss 125 C
   and ff -40 C.

Merged gate of flop a with narrow pmos
--------------------------------------

What failed
   With 2 um ``pfet_01v8_lvt`` devices at 0.35 um in the merged gate and
   0.42/0.5 um nmos, the core divided by 4 for both values of mc from 50 to
   300 MHz at ff -40 C, and failed at 50 and 100 MHz at tt.

Cause
   With ``b_q`` high and ``c_q`` charged early to 1.12 V, ``a_first`` is
   held up only through ``xmp_a_gate_c`` and ``xmp_a_gate_m`` in series. It
   fell to 1.03 V by the end of clock low, and ``c_q`` rising after the edge
   discharged it before ``a_second`` had evaluated.

Fix
   ``xmp_a_gate_b`` is 4 um, ``xmp_a_gate_c`` 6 um, ``xmp_a_gate_m`` a
   regular 4 um device at 0.15 um (mc is static) and ``xmp_a_clock`` 2 um.

Run
   Schematic, prescaler testbench on a development copy at tt and ff -40 C,
   and a scratch prescaler deck at ff -40 C with a 200 MHz clock.

Merged gate of flop a with long nmos
------------------------------------

What failed
   With every nmos of the merged gate at 0.42/1 um, the core divided by 5
   with mc high from 800 MHz up at ss 125 C.

Cause
   With mc high and ``c_q`` low, ``a_first`` discharges through
   ``xmn_a_gate_b`` and ``xmn_a_gate_m`` alone. That stack did not pull
   ``a_first`` down within one input period, so the divide-by-4 state only
   completed when ``c_q`` also conducted.

Fix
   ``xmn_a_gate_m`` is a 1 um lvt device at 0.15 um because mc carries no
   early level. ``xmn_a_gate_b`` and ``xmn_a_gate_c`` are 0.42/0.5 um, which
   the wider pmos of the previous section allow.

Run
   Schematic, prescaler testbench on a development copy at ss 125 C, and a
   scratch prescaler deck at ss 125 C with 800 MHz and 1.2 GHz clocks.

Eight-transistor flop in the counters
-------------------------------------

What failed
   The counters cannot use the eight-transistor flop. They are clocked as
   slowly as 15 MHz and connected as toggles, so a held-low output is
   charged to 1.12 V (ss 125 C) and 1.22 V (ff -40 C) within a 50 ns
   clock-low phase and feeds straight back into the transparent first stage
   of the same flop.

Cause
   The early level grows with the length of the clock-low phase. At 50 ns it
   reaches the 1.2 to 1.3 V threshold that a receiver can be given, so no
   margin is left.

Fix
   ``counter_dff`` keeps the nine-transistor form with its own clocked nmos
   in each stage. The terminal and retiming flops use ``tspc_dff``, the
   eight-transistor flop, with high-threshold receivers.

Run
   Schematic, scratch hold testbench of ``tspc_dff`` at tt, ss 125 C and
   ff -40 C, 50 ns clock low.

Counter clear in the first stage
--------------------------------

What failed
   A counter flop that takes its clear as data in its first stage clears
   only at its next rising clock edge. At P = 4 the program counter reaches
   100 and asserts clear. Bit 0 already holds its cleared level and makes no
   edge, so bits 1 and 2 never clear and no second divided edge appears
   (the design review, finding 6).

Cause
   The program and swallow counters ripple, so every bit above bit 0 is
   clocked by the bit below it. A bit whose clock input already sits at its
   cleared level never sees an edge.

Fix
   ``xmn_clear`` in ``counter_dff`` pulls the second-stage node low in either
   clock phase, so q is set without a clock edge and holds until the next
   prescaler edge.

Run
   Schematic, divider bench at tt on a copy of the project with
   ``tests/faults/counter_clear_first_stage.patch`` applied. Every checked
   period was wrong (``ratio_errors`` 40, ``runaway_errors`` 3), against 0
   and 0 on the clean divider at tt.

Slow output edge into the pfd
-----------------------------

What failed
   In the loop at tt and slow, div_out rose in 150 ps (tt) and 193 ps (slow)
   from 20 to 80%, against 25 to 33 ps on the reference, and the down flop
   of the pfd fired 37.5 ps (tt) and 57.5 ps (slow) late against the vdd/2
   crossing of its pin. That was most of the loop's static offset. The pfd
   and pump testbenches drove div through a kit buffer and did not show it.

Cause
   The output stage was two inverters. The first is the high-threshold
   stage that reads ret_q past its early level, with a 0.42/2 um nmos, and
   it drove the 1/2 um output inverter directly, so out_b fell slowly and
   out followed it.

Fix
   The high-threshold stage now drives one minimum inverter, which is
   followed by a 1/2 um inverter and a 3/6 um output inverter. out drives
   the pfd input buffer, the kit buf_2 to the logic and the two 5 fF route
   estimates. The polarity and the retiming edge are unchanged.

Run
   Schematic, scratch deck at tt of the divider at 800 MHz and N = 16
   through the phase buffer into the pfd and the logic's buf_2, with the
   reference through buf_2: div_out rose in 137 ps and down fired 33.3 ps
   late before the fix, and in 29 ps with 5.2 ps after it (with the pfd's
   input buffers). The runaway deck of the divider testbench at tt gave
   runaway_errors 0 at 1266 MHz for N = 12 and 16, and the model bench's
   divider deck gave a divider delay of 887 ps at tt (861 ps before).

Prescaler testbench steps longer than the clock edges
-----------------------------------------------------

What failed
   The drawn-core testbench, with the divider buffer driven by the ring's
   swing and edges of a quarter period, divided by 3 and 4 in place of 4 and
   5 from 185 to 200 MHz at tt on the schematic. 180 MHz and 205 MHz and
   above divided correctly.

Cause
   The time step was a fiftieth of the input period, 100 ps at 200 MHz,
   against clock edges of about 150 ps out of the phase buffer. With a
   maximum step of 50 ps or 25 ps the same deck divides by 4 and 5 at every
   frequency from 180 to 220 MHz, and the divide-by-4 core does at 200 MHz
   with 10 ps steps, so the failure is in the integration and not in the
   core.

Fix
   The prescaler testbenches keep the step at a fiftieth of the period, and
   at no more than 25 ps, the loop testbench's bound.

Run
   Schematic, scratch decks at tt made from the drawn-core testbench, 180 to
   220 MHz by 5 MHz, at maximum steps of 100, 50 and 25 ps, and with 60 ps
   input edges (which divided correctly at 100 ps steps).
