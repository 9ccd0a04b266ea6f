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

Ring bench stops at ff
   The ring bench stopped at ff, band 4, with "Timestep too small" on ``vrun``, a DC source. Each run's stop time
   came from the last period through ``$&``, which rounds to six digits, and at 1.76264 ns it fell on one of the
   run's time points, so the last step was a sliver that could not converge. The runs now end on a stop condition
   once three periods are recorded, never at a computed stop time.

Ring bench read before the plates settled
   The start kick holds the ring nodes near the rails, and the off slice plates recover through their keepers with a
   time constant of about 2 ns. After 0.5 ns of settling the fast end of bands 4 to 6 read up to 3% low at tt and ss.
   The bench now settles 5 ns (0.36% low at ss, band 4, against a 12 ns run).

Oversized slice 7 stops the ring
   Slice 7's switches keep the loss low only near its 21.5 fF. From about 150 fF (ss) the slice is lossy, and band 7
   stops oscillating before it separates from band 6, so no mis-size of this slice alone gives a measured overlap
   under 10%.

Band steps read at the window centre (withdrawn)
   Adjacent bands were recorded as stepping by 1.16 to 1.37 at tt, from the window centre with the unsettled start
   above. The settled ring bench measures 1.17 to 1.25 at tt, 1.19 to 1.26 at ss and 1.15 to 1.24 at ff at the
   window ends, so the band bank was left as it is.

Preset tap too slow
   The 47k/21k tap charged C1 with a time constant of 560 ns at tt and 860 ns at ss, so ``vctrl`` was still near
   ground during the first band count and the search kept a band far too slow. The tap is now its own block with a
   2 kohm divider powered only during preset, which settles to 2 mV in 135 ns at ss.

Preset tap leaked into vctrl
   A PMOS pass switch sees the idle tap near VDD on its source and its gate at VDD, so it leaked 10 nA (first tap) to
   40 nA (first try at the stiffer tap) into ``vctrl`` at 125 °C. The pass is now an NMOS alone, which leaks 0.3 nA
   there.

No third pole on vbp
   The bias generator's ``vbp`` had 783 ohm of 1/gm and only 18.5 fF, so each proportional pulse made a 0.13 V spike.
   The ring answered it nonlinearly, faster instead of slower, and in the ten-cycle transistor run at tt the phase
   error grew from -226 to -283 ps while ``vctrl`` rose. A 1 pF capacitor on ``vbp`` puts the third pole at 200 MHz,
   as planned. In the sign-off run (run ``pll``, loop bench, tt) the ten transistor cycles then take the error from
   -224 to -56 ps with ``vctrl`` rising.

A capacitor to VDD broke the loop bench's start
   The first ``vbp`` capacitor went to VDD. The loop bench starts with ``uic``, and ngspice then began ``vbp`` at
   VDD plus its initial value (0.87 V at ss), which stopped the behavioural ring until ``vbp`` fell back. The
   capacitor went to ground for a while. Every ``uic`` run now sets the supplies' own initial conditions, so C1 and
   the ``vbp`` capacitor are back on VDD (see "Model runs began a supply above their initial conditions").

Preset tap pulls C1 down from VDD at power-up
   C1 returns to VDD, so an empty C1 at power-up holds ``vctrl`` at VDD, where it used to hold it at ground. The tap
   now pulls it down from VDD, and the charge it takes out goes through the pass and the lower resistor, which lifts
   the tap itself to about 0.35 V at first. After a 10 ns supply ramp with ``preset`` high from reset, ``vctrl`` lies
   within 2 mV of the tap after 114 ns at tt, 174 ns at ss and 69 ns at ff (``bench/preset_tap.sp``, schematic),
   against 85, 128 and 53 ns from 0 V before. The dividers leave reset for the first band count 185 ns after
   power-up (model's cold lock, reset released at 10 ns), so at ss the margin fell from 57 to 11 ns, and 173 ns at
   ss and -40 °C leaves no less. No change was made. The model's cold lock, started with C1 empty at VDD, is the same
   as before to 0.1 ns at every corner (938.8, 1096.3 and 846.3 ns at tt, ss and ff, model bench development runs),
   though the model's tap, a resistor behind an ideal switch, pulls faster than the transistor tap.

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

Lock window threshold at ff
   The redrawn window switches at 35 ps at ff against 37 to 41 ps at tt and ss (the model bench fits 37 and 35 ps
   there, UP and DN first). The window was left as it is, since the lock detector only needs it well above the static
   offset and well below a cycle slip. The logic bench's ``lockwin_ff`` case holds lock with ``fb`` 30 ps late and
   drops it at 45 ps with early turning at 35 ps.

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

Pump bench operating point at ff
   Dummies with drain tied to source closed a loop through ngspice's 1 mohm internal drain and source resistances,
   which made their internal nodes singular, and let DC sweeps converge with up to 28 uA of false current. Each dummy
   now drains into its own tie node, and the bench starts each run with the ring stopped and the PFD outputs given as
   nodesets.

Static offset from the PFD driving the switches
   The PFD's 3-fin outputs drove 40 to 56 fins of switch gate, so the edges were slow and met unequal thresholds, and
   the pump bench read -3.4 ps at tt. Each of up, up_b, dn and dn_b now passes two local inverters of equal size
   inside the pump.

Static offset from proportional kicks
   The unsteered proportional drains swing 0.2 to 0.4 V and kicked the shared mirror gates, which raised the integral
   DN current during the pulse and gave 2.5 ps at tt. The proportional gates now sit behind a pass and 100 fF.

Offset from the switch type
   A PMOS DN switch turns at a different gate voltage than the NMOS UP switch, which gave -1.2 ps at ss where the
   edges are slow. Both integral switches are now NMOS with their sources near ``vctrl``.

Offset at low codes
   Unselected slices kept toggling and stirred about 0.08 fC a cycle into C1, 5 ps at code 0. An unselected slice is
   now cut from ``vctrl`` like the whole pump in standby.

Mismatch at the window bottom
   With one isolation pass for both sides, the sink in lock lost the pass drop that the replica assumed, so the
   mismatch reached 10 to 15% at 0.10 V while the one-sided figure read 0.5%. UP and DN now have separate passes,
   and the ``vpb`` diode takes a quarter of its current from ``vnb`` so the servo trim keeps its range where the
   sinks enter triode.

Leaky slvt switches in the one-sided measurement
   With one side on, the other side's steered current drives the ``vctrl`` copy to a rail, and slvt switches then
   leaked enough at ss for 7% of apparent mismatch at 0.35 V. The integral switches are lvt.

Ripple on vbp (open)
   The 400 MHz ripple on ``vbp`` at the highest code was 0.40 mV at tt, 0.25 mV at ss and 0.60 mV at ff with 1 pF on
   ``vbp``, against the 0.15 mV budget, about twice the first pump's. The proportional drains are not steered, so each
   pulse dumps node charge into ``vbp``. With 2 pF the pump bench read 0.21 mV at tt, 0.13 mV at ss and 0.38 mV at ff
   (spur -41.0 dBc at ff). With the proportional sink made two gates of 346 fins (below, under Mismatch), the pump bench
   reads 0.089 mV at tt, 0.051 mV at ss and 0.158 mV at ff, and the spur -56.6, -64.0 and -48.4 dBc (development runs).
   The likely cause is the sink's larger drain, which now takes about as much charge at each UP pulse as the source's
   drain gives at each DN pulse; that has not been tested apart. ff still misses, and steering the proportional pump is
   the fix still to make.

Damping moved with the band found
   The first loop overshot 32% at ff and not at all at ss (whole transistor loop, 3 ps steps, pump code 1). The
   self-biased product zeta*wn held at 4.1 to 4.6e7 /s at every corner, but wn^2 = I_int*Kc/(N*C1) follows the
   ring's node capacitance, which the band found sets, and C1's spread: wn was 2.5e7 /s at ss (band 0) and 5.9e7 /s
   at ff (band 5). The integral pump now has a 3-bit code from 1 to 8 units that the control logic takes from N and
   the band found, while the proportional current stays fixed.

Peaking at ff once the model took the kick law
   With the ring's gain to ``vbp`` fitted to single kicks (-8.05 GHz/V in band 4 at ff, 13% under the held run's),
   the model bench at ff read 2.01 dB of peaking at N = 16 with three units of integral current, over the 2 dB row,
   and the loop bench at ff (schematic) overshot the 200 ps step by 61 ps and settled in 30 cycles. The table now aims at a two-pole
   zeta of 1.3 with two units as the least, which gives ff's band at N = 16 two units: the transistor loop then
   overshoots by 52 ps and settles in 36 cycles, inside the 40-cycle row but over the 34-cycle design aim. The
   overshoot stays near a quarter of the step at every code. In development runs of the model's step and ``.ac`` on
   the ff fits, changed by hand outside the benches, the overshoot stayed with the ring's bend removed (46 ps with two
   units), which points to the loop's extra poles rather than the kicks' size; that has not been tested apart. No
   change that holds both 34 cycles and 1.8 dB at ff has been found: in the same runs a ``vbp`` capacitor 1.5 and 2
   times larger gave 35 cycles and 1.51 to 1.55 dB.

Loop bench
----------

Reference edges stopped the ff run
   A pulse source's corners, and later a 200 ohm source resistor into the first kit inverter, stopped the whole
   transistor loop at ff with "Timestep too small" at 3 ps steps. The resistor and the gate's input made a node with a
   time constant of about 0.1 ps, on which trap rang. The reference is now a smooth sine-through-tanh source with
   20 ps edges into a kit inverter that stands for the clock driver.

Step run started with the pump unsettled
   The step runs start with ``uic``, and the reworked pump's bias nodes started at zero. They settled over about
   15 ns while the pump drew charge from C1, so at ss the error grew from -200 to -228 ps before the loop turned.
   The runs now start the pump and the bias generator from their joint operating point at the preset ``vctrl``.

Step run started with the proportional source off
   With ``uic`` ngspice starts every node that has no initial condition at 0 V, the supplies included. The pump's
   proportional source gate sits on 100 fF to VDD behind a one-fin pass, so it started a whole supply above its
   operating point and came back over several nanoseconds. In a rerun of the loop bench's ss step deck with more nodes
   saved (schematic), it was still at 0.65 V (against 0.40 V) at the first comparison, the first two DN pulses moved ``vbp`` down instead of up, and the error grew from -200 to -215 ps before
   the loop turned, which the model's first cycles could not follow (43% apart at ss). The step runs now give the
   supplies and every static control an initial condition at its own level.

First error off the step
   The first ``fb`` edge came from a separate divider run, so the ten-cycle check started at -97 ps at ss and
   -338 ps at ff instead of -200 ps. The reference is now placed from the first ``fb`` edge of the same PLL deck with
   the PFD held, and the bench fails unless the first error is within 5 ps of 200 ps.

Dividers and output buffer
--------------------------

First fb edge two VCO cycles early
   ``div2`` toggled on the first VCO edge after release, so the first ``fb`` edge came up to two VCO cycles early. A
   start flag now makes ``q`` rise on the second edge.

Output duty at ss
   A 4-fin driver gave a slow loaded edge and 47.3% duty at ss. A 3-fin predriver and a 9P/8N-fin driver give 50.4 to
   50.6% at every corner.

Model
-----

The ring's answer to a kick bends over
   At tt in band 2, raising ``vbp`` by 20 mV slows the ring by 0.12 GHz while lowering it by 20 mV speeds it up by
   0.22 GHz, and the slowing turns around about 30 mV up. A large DN kick of the proportional pump therefore does
   little, and a linear law put the ring's gain to ``vbp`` 30 to 40% wrong. The model's oscillator carries a bend
   term fitted to kicks of both signs. No design change has been made. With the law fitted to held currents, the loop
   bench's ``model_error_pct`` read 26.7% at tt, 36.2% at ss and 16.8% at ff (development runs); with the band's law
   and the pump's charges from the kick run it reads 1.4%, 2.6% and 2.4% (sign-off run of a clean clone).

The ring settles for nanoseconds after it starts
   At ss, band 4 speeds up by 2.8% over about 2 ns after the ring starts, as the off band-bank plates recover through
   their 100 kohm keepers (0.1 to 0.5% at tt). The fit carries a decaying drift term. This eats into the 5 ns that
   the relock budget gives the ring's restart, so stiffer keepers are the fix to try with the standby work.

Model runs began a supply above their initial conditions
   With ``uic`` every node left out of ``.ic`` starts at 0 V, the supply too. Once C1 and the ``vbp`` capacitor went to
   VDD, the model's phase step, the wake bench's model run and the drift run started ``vctrl`` and ``vbp`` a whole
   supply above their ``.ic``. The loop bench's model step at tt then began at 0.916 V on ``vctrl`` and gave 33
   ``fb`` edges against 62 reference edges (the step deck of a development run with the supply's ``.ic`` taken out).
   The model's deck now sets the supply's own ``.ic``. The cold lock and the relock bench's first lock run without
   ``uic`` and started ``vctrl`` at 0 V, which with C1 on VDD is a full C1. They now start it at VDD, C1 empty. At tt
   and 125 °C the relock with the leakage reversed then takes 49.9 ns instead of 47.4, one reference cycle more,
   which the same run started at 0 V gives back (relock bench, development runs).

The dividers' operating point fails at ff
   The dividers' dynamic nodes have no DC solution at ff, so the model bench starts their latency run from zero with
   the reset held.

Logic
-----

fb counter too slow for the fastest fb
   The flow holds ``fb_clk`` to 340 ps, the fastest band at ff (23.38 GHz) divided by the least ratio of 8. The 8-bit
   increment and Gray encode in one ``fb`` cycle, after a flop with an asynchronous clear (96 ps clock to output),
   missed setup at the slow corner by 7.6 ps, and by 164 ps with the platform's half-adder map (development runs of the
   flow). The carry out of the low four bits is now registered one edge ahead, and the flow leaves the adder map out,
   which gives +40.3 ps (sign-off run of a clean clone of e8b6475).

Planted fast-corner fault not caught (open)
   With the flow's repair given the slow corner alone, the routed block still held +15.77 ps of hold slack at the fast
   corner, against +24.71 ps with both (sign-off run of a clean clone of e8b6475 and its planted fault). The tightest hold paths are the register-bus inputs, whose clock latency and
   hold buffers shrink in step from the slow to the fast Liberty corner, so buffers sized at slow still hold at fast.
   The fault stays as a listed miss.


vlnggen named the library after a hidden file
   vlnggen names the library after its one ``.v`` argument. With only ``.sv`` sources it wrote a file called ``.so``
   and exited 0. The wrapper is now copied in as ``pll_ctrl.v`` and built with ``-sv``, and the build is judged by
   whether the library exists.

d_source dropped early changes
   ngspice 45's d_source dropped a change at 100 ps and refused a file with repeated times. Reset is now asserted at
   1 ns, and changes at one time are merged into one line.

Reset from time zero was not seen
   A reset held low from time zero has no falling edge, so the asynchronous reset only took effect at the first
   clock edge, and the first reset test counted 23 unknown bits. The testbench now asserts ``rst_n`` as an edge after
   every input is driven.

A fourth count on every search
   The search counted each of the three bits and then counted the band found a fourth time to check it against the
   calibration bounds, so the search took 770 ns of the 960 ns cold-lock budget, which gives it 570 ns. The band found
   is the last band kept with its lower bits clear, which is exactly the band that the step keeping it counted, so
   that count is now the one checked. Only band 0 is never counted by a step, so a search that keeps no bit still
   counts it. With the fits of the last sign-off run, the model's cold lock fell from 1134 to 939 ns at tt and from
   1036 to 846 ns at ff (development runs). At ss, where 6.4 GHz lies in band 0, it stays at 1096 ns.

Count window started too early
   With the search's count starting 2 cycles after the dividers' release, the three-flop sampler read 63 for an
   ``fb`` exactly on target. The count now starts 5 cycles after the release.

Pump code of a refused last bit
   When the last step of the search refused its bit, the sequencer loaded the pump code of the band it had just
   refused, because ``band`` still held the trial bit on the edge at which the search ended. The N = 16 cases never
   showed it, since bands 2 and 3 share code 2 there. At N = 8 a search that ends on band 6 loaded band 7's code 1
   instead of 2 (logic cases ``centre_106_n8`` and ``crossed_56_n8``, development runs on the model). The code is now
   looked up for the band that the last count leaves.

Standby and relock
------------------

Standby run's operating point failed on a pump variant
   With the planted ``prop_legs`` patch the standby run at ff and 125 °C stopped with "Transient solution failed" at
   its operating point, which rests on an ``.ic`` of ``vctrl`` alone, so the model bench exited at ff and the fault
   went unjudged (sign-off run of a clean clone of a63763f; the deck run again by hand with gmin and source stepping
   failed the same way). The standby and relock runs now make a bench of their own, ``relock``, which runs at 125 °C
   only, and the model bench keeps only the ring's restart run. With the patch applied to a copy, the model bench at
   ff now runs through and reads 3.88 dB of peaking (development run through ``signoff sim``). The standby deck's
   start itself was not changed. Run again by hand on the patched pump at ff and 125 °C with the ff fits of that
   development run, it converged, so the stop was not reproduced.

The relock budget left out the logic's latency
   The architecture's relock budget (restart 5, reconnect 2.5, settling 80 and an 8-cycle count of 20 ns) has no room
   for the controller itself. The pin's synchronizer and the first wake step take 6.25 ns, and the ``fb`` sampler and
   the lock flop add 10 ns before an 8-cycle count can end, so a perfect loop locks 38.75 ns after the pin falls
   against the 27.5 ns that the budget gives (logic bench case ``standby_wake``, model at tt). No design change was
   made, since the whole relock is 47 to 50 ns against the 150 ns row (model bench at 125 °C).

Standby power over its budget (open at ff)
   With the ring stopped, the PFD held and the dividers reset, the IP drew 0.536, 0.371 and 0.962 mW at tt, ss and ff
   and 125 °C against the architecture's 0.5 mW for the bias alone (sign-off run of a clean clone of 27af9bc). Each
   band-bank plate keeper returned to VDD, so every slice that was switched on drew 7 uA through it, running or
   stopped, and the pump's reference, servo, replica, ``vctrl`` buffer and steered integral current stayed on. The
   keepers now return to decoded keep levels and the pump parks with ``isolate`` (the entries below), which gives
   0.376, 0.273 and 0.600 mW (``relock`` bench at 125 °C, development runs of 6e8d893). At ff the bias alone draws
   0.532 mW, so the miss stands there. The stopped ring's ``out_n`` sink and the output buffer's stop path through its input pair
   add 51 and 39 uA at ff and have not been changed.

Keepers returned to decoded levels
   The seven keep levels come from one complementary gate each in ``spice/ring.sp``, high exactly while the slice is
   off, and all six banks share them. With one-fin pull-ups the off plates of six banks recovered through several
   series kohm after a restart, and the ring's drift took 1.26 ns to decay instead of 0.80 (ff, band 4, 125 °C,
   restart run by hand). With 16, 12 and 8 fins by stack depth the ring bench's operating point failed at tt in band
   5, while 8 fins everywhere converged in every band at tt, ss and ff, so every pull-up has 8 fins.

Pump copy tied to vctrl leaked from C1
   The first idle state tied ``vctrl_copy`` to ``vctrl``, since the isolation passes leak unless their pump side sits
   at ``vctrl``. The stopped buffer's slvt mirror then drew 0.41 uA out of C1 at ff and 125 °C (86 mV of droop in 5 us,
   development run of the standby deck). The copy is now tied to ``vbp``, which the bias holds at ``vctrl`` within a
   few mV, and the pump's leakage on ``vctrl`` is 0.03 to 0.04 nA.

Parked pump took 20 to 50 ns to wake
   With every bias node dropped to its rail, one unit took 10 ns (tt) to 20 ns (ss) to bring ``vnb`` and its 300 fF
   back, and the servo needed about 20 ns to bring the trim gate up from ground. ``vctrl_copy`` fell to 0.09 V on
   the way, while the sinks came back before the sources (standby and wake by hand, 125 °C). The trim gate is now held
   behind a pass, and a boost branch lands ``vnb`` and ``vpb`` in the first few ns.

Boost branches glitched when they let go
   Boosting ``vnb`` with a copy and a diode on separate switches moved it 3.6 to 4.7 mV at ff when the window closed,
   since the two switches turned off at different thresholds. Feeding the ``vpb`` boost from ``vnb`` alone landed
   ``vpb`` 14 mV low at tt, because the trim carries about 1.6 of the diode's 3 units there, not 2. Each boost is now
   a balanced copy of its branch (the ``vpb`` one with a copy of the trim on the held gate) behind a single switch.
   Letting the branches go at the end of the window still couples about 2 mV into the trim gate and ``vpb`` at ff
   through the trim copy's drain, which is back within 3 mV before the first comparison.

Held trim gate drifted behind an rvt pass
   With an rvt pass between the servo and the held trim gate, the gate moved 3.4 mV in 5 us at tt and 125 °C, about 7%
   of the trim current. An SRAM-threshold pass (10.5 kohm on, 32 pA off at tt) gives -0.33 mV at tt, -0.18 mV at ss
   and -0.57 mV at ff (``relock`` bench at 125 °C).

Pump devices added for one operating point broke another
   The relock bench's pump fit found no operating point at ff and -40 °C. A PMOS beside the servo's held-gate pass
   and pull-offs on the middles of the parked boost stacks were added for it, but the fit still failed with them
   (development runs of the relock bench at ff and -40 °C with and without them), and with them the loop bench's
   pump and bias operating point failed at ff, where it converged without. They were taken out. The relock bench
   runs at 125 °C in sign-off, where its fit converges at every corner; at -40 °C the standby deck alone was run by
   hand, with ``rshunt=1e10``.

Mismatch seed without an operating point
   After the pump's idle state added devices, one seed of the mismatch bench's offset decks at ff (seed 2) found no
   operating point: Newton, gmin stepping and source stepping all failed, and a change of one device's random
   threshold by 30 mV elsewhere in the pump decided it. Seed 9 failed the same way, and seed 19 converged only by
   source stepping, to a state whose run stopped at 53 ps on "Timestep too small". A hint for the lock window's
   verdict latch and other tolerances did not help, and a 10 ohm strap between the source and drain of the lock
   window's ramp capacitor (the one device whose source and drain share a node, named in ngspice's singular-matrix
   warnings) mended seed 19 but not seed 2, so it was left out. Leaving out Newton's first try (ngspice's
   ``noopiter``) converged in all three, by hand. A deck that stops either way now runs once more like that. Seed
   20 (the nominal one) then failed that way as well; it converged with the strap, and without it when gmin stepping
   also takes 100 steps (``gminsteps=100``), which seed 2 in turn did not, so a deck that still stops runs a third
   time with both options. Each try is the same deck, so any answer is an operating point of it. The ramp
   capacitor's strap stays a candidate for the lock window's next redraw.

Pump and bias operating point failed with doubled wire loads at ff
   With ``cwire`` at 0.30 fF the ripple bench at ff stopped in its first deck, the pump's and the bias generator's
   operating point at the lock ``vctrl`` ("Transient op failed", ``nan`` on ``vbp``; ``make wireloads`` run of
   2afa6a7). The loop bench builds the same deck. Neither ``noopiter``, a larger ``gmin`` nor gear integration found
   it, while ``rshunt=1e10`` did, at 0.2514 V on ``vbp``; the pump's parked boost branches hold nodes that reach
   their rails only through off devices at -40 °C. The deck now runs once more with ``rshunt`` when it fails, as the
   pump's sweeps already did; the state only starts the loop's runs, and the shunts draw tens of pA.

The prop_legs fault went uncaught on a stopped kick deck
   In the ``make signoff`` run of a clean clone of 3abbfad the ``prop_legs`` fault raised the peaking bench to 2.89 dB
   at tt and 2.8 dB at ss, but at ff its kick deck, with the fault's half-sized proportional legs, found no operating
   point, so the row had no value at ff and signoff counted the fault as not caught. The kick deck is the mismatch
   offset deck's circuit with the ring added, and ``noopiter`` ran it by hand. The kick deck now takes the same tries
   as the mismatch decks (``spice.run_with_op_tries``), and with the fault applied the peaking bench at ff now reads
   3.627 dB on its second try (development run of 4498197 with the patch).

Wake delay stopped the simulator
   The wake delay's RC and inverters, first drawn without wire loads, ended runs with "Timestep too small" on nodes
   elsewhere in the pump. With a ``cwire`` load on every new node the delay alone runs, but a wake at steps of 0.2 to
   1 ns still stops, so ``bench/pump_wake.sp`` takes steps of 10 ps over its 160 ns.

The leakage budget does not protect relock
   The architecture allows 17 nA of leakage on ``vctrl`` at 125 °C. At ff and 125 °C, 17 nA gives a 3.5 mV droop
   over 5 us and about 2% of frequency error at wake, and the model then relocks in 135 to 150 ns, or 160 ns with the
   ring's phase one output period late at the release (by-hand relock runs on the model bench's ff fits at 125 °C).
   The measured leakage is 0.31 to 0.34 nA, so the row holds with a wide margin, but the budget should be derived
   again from the relock model.

The model starts its dividers' count late after a release (open)
   The oscillator holds the divided phase at -latency·f/N while ``divrst`` is high, so the model's first ``fb`` edge
   comes N output periods and the latency after the release. The transistor ``div2`` starts on the first output edge
   after the release, which came 113 ps later rather than a whole 156 ps period. In the wake run at tt the model's
   first phase error was 112.4 ps against the transistors' 65.5 ps (``make wake``, schematic against model). The fix
   is to keep the ring's phase running while ``divrst`` is high and start the count on the next whole ring cycle. Until
   then the model's wake is the worst case over the ring's phase, which costs up to 7.5 ns of relock at ff and 125 °C.

Wake bench pins glitched at time zero
   With ``uic`` the inner nodes of the kit inverters that drive the wake bench's control pins start at 0 V, so every
   pin crossed half the supply for about 6 ps at the start, and the first wake run failed its own pin check. The bench
   now leaves out pin crossings in the first 50 ps. The glitch moved ``vctrl`` by 40 uV.

Long logic cases ran out of memory
   With every vector saved, the 100-cycle standby case went past 1.5 GB. The logic bench now saves only the
   reference, which it needs, and reads the logic's outputs from its own trace.

Mismatch
--------

The lock window's load skewed the pump's switches
   Without mismatch the static phase offset was 4.1 to 4.8 ps against the 2 ps budget (mismatch bench's nominal seed),
   because the lock window loads ``up`` and ``dn`` but not ``up_b`` and ``dn_b``, so each switch drive was skewed
   against its complement. The top level now gives ``up_b`` and ``dn_b`` the window's two input gates turned over
   (``lockwin_load`` in ``spice/pll.sp``): a NAND where the window has its NOR and a NOR with swapped stacks where it
   has its NAND, so each complementary input drives the same fins with the same swing and draws no static current. The
   nominal offset is now -0.30 ps at tt, -0.98 ps at ss and -0.54 ps at ff (mismatch bench, development runs). The model
   bench's kick run and PFD fit build the PFD and the window without the top level, so they do not carry the load yet,
   and the pump bench has neither the window nor its load.

Pump offset under mismatch
   With 12 mV at one fin over sqrt(fins) the static offset had a sigma of 7.6 to 15.7 ps against the 2 ps budget (review
   R9, sign-off run of a clean clone of a63763f). Runs with offsets on one group of devices at a time (10 seeds at tt)
   gave the replica's one-unit 8-fin sink 7.8 ps, the integral sinks 5.8 ps, the replica's source 3.6 ps and every other
   group run 1.5 ps or less. The sinks run near weak inversion to keep headroom at the window bottom, so only area helps
   them, and the replica's error reaches every code in full while the slices' errors average over the code (eight units
   at ss). Every sink is now two gates in series at twice the fins of one, at the same current density, and the replica
   is four units built as slice bit2. The sigma is now 4.86 ps at tt, 6.55 ps at ss and 3.45 ps at ff, the least margin
   to the lock window 18.9 ps (ss), and the worst spur at each seed's own offset -41.65 dBc (ff) (mismatch bench, 20
   seeds, development runs). The replica draws three units more, about 28 uA at tt by ratio. The 2 ps budget is still
   missed (``doc/attempts.rst``).

Proportional sink on a two-gate reference
   With only the ``vnb`` diode and the integral sinks made two gates, the one-gate proportional sink on ``vnb`` drew
   9.6% more than the proportional source at tt (pump I-V bench, 1.3% before), since a stack and a single gate of the
   same ratio part by a few percent in current at the same gate voltage. A one-gate diode of its own still left 4.3%
   over the window, because the source follows the two-gate replica. The proportional sink is now two gates of 346 fins,
   and UP and DN agree within 1.7% over the window at tt and 1.5% at ss.

Offset read on one side of zero skew
   The mismatch bench drew its line through an aligned and a late cycle, but the charge a cycle bends at zero skew,
   where the leading pulse changes from UP to DN, so an offset with ``fb`` early was read on the UP current's slope.
   Seed 18 at tt read -17.4 ps where ``fb`` held there still moved 0.17 fC a cycle, and its offset was -24.0 ps. With
   both sides read and the window's load balanced, the pump of the sign-off run of a63763f left 5.4 ps to the lock
   window at ff (development run), not 18.95 ps. The bench now moves ``fb`` 30 ps each way, takes the zero on its own
   side, and holds the seed with the most 400 MHz current into ``vbp`` at its offset, which fails the run if the charge
   there is more than 1 ps from lock.

Output duty under mismatch (open)
   The output buffer's duty cycle has a sigma of 2.1 to 2.5% (mismatch bench, 20 seeds), 92% of it from the two
   amplifiers' 2-fin input pairs and mirror loads. Meeting 48 to 52% at three sigma needs about 0.67%, which is about
   11 times the fins on those eight devices and would load the ring. A duty-cycle corrector is the alternative.

Charge tolerance above a fin's charge
   ngspice's default ``chgtol`` of 10 fC lies far above the charge on a fin or a 0.15 fF wire load, so in the first
   offset runs the largest step alone set the accuracy, and the offset moved by 0.24 ps between 1 and 2 ps steps.
   With ``chgtol=1e-18`` runs with 1 to 10 ps steps agree with a 0.5 ps run within 0.01 ps.

Supply ripple
-------------

The ring followed the supply
   With C1 and the ``vbp`` capacitor returned to ground, 20 mV peak to peak of 10 MHz on the supply spread the
   output's periods over 16.2 ps peak to peak at tt against the 1 ps stretch row (``ripple`` bench, sign-off run of a
   clean clone of a63763f), because the supply appeared across the PMOS loads' gates as if ``vctrl`` had moved. C1,
   the ``vbp`` capacitor and the ``vctrl`` copy's capacitor now return to VDD. The oscillator's static sensitivity
   with VDD - ``vctrl`` held is -0.0126 %/% at tt, -0.0522 %/% at ss and +0.0339 %/% at ff, and the ripple bench
   reads 0.285 ps (tt), 0.438 ps (ss) and 0.532 ps (ff) (sign-off run of a clean clone of 27af9bc, schematic). Before
   the pump's matched sinks the same bench read 0.331, 0.463 and 0.469 ps, and 0.304 ps at ss without the ripple, so
   the ripple added 0.16 ps there (development runs).

Ripple bench stopped at ss and ff
   The bench refused its windows at ss and ff as unsettled (same sign-off run). It started the loop from the band
   search's ``vctrl``, which lies 0.4 mV (tt) to 1.0 mV (ss) from the whole PLL's lock value, and the loop's slow pole
   takes that up with a time constant of about 30 reference cycles. From there the phase error at ss still moved by
   12 ps from the 8th to the 25th reference cycle (development run of the returned design with 2 ps steps). The bench
   now holds the PFD for 14 ns, moves ``vctrl`` to where the held ring gives 6.4 GHz and ``vbp`` and ``vbn`` to where
   the running ring leaves them, and starts the loop there with the ripple on. It takes the window once the phase
   error and each reference cycle's mean period repeat over one ripple period, and runs 2 more reference cycles at a
   time, up to 30, until they do. Every corner settled after 6 cycles in development runs before the pump's matched
   sinks, and after 20 (tt), 18 (ss) and 22 (ff) cycles with them (sign-off run of a clean clone of 27af9bc).

Planted fault no longer applied
   The sign-off run of a clean clone of 27af9bc could not plant ``prop_legs``: its patch still named the one-gate
   proportional sink of 173 fins, which the pump's matched sinks had replaced by two gates of 346, so ``patch``
   refused its hunk and the fault counted as not caught. The patch now halves the two sink gates (346 to 173 fins)
   and the two source gates (173 to 86 fins), as it halved them before. A planted fault must be written again
   whenever the block it patches changes.

CI over its time
   CI took 74 minutes on 8 cores against the 45 that it must keep inside (clean clone of 000798d), with the model bench
   run twice a corner until the relock bench took its 125 °C runs, and the ripple bench 23 to 26 minutes a corner at 3
   ps steps. The benches now print the CPU minutes of each part, ``prop_legs`` reruns the short ``peaking`` bench, the
   relock bench fits only the bands its search reaches and the ring bench's runs end at 20 ns. The ripple bench,
   however, now reads its window at 0.78 ps, 200 steps a 6.4 GHz cycle as a jitter reading needs, over a whole ripple
   period, and takes 38 to 43 CPU minutes a corner (sign-off run of a clean clone of 27af9bc), and signoff starts the
   benches in the order of the rows that read them, so the ripple bench, whose stretch row comes late in the locked
   limits, starts about 23 minutes into the run. CI is still over its time (``signoff/pending``).

Tuning sweep stopped at band 0
   The tuning deck stopped with "Timestep too small" on ``vctrl`` in band 0 at 0.325 V with a largest step of 2.6 ps
   at tt and of 1.5 ps at ff, and ran at 1.0 and 1.57 ps, so the stop is numerical. The deck now keeps the ring bench's
   1 ps cap and settles for 2.5 ns, so each corner stays inside the runner's 30 minutes.

Noise estimate
--------------

Bias generator noise over its share (open)
   The replica amplifier's noise is about 13 nV/sqrt(Hz) referred to ``vctrl``, about 320 Hz/sqrt(Hz) through the
   ring's gain, which alone is about 2.4 ps at tt against the 0.8 ps share of pumps and bias. More current in the
   amplifier's input pair and loads, or filtering of ``vbn`` and ``vbp`` inside the loop, is the fix still to make.
   The jitter row is met (model estimate).

Run gate adds noise on the tail bias (open)
   The 4+4-fin gate between ``vbn`` and the ring's tails is about 2 kohm and adds about 6 nV/sqrt(Hz) on every tail
   gate, which raises the tt pumps-and-bias line from 2.40 to 3.05 ps. A much wider gate is the fix, since it carries
   no DC current.

Ring over its jitter share (open)
   The ring gives 1.85 ps at tt and 2.2 ps at ss against its 1.5 ps share. Its noise is white and comes from the pair,
   tail and loads on a node charge of only 9.5 fC. More node capacitance with proportionally more current buys about
   3 dB for each doubling of ring power.

Ring kicks read as not linear at 125 C
   Sign-off then ran the model bench at 125 C at every corner for the relock row. At tt and ff devices the jitter
   estimate stopped there, because the ring's phase shift per unit charge from kicks of the two sizes on a stage
   output seemed to differ by 117% at tt and 6% at ff (sign-off run of a clean clone of 5218ef3). Two faults in the
   measurement, not the ring, gave this. The ring's bias settles with a time constant of about 1.5 ns at 125 C, and
   the period was read from 1.5 to 3.5 ns, 1.3% off the settled period at ff, so each repeated kick landed up to
   0.39 rad away from the kick it repeats. At tt one repeat crossed the end of the cycle, and the phase difference
   between the two kicks was taken as -6.17 rad instead of +0.11 rad. The difference is now wrapped into one
   half-cycle either side, the first kick waits until 8 ns, and the period is read from 6 to 9 ns and must agree
   between the halves of that window within 0.05%. On the same sign-off runs' fits (``--fits``, development runs)
   the estimate then runs through at 125 C: 3.84 ps at tt and 3.13 ps at ff.

Doubled wire loads and crossings
--------------------------------

These were found by ``make wireloads`` (``doc/wire_loads.rst``), ``make crossings`` (``doc/crossings.rst``) and the
crossing runs that followed them. Each that is still open stands in ``signoff/pending``.

Ripple bench short of one ring period at tt
   In the make signoff run of a clean clone of 3abbfad, on an otherwise idle machine, the ripple bench at tt stopped
   with "638 periods in the window, 639 needed" and ``supply_ripple`` had no figure at tt. The window of 640 output
   periods is placed half a period from the output's edges and also reads the ring's period, but the ring's edges
   lead the output's by the output buffer's delay: one fell 1.2 ps before the window's start, and with the phase
   lagging at the end the window held 639 of the ring's edges. The bench now asks for one period fewer, which any
   window of whole periods holds in lock. Read again from that run's waveform, the output's period spreads by
   0.287 ps and the ring's by 0.155 ps over 639 and 638 periods.

Tail kicks read as not linear with the passives low
   With ss devices and the passives 20% low, the model bench's jitter estimate stopped because the ring's phase
   step per unit charge from a tail kick and from its repeat at twice the charge differed by 11.6%, over the 5%
   that the estimate allows (``make crossings`` run of 3abbfad). At ss itself it read 4.6%, close to the limit
   (``make signoff`` run of a clean clone of 3abbfad). The growth was the same sign at every repeat (8 to 21%), so it
   was the ring's own second-order answer, not the reading: 0.25 fC is an eighth of the tail node's charge swing
   of about 2 fC and the repeat a quarter. The tail kicks are now 0.125 fC. On the kick deck alone from those runs'
   headers and cells (development runs of the ss and tt corners, ff and ss with the passives low) the growth reads
   4.7% with the passives low, 2.5% at ss, 1.1% at tt and 0.6% at ff, and the tail's ISF rms at ss rose from 0.0508
   to 0.0529 as its small-kick limit is neared. The tail's ISF rms is about a twentieth of the output node's, so the
   ring's jitter line moves little. The repeats fall a quarter cycle apart and the tail's ISF is mostly a second
   harmonic, so with the passives low all four repeats landed near its zeros, where a small change is a large part
   of the value; the check was left as it is.

Runts on fb with doubled wire loads
   ``divm``'s output register pulled ``fb_b`` down from each clock edge until ``eval3`` had fallen, since ``eval3``
   is precharged high while the clock is low. So ``fb`` carried a runt at each ``div2`` edge, and with 0.30 fF on
   every net ``eval3`` fell in 21 ps instead of 16 ps at ss and the runts reached 0.42 V against the PFD's 0.33 V
   threshold. The PFD counted them and the loop bench lost lock. The pull-down of ``fb_b`` now has a third device at
   its foot, driven by ``master3`` inverted, so ``fb_b`` can fall only when the sampled count has ended, whatever the
   order of the clock edge and ``eval3``'s fall. At the foot it shares no charge with ``fb_b`` when the clock rises.
   ``bench/divm_levels.sp`` (``python3 -m baize.divm``, development runs of 1fc4226 at tt, ss and ff, every N at
   both loads) puts at most 20.9 mV on ``fb`` while it is low, in the first cycle after the release (ss, 0.30 fF;
   under 1 mV after it), and at most 2.2 mV of droop while it is high. The old register gave 240 to 270 mV at ss
   with 0.30 fF in a first version of that bench. The clock-to-``fb`` delay grew from 24.2 to 26.9 ps there.

Lock window moves with its wire load
   The window's ramp was 60 kohm into its own wire loads and the sense gate, so doubling the wire load moved the
   threshold from 41, 39 and 35 ps (tt, ss, ff, UP first) to 55, 61 and 45 ps, and from 47 to 65 ps with ss
   devices at 0.665 V and -40 °C (the model bench's fit, widened to 10 to 100 ps, development runs of the
   schematic). The ramp now charges a 47-fin PMOS gate through 3 kohm and its two switches, at two fins each, and
   ``Cstop`` is 1.5 fF. The fit then reads 37, 37 and 35 ps at 0.15 fF and 41, 41 and 37 ps at 0.30 fF, and 41 and
   45 ps at the cold crossing, with UP or DN first alike (development runs of ad00ad1).

Lock window widened when cold
   With ss devices at 0.665 V and -40 °C the stop delay is 9 ps shorter than at 125 °C (41 against 50 ps), while a
   ramp through an ideal resistor into wire loads keeps its time, so the threshold rose to 47 ps (52 ps before the
   pump's matched sinks). The ramp's time now comes mostly from its switches, which speed up in the cold as the
   stop does, and the threshold there is 41 ps at 0.15 fF and 45 ps at 0.30 fF.

Lock window ramp behind a resistor
   The first mend kept a 20 kohm resistor ahead of a 32-fin PMOS gate. The threshold moved by only 6 to 8 ps with
   the load, but it read 57 ps at tt and 45 ps at ss, because the ramp then grew 12% from tt to ss while the stop
   delay grew 63%. The resistor is now 3 kohm, so the switches set most of the ramp's time.

Lock window fit stopped at ff on its step
   With the sweep widened to 10 to 100 ps, the fit's run at ff stopped with "Timestep too small" at a reference
   inverter's input, at a different time in each run, with or without the matched load and with the old PFD too. A
   2 ps largest step runs through where 4 ps did not, at about 2.5 CPU minutes more a fit.

PFD bench stopped at the cold crossing
   ``bench/pfd_reset.sp`` stopped with "Timestep too small" at the lock window's supply with ss devices at 0.665 V
   and -40 °C and 0.30 fF. With ``chgtol=1e-18`` it runs through, so the PFD and lock-window benches and the fit's
   deck now set it.

PFD reset pulse grew with its wire load
   The reset delay was four one-fin rvt inverters with a wire load on each node, so the UP pulse in lock grew from
   49.5 to 68.5 ps at tt and from 68.1 to 96.0 ps at ss when the load doubled, past the 60 and 80 ps budgets, and
   the ``vbp`` ripple followed the pulse. Four stages of three fins still moved it by 11 ps at tt and 16 ps at ss,
   since the flip-flops' reset devices, the reset gate and the reset driver carried 7 to 10 ps of it. The delay is
   now two stages of two rvt gates in series (4 and 15 fins), with a 6-fin reset gate, an 8-fin reset pull-up and
   4-fin reset devices in the flip-flops. ``bench/pfd_reset.sp`` gives 50.3 and 55.3 ps at tt, 68.6 and 76.0 ps at
   ss and 38.7 and 42.1 ps at ff (0.15 and 0.30 fF, development runs of ad00ad1). At ss that is at least three times
   the pump's slowest switch-on time from its input, 22.1 and 23.5 ps (``bench/pump_pulse.sp``), so 66.2 and 70.4 ps.

Benches chose the band by their own rule
   With ss devices at 0.665 V and -40 C, band 0 gave 5.61 GHz at the 0.212 V preset in the study's runs, a count of
   56 against the 58 that keeps a bit. The controller keeps band 0 there, since it keeps no bit and 56 lies inside
   its 48 to 102 check, but the model and loop benches took the slowest band that reached the keep count and found
   none. Every bench that chooses a band now runs ``pll_ctrl``'s own search from ``baize/band_search.py``, which
   refuses plainly where the controller would raise ``cal_fail``. On the present design the loop bench's oscillator
   reads band 0 at 5.54 GHz there, a count of 55, where the old rule finds no band, and the bench now takes band 0
   and runs the whole transistor loop (development run of 71d980c). The sampled count is the whole number of ``fb``
   periods in the window or one more, by ``fb``'s phase, and the search takes the whole number, so a step one
   count from turning is now named in the bench's output. With ss devices at 0.735 V and
   -40 C band 1 counts 57 at N = 16, so the model's ``.ac`` takes band 0 while its cold lock, which runs
   ``pll_ctrl``, ended on band 1 (development run of 4980e50). At tt band 3 counts 57 at N = 14.

Loop bench's oscillator too short for the band counted first
   Once the loop bench ran the bands that ``pll_ctrl``'s search counts, its first run was band 4, and with ss devices
   at -40 C that band gave 2.3 GHz, two rising edges in the 1 ns over which the oscillator run reads its frequency,
   so the bench stopped (development run of 642151f). Band 4 is near 2.7 GHz at the ss corner too. A run with fewer
   than four edges in its reading is now made again with the reading twice as long, up to three times.

Pump bench gain run too short when cold
   The pump bench counted 13 edges between 2.5 and 5 ns, which needs 4.8 GHz, and band 0 at 0.235 V is slower with
   ss devices at -40 C, so the bench stopped. Each of its ring runs now pauses at its old length, counts its rising
   crossings and runs on a reference cycle at a time until it holds those it measures, up to 40 ns. There the gain
   run to ``vctrl`` ran to 7.5 ns, and the operating-point run, whose 51 crossings after 5 ns need 5.1 GHz, read
   5.19 GHz.

Band 7 fit stops on its time step
   With ff devices and the passives 20% high, the model bench's band 7 ring run stopped with "Timestep too small" at
   ``vbp`` 0.66 ns in, under trap with a 4 ps largest step, in the study's runs. A ring run that stops on its time
   step now runs again at half the step, up to twice, and prints the step it ran at. On the present design band 7
   ran through at 4 ps at that crossing (development run of 5717cfe).

Lock window's fit stops on its time step at ff with the passives high (open)
   With ff devices and the passives 20% high, the model bench stops in the lock window's fit with "Timestep too
   small" 6.69 ns in, at the node between the fit's 200 ohm clock resistor and its kit inverter
   (``ref_late_in``), under its 4 ps largest step (development run of 5717cfe). The loop bench once stopped on a
   node of the same kind at ff (R20). The fit now runs at a 2 ps largest step, which ran through at ff (see "Lock
   window fit stopped at ff on its step"), but it has not been run again at this crossing. The peaking bench,
   which leaves that fit out, runs through at that crossing.

Jitter kicks did not wait for the ring when cold at the high supply
   With ss devices at 0.735 V and -40 C, the ring's period still moved by 0.067% between 6 and 9 ns, over the
   0.05% that the kicks need, and the estimate stopped. The period is now read again 16 periods later, with the
   first kick moved as far, until it holds, up to 160 periods. There it took 16 periods.

Dividers' noise run without an operating point
   At the same crossing the noise estimate's run of the dividers and the PFD found no operating point, with
   trouble at the clock's 200 ohm input node (``clock_in``). The run then started again under ``uic``. The clock
   now starts low and flat instead of at half supply, so the deck has one start at every corner and the rerun is
   gone.

Pump sweeps without an operating point when cold
   With ss devices at 0.665 V and -40 C, and at the ff corner itself (16 of the 24 sweeps, ``make wireloads`` runs of
   ab55dd8), the pump fit's DC sweeps found no operating point and ran again with ``rshunt``. That cost about 10 CPU
   minutes in each of the loop, model and peaking benches at ff. The failure is in the pump, not the bias: with ff
   devices at -40 C the pump alone, ``vbn`` held by a source, has no operating point by any of ngspice's methods,
   while it converges at 27 C and the bias generator alone converges at once. A nodeset from the bias generator's own
   operating point did not help. The deck now sets ``rshunt`` at 10 Gohm from the start, which gives every node a
   path to ground and moves no fitted pump current by more than 0.02% at tt and ss. The sweeps below the top code
   now span only two 5 mV points either side of the preset ``vctrl``, where the fit reads them.

Decks run again on a solver stop
   The pump and bias state of the step runs, the kick deck, the mismatch decks and the ring fits each ran a second
   time when ngspice stopped (``rshunt`` added, gmin stepping forced, or half the step). The state deck now carries
   ``rshunt`` from the start, as the step runs it starts already do. The mismatch decks carry ``.nodeset`` lines from
   the bias generator's own operating point at their ``vctrl``, on the seed's netlist. The kick deck and the ring
   fits run as drawn, since the stops they answered do not occur on the present netlists. No bench runs a deck again
   for want of an operating point.

Cold lock at nominal supply and passives (open)
   The model's cold-lock deck sets the supply to 0.7 V and ``rscale`` and ``cscale`` to 1 and reads no corner header,
   so the supply, C1 and the preset tap are nominal in the cold lock at every corner. The model's other runs take the corner's passives.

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

Ripple window's step read over its limit
   In the CI run of a clean clone of 6e91b71 the ripple bench at ss refused its own run, reading the window's
   largest step as 0.780 ps against 0.78 ps. The times come back from ngspice's printed vectors with ten digits,
   which leaves about 1e-5 of a 0.78 ps step at 50 ns, while the check allowed 1e-6. It now allows 1e-4 (0.08 fs).

Step run's parts ending early
   The loop bench's paused step run first gave each part's stop time through SPICE's six-digit form, so a part could
   end up to 0.5 ps before the cycle it was to read, and a 0.5 ps run stopped on it at its 40th cycle. The stops now
   go with nine digits, and a part may end within 1 ps of its reading's end.

