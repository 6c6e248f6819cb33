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
   Every stage has its own clocked nmos, and the third-stage clocked nmos is
   placed next to the output, so the output is isolated in clock low and sees
   only the small tail node at the rising edge. The flop is the nine-transistor
   form with both clocked pmos devices and the data pmos at the supply.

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
