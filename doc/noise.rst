Noise sources
=============

The loop model integrates the jitter from spectra that ``scripts/noise.py`` measures at one
corner on the transistor netlists. ngspice has no periodic noise analysis and its devices are
silent in transient, so every spectrum is an estimate built from simulated sensitivities and
.noise at frozen operating points. No spectrum comes from a noisy transient.

``noise.measure(setup, work, parameters_path)`` takes the corner as ``loop.corner()`` builds it,
includes the corner header and leaf netlist with the levels ring, oscillator and divider from
``circuits/``, and writes ``noise.txt`` and ``noise_summary.txt`` into ``work``. From the command
line it runs under signoff as ``python3 scripts/noise.py PARAMETERS``. The ring, the divider
and the pfd are read from the netlists, so a redesigned ring is measured as drawn.

Operating point
---------------

Every deck runs at the operating point named in the parameters file, on one line::

    operating_point band 1 vctrl 0.70 code 2 frequency_hz 8e8

``band`` and ``vctrl`` are required. ``code`` (pump code, default 2) and ``frequency_hz``
(default 800 MHz, used only to place the kicks) are optional. The ring runs free at that band
and vctrl (a 1 kOhm and 1 pF source), fed by the real bias block, with its buffers, dummies and eight sampler loads.

Ring
----

Impulse sensitivity
~~~~~~~~~~~~~~~~~~~

One transient contains 20 charge kicks of 1 fC into node 0, each a 15 ps trapezoid of current,
with alternating sign. Kicks are 3 + 1/20 cycles apart, so their phases walk once around the
cycle, and the first comes 9 ns after the hold is released. Node 0 carries the divider buffer
and the phase buffers like every other node. The step limit is 1/200 of the period with trap
integration.

The rising and falling crossings of all eight nodes at the middle of the node 0 swing are
fitted together by least squares. Every crossing is its kind's offset, plus a constant period,
plus a slow drift (Legendre terms of order 2 to 6 over the record), plus the time shifts of all
earlier kicks. Crossings within 2 cycles after a kick, and those more than 2.5 cycles before
the first, are left out. The drift term is needed because the ring's period still settles by
about 0.2% over the record (tt, band 1), which a constant period turns into errors as large as
the kicks. A kick on one node also leaves a skew between the two halves of the ring that decays
over many cycles. It cancels in the mean over all kinds of crossing, so the fit is judged on the
residual averaged over each cycle, which must stay below 1e-4 of the period and below a quarter
of the rms kick shift.

Each kick gives the ISF as phase shift per unit charge, h = -2 pi dt / (T dq), in rad/C. This is
Gamma / q_max without the need to define q_max. Its phase is measured from the node 0 rising
crossing of the fitted schedule.

Device noise
~~~~~~~~~~~~

The ring is frozen at each kick phase. The voltages of the eight nodes and of the ring supply
(vring) are read from the cycle before the first kick, and DC sources hold them there through
zero-volt sense sources. .noise with one device summary point gives each device's white and
flicker density of the current into node 0, at 1 kHz to 100 MHz, a point a decade, and
log-log interpolation carries them onto the file's grid. The currents into vring and into
nodes 1 to 7 are analysed once, at the first bias point, to sort the devices into node,
supply and bias groups. The default solver is used, since KLU breaks .noise.

Conversion
~~~~~~~~~~

For a device at node 0 with density S(x, f) at phase x, the ISF method (A. Hajimiri and
T. H. Lee, "A General Theory of Phase Noise in Electrical Oscillators", IEEE Journal of
Solid-State Circuits, 1998) gives the one-sided phase noise

.. math::

   S_\phi(f) = \frac{\langle h^2 S_w \rangle + \langle h \sqrt{S_{1/f}} \rangle^2}{(2 \pi f)^2}

where the means run over one cycle. The white part uses the rms of the effective ISF and the
flicker part its mean, which is what up-converts flicker noise. Every node carries the same
devices and loads, so node 0's sum is counted eight times.

A channel between node 0 and vring takes its noise charge from vring and gives it to node 0,
so for such devices h is replaced by h - h_s, where h_s = 2 pi df/dI is the ring's sensitivity
to current into vring. df/dI is measured in the same transient from a 10 uA step into vring
after the last kick, settled for 2.5 ns and read over 3 ns, against the settled cycles just
before the step. Devices whose noise reaches vring
only (the vctrl branch and the fixed share, with their mirrors) give h_s^2 S / (2 pi f)^2.

Bias
----

The bias block's devices reach vring through the ring's diode and the fixed share's mirror, so
their noise at the held vring is the bias output noise multiplied by the gain of the share's
mirror at the selected band. It is turned into phase noise through h_s like the share's own devices, and
written as ``phase_noise bias``. The ring's diode and share devices stay in ``phase_noise ring``.

Charge pump
-----------

The pump, its replica amplifier and the bias block are held at vctrl by a DC source, with up
and down both on, and .noise gives the current noise into vctrl (A^2/Hz). The replica loop
holds ngate through the pump's always-on copy in every switch state, so the amplifier, the
copy, the cascodes and the dump buffer all count in that one deck. The model scales the result
by the on fraction.

Divider, pfd and buffer
-----------------------

Each edge-time noise comes from the last stage of its block alone. The stage (the kit devices
whose channels end on the output, and the block's own wire on it) is copied out of the netlist
and its input is held at the DC switching point (output at vdd/2), which is searched on the
stage alone because its load is only gates. With the block's real load added, .noise gives the
output voltage density, and divided by the square of the rising output slope at vdd/2 it gives
s^2/Hz. The stage is taken out of its block because a held dynamic divider needs gmin stepping
at every DC point. With the whole divider held, the switching-point search took over five CPU
minutes at tt, and the stage alone takes under 3 s.

When the stage before the last is split into parallel inverters fed in phase (the pfd's main
path and its cross-coupled holder), every one of their inputs is driven by the same ramp for the
slope. Driving the main input alone would leave the holder fighting the edge.

The divider's slope deck starts from 0 V on every node with the supply on (``uic``) and takes
no operating point. With the counters held, their dynamic nodes float, and the operating point
failed gmin and source stepping at every corner; the pseudo-transient that followed took from
20 s to over five CPU minutes, by corner and by the shunt resistance tried (1 TOhm, 10 GOhm, 1
GOhm; the five minutes were in the CI run of the model bench at tt). From 0 V the output settles
within 3 mV by 0.19 ns, before the ramp at 0.2 ns, and the deck checks that it has. The slope
agrees with a converged operating point within 2e-5 at tt, slow and fast (8.278, 5.588 and 11.545
V/ns; scratch runs of the model bench's decks). The pfd's deck keeps its operating point, which
converges directly, because from 0 V its slope moved by 0.5 to 1.5%.

.. list-table::
   :header-rows: 1

   * - Source
     - Output and load
     - Slope from
   * - divider
     - div_out, loaded by the pfd, the kit buffer to the logic and 5 fF
     - the whole divider, with the stage before the last driven by a 50 ps ramp
   * - pfd
     - up, loaded by the charge pump and 3 fF
     - the whole pfd, with the inputs of the stage before the output buffer driven by a
       50 ps ramp
   * - buffer
     - phase0, loaded by one sampler_load and 2 fF
     - phase0 in the ring transient, before the first kick

The buffer's edge-time noise is written as additive phase noise, (2 pi f0)^2 times the
edge-time density, with f0 the measured ring frequency.

Noise file
----------

``noise.txt`` has a comment line, the ``operating_point`` line, then one line per source and
offset, and ends with ``end``. Offsets are 1 kHz to 100 MHz, ten points a decade, the same for
every source.

.. list-table::
   :header-rows: 1

   * - Line
     - Unit
     - Content
   * - ``phase_noise ring F S``
     - rad^2/Hz
     - free-running ring, from its own devices
   * - ``phase_noise bias F S``
     - rad^2/Hz
     - free-running ring, from the bias block through the fixed share
   * - ``current_noise pump_on F S``
     - A^2/Hz
     - into vctrl with up and down both on
   * - ``timing_noise divider F S``
     - s^2/Hz
     - divided edge at the pfd input
   * - ``timing_noise pfd F S``
     - s^2/Hz
     - pfd output edge
   * - ``phase_noise buffer F S``
     - rad^2/Hz
     - additive, one phase buffer and its sampler load

The filter resistor's noise is not in the file, because the model computes it from R at the
corner temperature.

Failures
--------

``noise.py`` exits non-zero, and ``measure`` raises, when ngspice fails or reports an error,
when a raw or wrdata file is missing, truncated or holds NaN, when the parameters file has no
``end`` or no operating point, when the crossing fit misses its residual limit or has fewer
than two settled crossings for a kick, when df/dI is not positive, when no switching point is
found, when a device group (node 0, supply, bias) comes out empty, or when a spectrum is not
finite and positive on the grid.

Assumptions
-----------

- The ISF is measured at node 0 only and applied to every node, which holds while all nodes
  carry equal loads.
- Noise at vring is treated through its DC sensitivity h_s, which holds for offsets well
  below the bandwidth of the vring node.
- The divider and pfd figures hold the last stage only. Earlier stages of the edge path
  (divider buffer, prescaler, retiming flop, pfd flops) are not counted, and the held stage
  at its DC switching point overstates the output resistance of a real edge.
- The held ring nodes see the DC currents of a frozen orbit, without the capacitive currents
  of the real edge.
- Supply noise is not included. The vctrl noise is the model's part (pump and filter).

Results
-------

The figures below come from one run of ``noise.py`` at tt (1.8 V, 25 °C) on the schematic
netlists, with the stand-in operating point band 1, vctrl 0.70 V and code 2, at which the ring
ran at 793.8 MHz. The run took 68 s of CPU. They describe the ring and bias netlists of that
run and change with them.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - ISF rms and mean (node 0)
     - 6.35e-3 and 4.07e-3 rad/fC
   * - crossing fit residual (cycle means, all crossings)
     - 15.8 fs, 55.8 fs
   * - df/dI into vring
     - 0.842 MHz/uA
   * - ring, node devices, L at 1 MHz
     - -90.8 dBc/Hz
   * - ring, supply devices (vctrl branch, share), L at 1 MHz
     - -92.8 dBc/Hz
   * - bias through the share, L at 1 MHz
     - -108.1 dBc/Hz
   * - pump, both on, at 100 kHz and 1 MHz
     - 1.41e-22 and 6.24e-23 A^2/Hz
   * - divider at the pfd input, at 1 MHz
     - 8.7e-33 s^2/Hz (rising slope 8.3 V/ns)
   * - pfd output, at 1 MHz
     - 8.0e-34 s^2/Hz (rising slope 38.9 V/ns)
   * - buffer, additive, at 1 MHz
     - 2.8e-14 rad^2/Hz (rising slope 16.2 V/ns)

The bias term falls by more than four decades a decade above 100 kHz, because the fixed
share's gate is filtered, so it matters only near and below the loop bandwidth. The ring's own devices set the
ring's phase noise, with the node devices and the supply branch close to each other.
