Design failures
===============

Each entry is a failure met while building the first-cut loop, with its cause and the fix that was made. Where no fix
was made, the entry says so and the miss stands in ``signoff/pending`` or in the README's results.

Ring, band bank and bias
------------------------

Bare ring far too fast
   A three-stage ring of the first delay cell ran at 69 GHz, since ASAP7 device capacitance is tiny. A fixed base
   capacitor and explicit slices in ``band_bank`` now set the frequency.

Replica lost tracking at the window bottom
   Below ``vctrl`` of about 0.2 V the tail and pair went into triode and could not carry I_D, so the replica no longer
   swung to ``vctrl``. The pair is now a wide slvt device and the tail two stacked 192-fin devices.

Slow bias start
   ``vbn`` rose at 0.05 V/ns. The output mirror was made four times the input branch and the amplifier takes its
   current from a 30 kohm reference, which also removes the zero-current state.

Lossy band slices
   A larger slice 1 made the ring faster instead of slower. Its 7-fin switch left the slice lossy (ωRC about 0.5),
   and the swing collapsed. Every on path now has about 15 fins.

Decode gates slowed every loop run
   Seven decode gates in each of six banks made the simulation about three times slower. The thermometer decode is now
   the series-parallel switch network of each slice.

Off plates coupled below ground
   When the ring starts, its nodes fall about 0.25 V from the stopped state. The off slices' plates, held only by
   1-fin PMOS leakers, followed them to -0.15 V, which turned the off switches on. The frequency then drifted by 2% over
   5 ns, and the loop bench's preset came out 2.6% off the target. Each plate now has a 100 kohm keeper to VDD, and
   the drift after 1.5 ns is under 0.5%.

Ring bench stops at ff (open)
   In the sign-off run the ring bench at ff stops at 1.76 ns with "Timestep too small" at its ``run`` source, a pulse
   corner where ngspice's breakpoints round to nothing. The rows ``range_low``, ``range_high`` and ``band_overlap``
   therefore have no ff figure and stand in ``signoff/pending``. ``.options minbreak=1f``, which cured the same stop
   in the behavioural loop decks, is the fix to try next.

Pump bench operating point at ff (open)
   The pump bench's operating point fails at ff (gmin and source stepping), so ``reference_spur`` has no ff figure.
   The pump's dummy switches, with drain tied to source, show as singular nodes during the stepping.

Uneven band steps (open)
   Adjacent bands step by 1.16 to 1.37 at tt instead of a steady 1.2. The b2 devices at the plate end of slices 5 to 7
   add their stack capacitance all at band 4. Moving b2 to the ground end of the series networks, or shrinking
   slice 4, is the fix that is still to be made.

No third pole on vbp
   The bias generator's ``vbp`` had 783 ohm of 1/gm and only 18.5 fF, so each proportional pulse made a 0.13 V spike.
   The ring answered it nonlinearly, faster instead of slower, and in the ten-cycle transistor run at tt the phase
   error grew from -226 to -283 ps while ``vctrl`` rose. A 1 pF capacitor on ``vbp`` puts the third pole at 200 MHz,
   as planned. In the sign-off run (run ``pll``, loop bench, tt) the ten transistor cycles then take the error from
   -224 to -56 ps with ``vctrl`` rising.

A capacitor to VDD broke the loop bench's start
   The first ``vbp`` capacitor went to VDD. The loop bench starts with ``uic``, and ngspice then began ``vbp`` at
   VDD plus its initial value (0.87 V at ss), which stopped the behavioural ring until ``vbp`` fell back. The
   capacitor now goes to ground.

Ring bench hit its time limit
   The first ring bench took over 30 minutes at tt. Each band now runs from slowest to fastest, each run's length
   follows the last period, and three periods are averaged.

PFD and lock window
-------------------

Reset pulse too short
   Two inverters in the reset path gave 34 ps at tt. Six lvt inverters gave 53 ps with only 8 ps of margin at ss. Four
   rvt inverters give 49 ps at tt and 67 ps at ss.

Undefined flip-flop state at the operating point
   The flip-flops' dynamic nodes have no DC state, and the operating point failed. The PFD benches assert ``hold`` for
   the first 100 ps.

Lock window spread with gate delays
   A window made of gate delays alone spread 1.8 to 1 from ss to ff, more than the 30 to 50 ps window allows. The window
   is now a ramp through an ideal resistor, less a stop delay into a ``cscale`` capacitor, so most of the gate delay
   cancels.

Lock window broke the loop's operating point
   MOS capacitors with drain, source and bulk on one node, and latch nodes with no DC state when UP and DN are low,
   left ngspice with a singular matrix in the whole PLL. The window was redrawn with one discriminator for both
   directions and no such capacitors (35 devices instead of about 80). The whole PLL's operating point still does not
   converge, so the loop bench starts with ``uic`` from the bias generator's operating point, taken from a ring run at
   the same ``vctrl``.

Lock window threshold at ff (open)
   The redrawn window switches at 35 ps at ff against 37 to 41 ps at tt and ss. The window's own bench shows it, and
   no row reads it yet.

Charge pump
-----------

Servo could not reach the PMOS gate
   A PMOS-input amplifier driving the source gates directly saturated at its tail. ``vpb`` is now a diode fed by a base
   current plus a trim device that the amplifier drives.

Mismatch from off-switch leakage
   At ss (125 °C) the off switches leaked enough for 4% of UP/DN mismatch. The integral pump now steers its off
   current into the ``vctrl`` buffer.

Reference legs followed the wrong tail
   The delay cell's tail grew from 32 to 192 fins while the pump's legs still assumed 32, so x fell six times. The legs
   are now 6 fins a unit, and they must follow the tail whenever it changes.

Static phase offset and mismatch at the window bottom (open)
   The pump bench reads -3.4 ps of static phase offset at tt against the 2 ps budget, and the UP/DN mismatch passes 3%
   at ``vctrl`` = 0.10 V, where the sinks enter triode. The PFD's 3-fin outputs drive 40 to 56 fins of switch gate,
   so slow edges meet unequal switch thresholds. Larger PFD drivers or local pump drivers are the next step.

Dividers and output buffer
--------------------------

First fb edge two VCO cycles early
   ``div2`` toggled on the first VCO edge after release, so the first ``fb`` edge came up to two VCO cycles early. A
   start flag now makes ``q`` rise on the second edge.

Output duty at ss
   A 4-fin driver gave a slow loaded edge and 47.3% duty at ss. A 3-fin predriver and a 9P/8N-fin driver give 50.4 to
   50.6% at every corner.

Measurement code
----------------

Tone amplitude read low over short windows
   The first ``tone_amplitude`` fitted a line to the window and then took one DFT bin. Over two cycles the line took
   part of the sine, and a 1 mV tone read 0.907 mV. The offset, slope and the tone's two quadratures are now fitted
   together by least squares.

Waveform reader took one layout only
   ``wave.read`` first read only ngspice's paired time and value columns, while the loop bench writes with
   ``wr_singlescale``. Both layouts are now read, and a live ngspice run of each is in the tests.

Memory report read as a figure
   ``spice.figures`` took ngspice's closing line ``Stack = 0 bytes.`` as a figure. The memory report is now skipped.
