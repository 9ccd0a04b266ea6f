Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and who were given only the
requirements and the plan. They worked concrete cases by hand and reported only faults they could show. A second
reading of the plan and the specification, again with no simulation, added R13 to R15, and R16 was found while
sizing the loop. R17 to R24 come from the review of the first transistor loop, which read every netlist, the benches,
the loop bench's code and the sign-off logs, and ran the whole transistor loop at tt, ss and ff. R25 to R29 come from a
reviewer who was given the specification, the architecture and the plan for the control logic and the model before
either was built, and who worked concrete cases through it. M1 to M10 come from the review of the finished loop
with its logic, model, flow, standby controller and datasheet, which read the netlists, benches, pending list and
sign-off logs, ran CI in a clean clone and ran four measurements outside CI. M7 is repaired only in part (standby power at ff), and budgets that M3's and M8's runs miss stand in ``signoff/pending`` as ``wire_loads_*`` and ``crossing_*``. T1 to T8 come from the review of the signed loop and U1 to U7 from the review of the wire-load work, each of which read the netlists, benches and logs of a clean-clone CI run and ran checks outside CI. T5, T8, U1, U3 and U7 are below; the others stand in ``signoff/pending`` until they are repaired. Each fault below is fixed in the plan or in the circuits,
and each names the test or run that covers it. Where that test or run is not built yet, it is named all the same and
stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - Pump sizing left out the detector's 1/2π. A 5 to 20 uA pump gives ζ·fn of 3.3 MHz at N = 16, a bandwidth
       under 10 MHz and 55 cycles to settle a 200 ps step.
     - high
     - Pumps sized from ζ·fn = x·y·f_ref/8π: x·y = 0.75 at N = 8 and 0.42 at N = 16, an integral pump of 30 to
       60 uA, C1 from fn² = I_cp·K_V/(2π·N·C1) with the measured K_V.
     - ``loop`` bench settling at tt; model ``.ac`` over N = 8 to 16 (``model`` bench)
   * - R2
     - A 16-cycle count with its threshold at 16 keeps the band one step too fast, so ``vctrl`` rails with no
       ``cal_fail``.
     - high
     - Count 64 reference cycles and keep a bit at 58 (64/√q). The band found is within half a step of the target,
       and each band tunes 15% either side of its preset point.
     - logic bench cases at 1.00, 1.04, 1.06 and 1.26 of the target (``tests/cases/logic/centre_*.toml``); model
       cold lock at ss and ff (``model`` bench)
   * - R3
     - The range budget read each band at the wrong end of the window, since frequency falls as ``vctrl`` rises.
     - high
     - fmax from the fastest band at the window bottom and fmin from the slowest band at the top. The ring bench
       takes both ends of every band.
     - ``ring`` bench at every corner (built)
   * - R4
     - With C1 isolated inside the pump, the bias input floats in standby, the bias is lost and the ring restarts far
       off in phase.
     - high
     - C1 and the bias input share ``vctrl`` at all times. The isolation switch sits between the pump outputs and
       ``vctrl`` with its pump side driven to ``vctrl``.
     - circuit as built in ``spice/pll.sp`` and ``spice/pump.sp``; 5 us standby run of pump, C1, bias, preset tap,
       PFD and lock window at 125 °C at every corner (``model`` bench: droop 0.03 to 0.07 mV, leakage 0.16 to 0.34 nA);
       logic bench case ``standby_wake`` (``isolate`` falls a cycle before ``hold`` and ``divrst``)
   * - R5
     - At ff with C1 20% low and N = 16 the damping falls to 0.76 and peaking reaches 2.0 dB.
     - high
     - ζ = 0.95 at N = 16 at tt, which keeps 0.85 or more at every corner.
     - model peaking at ff for N = 14 and 16 (``model`` bench), and tt devices with the capacitors 20% low
       (``make crossings``: 0.88 dB at N = 14 and 0.99 dB at N = 16)
   * - R6
     - ``cal_fail`` passed a band 14% below target, so the sequencer waited for lock forever.
     - high
     - ``cal_fail`` when the final count is more than one band step from 64, or when lock has not come 1 us after the
       search.
     - logic bench case with the fastest band at 0.86 of the target (``fastest_086.toml``); model cold lock at ss
       (``model`` bench)
   * - R7
     - A 12 MHz bandwidth floor at N = 16 leaves ±20 ps only after 40.6 cycles.
     - medium
     - Every corner within 14 to 38 MHz and settling within 34 cycles.
     - model step at every corner (``model`` bench with ``--step``); ``loop`` bench ``settling`` row at ss
   * - R8
     - A ring gain of 5 to 9 GHz/V contradicts the symmetric load's tuning law, so the spur, noise and droop budgets
       were optimistic.
     - medium
     - K_V is measured at every corner and band, and every budget that depends on it uses the measured value.
     - ``ring`` bench prints K_V at both ends of each band; ``pump`` bench spur with the gain from the same run (built)
   * - R9
     - Pump mismatch times a 120 ps reset pulse gives 19 to 27 ps of static offset, which trips the 40 ps window in
       steady lock.
     - medium
     - Reset pulse 40 to 60 ps at tt and under 80 ps at ss, pump sources of 8 fins or more, static offset under 2 ps.
     - PFD reset bench at tt and ss (built); ``mismatch`` bench over 20 fixed seeds at every corner (built; the
       offset misses its budget, ``signoff/pending``)
   * - R10
     - The lock detector sampled the ``fb`` count as it changed, so a locked loop read 15, 16 or 17 and dropped
       ``locked``.
     - medium
     - Gray-coded ``fb`` count sampled on the falling reference edge, and a slip only on a difference of 2 or more.
     - logic bench with ``fb`` swept over ±40 ps (``fb_sweep.toml``)
   * - R11
     - The relock budget left out the lock count and took the droop at nominal C1 with one leakage path.
     - medium
     - Relock of 108 ns including an 8-cycle count, and all leakage on ``vctrl`` under 17 nA at 125 °C.
     - model relock at ff and 125 °C, whose C1 is 20% low, with the measured leakage and with its sign reversed
       (``model`` bench, the ``relock`` row); logic bench case ``standby_relock`` for the 8-cycle count
   * - R12
     - The reference's jitter share was about 12 times what a -150 dBc/Hz floor gives through the closed loop.
     - low
     - The reference line is computed through the closed-loop transfer.
     - unit test of the noise budget against the closed form (``tests/test_noise.py``)
   * - R13
     - During band search ``hold`` was the only divider reset, so the PFD ran while ``fb`` was counted. ``preset``
       holds ``vctrl`` but not ``vbp``, so the proportional pump pulled the ring by up to x·y/2. At N = 8 a band at
       0.80 of the target counted 64 and was kept.
     - high
     - The top has a divider reset ``divrst`` apart from ``hold``. During the search ``hold`` and ``isolate`` stay
       asserted with the dividers running, and the PFD and the dividers are released together on a reference edge.
     - ``divrst`` port in ``spice/pll.sp``; logic bench case with a band at 0.80 of the target
       (``band_080_held.toml``)
   * - R14
     - A write that changed N never started a band search, so a loop found at N = 8 could not reach 6.4 GHz, and
       reset restored N = 8.
     - high
     - A write that changes N reruns preset, band search and pump-code selection, with ``locked`` low meanwhile.
     - logic bench case from N = 8 to 16 and back through the registers (``ratio_8_16_8.toml``)
   * - R15
     - A band found 12% slow at 0.70 V has only 3% of tuning left for drift. At 0.665 V the same swing needs
       ``vctrl`` below the window, and temperature drift was not budgeted at all.
     - medium
     - Each band must tune 12% plus the drift measured over the supply and temperature range, and a run must find the
       band at one extreme and hold lock at the other.
     - drift run of the model, band found at one extreme and held at the other (``make crossings``,
       ``doc/crossings.rst``, runs of a clean clone of 0e068e2, model: a slow drift and a sudden move both hold
       lock in four of four moves). Each band's tuning either side of its preset point comes from the model bench's fits
       (``doc/crossings.rst``)
   * - R16
     - The plan writes fn² = I_cp·K_V/(2π·N·C1) with K_V in Hz/V. Its own C1 of about 35 pF follows from
       ωn² = I_cp·K_V/(N·C1), and the first form gives a C1 2π times too large, so the loop would be far too slow.
     - medium
     - C1 is sized from ωn² = I_cp·K_V/(N·C1) with the measured K_V: 30 pF for an integral pump of 28 uA and
       K_V of 36 GHz/V at tt.
     - ``loop`` bench settling at tt (built)
   * - R17
     - The lock rows at ss and ff were met on a settling run whose behavioural ring answered ``vbp`` with the gain
       to ``vctrl``, so its proportional path was about twice the transistor ring's (13.1 of 35.9 GHz/V reach
       ``vbp`` alone at tt). It settled without overshoot where the transistor loop overshot.
     - high
     - The whole transistor loop runs at every corner, with steps of at most 1 ps (156 a 6.4 GHz cycle; 3 ps overstated the overshoot, and 2 ps moved the model's agreement by over a point against 1 ps, see T5 and the README). The lock,
       settling and power rows come from it, and the fitted model is used only for the model's own rows.
     - ``loop`` bench at tt, ss and ff
   * - R18
     - The step was not 200 ps at every corner: the ten-cycle check started at -97 ps at ss and -338 ps at ff,
       because the first ``fb`` edge came from a separate divider run.
     - high
     - The reference is placed from the first ``fb`` edge of the same PLL deck with the PFD held. The bench prints
       ``initial_error_ps`` and fails unless it lies within 5 ps of 200 ps.
     - ``loop`` bench at tt, ss and ff
   * - R19
     - The damping moved with the corner: the whole transistor loop overshot 32% at ff and not at all at ss. The
       product zeta*wn held (4.1 to 4.6e7 /s) but wn did not (2.5e7 /s at ss in band 0, 5.9e7 /s at ff in band 5),
       because wn follows the ring's node capacitance, which the band found sets, and C1's spread.
     - high
     - The proportional current is fixed by the self-biased relation. The integral current has a 3-bit code of 1 to 8
       units, which the control logic takes from N and the band found by a table that the model writes from its fits
       at tt, ss and ff (``model/pump_table.toml``, one source for the logic, the model and the loop bench).
     - ``loop`` bench overshoot and settling at tt, ss and ff; ``model`` bench bandwidth and peaking at every N
   * - R20
     - No ff figure for range, overlap and spur: the ring bench stopped with "Timestep too small" and the pump bench's
       operating point failed, and the whole transistor loop stopped at 3 ps steps in the reference chain.
     - high
     - The ring bench's runs end on a stop condition, never at a computed stop time. Each pump dummy drains into a tie
       node of its own. The loop bench's reference is a smooth source into a kit inverter, with no 200 ohm node for
       trap to ring on.
     - ``ring``, ``pump`` and ``loop`` benches at ff
   * - R21
     - Static phase offset of -3.4 ps at tt against a 2 ps budget, and UP/DN mismatch over 3% at ``vctrl`` = 0.10 V.
     - medium
     - Local switch drivers of equal delay inside the pump, NMOS integral switches on both sides, separate isolation
       passes for UP and DN, and unselected slices cut from ``vctrl``.
     - ``pump`` bench ``offset_ps`` at every corner; ``bench/pump_iv.sp`` for every code
   * - R22
     - The pending list said that adjacent bands step by 1.16 to 1.37 at tt, while the ring bench measured 1.20 to
       1.24, and the search's keep threshold assumed 1.2.
     - low
     - The stale entry is withdrawn. The keep threshold stays at 58 of 64 for the measured steps, and the
       ``cal_fail`` bounds follow the end bands' tuning (R26).
     - ``ring`` bench ``band_step_min`` and ``band_step_max``; logic bench cases R2 and R6
   * - R23
     - The ring bench took about 25 minutes at ss, too long for the band-slice fault that reruns it at every corner.
     - medium
     - Every band at the two window ends only, after 5 ns of settling.
     - ``ring`` bench time in the README
   * - R24
     - The preset tap's ratio was written in the loop bench as well as in the top netlist.
     - low
     - The tap is its own block, ``preset_tap``, and the loop bench and the model take the preset voltage from its
       simulated operating point.
     - ``tests/test_loop.py`` runs the tap block and reads its resistors from the block alone
   * - R25
     - ``vctrl`` was not at the tap while the band search counted. The 47k/21k tap charged C1 with a time constant of
       560 ns at tt and 860 ns at ss, so the first count ran at 0.03 to 0.08 V and kept band 4 where band 2 holds
       6.4 GHz.
     - high
     - A 2 kohm tap block powered only during preset, with an NMOS pass, settles C1 to 2 mV in 135 ns at ss. Preset is
       high through the 50 ns bias wait and the 100 ns preset wait before the first count.
     - tap bench at tt, ss and ff (recorded in ``doc/failures.rst``); model cold lock from C1 at 0 V
   * - R26
     - A ``cal_fail`` upper bound of 80 (one step above 64) rejected N = 8 at ff, where band 7 counts 78 to 102 and
       still reaches 3.2 GHz with margin.
     - high
     - The bounds follow what the end bands can tune to, 48 to 102, and are registers whose reset values come from
       the ring bench. The 1 us time-out stays as the backstop.
     - logic bench cases at N = 8 with the ff table, and the count-bound cases
   * - R27
     - The logic bench would need about 22 us of simulation around a 6.4 GHz behavioural ring, about 115 CPU minutes.
     - high
     - The model's oscillator gives ``fb`` directly and never the 6.4 GHz waveform, so its time step follows the
       400 MHz edges.
     - logic bench time in the README
   * - R28
     - ``model_error_pct`` over 60 cycles needs the whole transistor loop at every corner.
     - medium
     - The loop bench runs the whole transistor loop at every corner (R17) and the model's step after it, from the same
       preset.
     - ``loop`` bench at tt, ss and ff
   * - R29
     - After a time-out the sequencer parked in its failed state, and rewriting the same N did nothing.
     - low
     - Any legal write of RATIO, the same N included, restarts the sequence.
     - logic bench case ``failed_rewrite``
   * - M1
     - C1 and the ``vbp`` capacitor returned to ``vss`` while ``vctrl`` and ``vbp`` bias PMOS loads on VDD, so supply
       noise appeared across the loads' gates as if ``vctrl`` moved: 3.0 %/% at tt with ``vctrl`` held to ground,
       and 16.2 ps of period jitter under 20 mV of 10 MHz supply ripple against the 1 ps stretch row.
     - high
     - C1, the ``vbp`` capacitor and the pump's ``vctrl_copy`` capacitor return to VDD; those on NMOS biases stay on
       ground. An empty C1 now holds ``vctrl`` at VDD at power-up, so the preset tap bench, the model's cold lock and
       the relock bench's first lock start there, and every ``uic`` run of the model sets its supply's ``.ic``.
     - ``ripple`` bench at tt, ss and ff: 0.285, 0.438 and 0.532 ps, and a static supply sensitivity of
       -0.0126, -0.0522 and +0.0339 %/% (sign-off run of a clean clone of 27af9bc); ``bench/preset_tap.sp`` from power-up at tt, ss and ff
       (development runs)
   * - M2
     - The spur row is judged on the nominal netlist with aligned clocks. Under the mismatch bench's draws a seed held
       at its own lock offset reached -41.0 dBc at tt, and the offset (sigma 11 to 16 ps, 4.8 ps nominal from the
       lock window's load on ``up`` and ``dn`` alone) left as little as 9.5 ps to the lock window.
     - high
     - The mismatch bench takes each seed's spur at its own offset, read on both sides of zero skew, and prints the
       worst as ``spur_max_dbc`` for the row ``reference_spur_mismatch``. The sinks and the proportional sink are two
       gates in series, the replica four units, and ``lockwin_load`` gives ``up_b`` and ``dn_b`` the window's load.
     - ``mismatch`` bench at tt, ss and ff, 20 seeds: worst spur -44.6, -51.3 and -41.7 dBc, offset sigma 4.86, 6.55
       and 3.45 ps, least margin to the window 18.9 ps at ss (sign-off run of a clean clone of 27af9bc)
   * - M3
     - Doubled wire loads stopped the loop at every corner: ``divm``'s output register pulled ``fb_b`` down before
       ``eval3`` had fallen, so ``fb`` carried 0.42 V runts at ss, the lock window's threshold left its 30 to 50 ps
       (55, 59 and 45 ps), and the PFD's reset pulse reached 68.5 ps at tt and 96 ps at ss.
     - high
     - ``fb_b``'s pull-down has a third device driven by the sampled count, so it cannot fall before the count has
       ended. The reset delay is two stages of two gates in series, whose own capacitance swamps the wire load. The
       lock window's ramp charges a 47-fin PMOS gate through its switches and 3 kohm, so its time follows the stop
       delay across corners and temperature. The matched load ``lockwin_load`` is a cell of its own, and the model's
       fit decks carry it. The window's fit sweeps 10 to 100 ps and refuses a threshold outside 30 to 50 ps.
     - ``bench/divm_levels.sp`` at every N and both loads (at most 20.9 mV on a low ``fb``); ``bench/pfd_reset.sp``
       50.3 and 55.3 ps at tt, 68.6 and 76.0 ps at ss; the lock window's fit 37, 37 and 35 ps at 0.15 fF and 41, 41
       and 37 ps at 0.30 fF; ``loop``, ``model`` and ``pump`` benches with every row met at tt, ss and ff at both loads
       (development runs of ad00ad1, schematic and model). ``make wireloads`` of ab55dd8 ran all eight benches at tt, ss and
       ff at both loads, and ``doc/wire_loads.rst`` gives every row met at both, no row's margin moving by a quarter
       of itself (lock 4.03, 0.73 and 6.37 ps, spur under mismatch -40.1 dBc at ff, relock 47.4 to 49.9 ns, supply
       ripple 0.33 to 0.61 ps at 0.30 fF), the reset pulse 55.3 ps at tt and 76.1 ps at ss, and two budgets missed,
       ``vbp`` ripple and the cold lock at ff (``wire_loads_*`` in ``signoff/pending``).
   * - M4
     - Sign-off stayed open on its faults: ``prop_legs`` was voided at ff by the standby run's operating point, and no
       planted fault guarded the flow.
     - high
     - The standby run left the model bench for the ``relock`` bench, and ``prop_legs`` now reruns the short ``peaking``
       bench. The planted fault ``fb_carry`` leaves the ``fb`` counter's low-half carry unregistered, which the flow
       catches as a setup miss at the slow corner (-11.60 ps against +20.73 ps, development runs of the flow bench).
     - ``signoff run`` with every planted fault caught but ``flow_fast_corner``: ``band_slice``, ``search_compare`` and ``fb_carry`` caught and ``flow_fast_corner`` listed (sign-off run of a clean clone of 27af9bc); ``prop_legs`` did not apply there to the reworked pump, and the mended patch gives 2.79 and 3.64 dB on the ``peaking`` bench at tt and ff (development runs). In the ``make signoff`` run of a clean clone of 3abbfad, ``band_slice``, ``search_compare`` and ``fb_carry`` were caught, and ``prop_legs`` failed to run: its pump left the ``peaking`` bench's kick deck at ff without an operating point. The kick deck now takes the same operating-point tries as the mismatch decks (4498197). ``.ci/run`` of a clean clone of da1a314: ``prop_legs`` caught by ``loop_peaking`` (2.82 to 3.63 dB), ``band_slice``, ``search_compare`` (36 cases) and ``fb_carry`` (-2.55 ps) caught, ``flow_fast_corner`` listed
   * - M5
     - CI took 76 to 81 minutes on 8 cores: the model bench ran twice a corner, the ripple bench 30 to 35 minutes a
       corner, and ``prop_legs`` reran the whole model bench.
     - high
     - ``relock`` is a bench of its own at 125 °C that fits only the bands its search reaches, the model bench runs
       once a corner, every bench prints the CPU minutes of its parts, ``prop_legs`` reruns the ``peaking`` bench, and
       the ring bench's runs end at 20 ns. The ripple bench now reads at 0.78 ps over a whole ripple period and takes
       31 to 35 minutes a corner, which keeps CI over 45 minutes.
     - ``.ci/run`` in a clean clone: 93 minutes of wall time with the ripple bench's 38 to 43 minutes a corner, still over 45 (``signoff/pending``), with each bench's minutes and parts in the README
   * - M6
     - The pending row of the ripple bench blamed signoff, while its refusal at ss and ff was the bench's own miss.
     - medium
     - The bench starts the loop at the whole PLL's own lock ``vctrl``, runs on by 2 reference cycles at a time up to 30
       until it has settled, and fails only then. Its pending row is gone, since the stretch row is met.
     - ``ripple`` bench at ss and ff: 0.438 and 0.532 ps (sign-off run of a clean clone of 27af9bc)
   * - M7
     - Standby drew 0.52 mW at tt, 0.93 mW at ff and 125 °C, and 0.83 mW at ff and -40 °C against the 0.5 mW budget,
       because the stopped ring's band bank conducted through its plate resistors and the pump's servo and ``vctrl``
       buffer stayed on. The memory controller parks the clock between bursts, so this is the IP's idle power.
     - medium
     - The plate keepers return to decoded keep levels, low while their slice is on, so they carry no current running
       or stopped. The pump parks while ``isolate`` is high: its reference leg loses its gate, the trim gate is held
       behind a pass, ``vctrl_copy`` is tied to ``vbp``, and a balanced boost branch lands ``vnb`` and ``vpb`` before
       the first comparison after a wake. The bias alone still draws 0.532 mW at ff and 125 °C (``signoff/pending``).
     - ``relock`` bench at 125 °C: standby power 0.376, 0.273 and 0.600 mW at tt, ss and ff, the pump's bias back
       within 3 mV 2.70, 4.31 and 3.79 ns after ``isolate`` falls, relock 47.4, 49.9 and 44.9 ns (development runs of
       6e8d893, schematic); at ff and -40 °C the standby deck by hand with ``rshunt=1e10``, since its operating point
       fails without: the bias 756 uA and the pump 0.013 uA (the stopped ring not run there)
   * - M8
     - With ss devices at 0.665 V and -40 °C, band 0 counted 56 at the preset against the 58 that keeps a bit, so
       the benches that took the slowest band reaching the keep count found none, while the controller keeps band 0
       (56 lies inside its 48 to 102 check). The pump bench's gain run, the jitter kicks and a band 7 ring run
       stopped at other crossings, and the lock window reads 52 ps there.
     - medium
     - The loop, model, peaking, relock, ripple, mismatch and wake benches choose the band with ``pll_ctrl``'s own
       search in ``baize/band_search.py`` and refuse plainly where it would raise ``cal_fail``. The pump bench's ring
       runs wait for their edges by count, the jitter kicks wait whole periods for the ring to settle, and ring runs,
       pump sweeps and the dividers' noise run that stop on a numerical fault run again at a smaller step, with
       ``rshunt`` or from ``uic``. The lock window's ramp was redrawn for doubled wire loads (M3), and the ring's
       tail kick of the jitter estimate is 0.125 fC, small enough to stay linear with ss devices and the passives low.
     - ``tests/test_band_search.py``, the search against ``pll_ctrl`` in Icarus on 13 band tables with known answers;
       ``signoff sim`` at the crossings (development runs of 5717cfe to 71d980c): at ss and -40 °C the loop bench
       takes band 0 at a count of 55 and its transistor loop gives 0.705 ps and 9 cycles, the pump bench gives
       -61.5 dBc and the peaking bench 1.59 dB; at ss, 0.735 V and -40 °C the model bench gives 4.15 ps of jitter
       and 1.79 dB of peaking; at ff with the passives high the peaking bench gives 1.23 dB. The model bench at those
       two crossings and the loop bench's model step stop in the lock window's fit. At tt the pump and model benches
       gave every figure of a run of b25804d, before the change, and the ring, loop and relock benches the README's.
       The loop bench at ss, which now counts band 4 first, gave the README's 1.217 ps, 7 cycles and 3.617%
       (development run of 71d980c). ``make crossings`` of a clean clone of 0e068e2: all 18 runs and the drift
       run ran through, so every crossing gives a figure; the lock window reads 41 ps with ss devices at -40 °C, no
       row is missed, and the budgets and aims missed there stand as ``crossing_*`` in ``signoff/pending``
   * - M9
     - The logic bench's case reader refused a band table that does not fall from band 0 to band 7 and an ``fb`` that
       stops, so crossed adjacent bands and a dead ring could not be tested.
     - medium
     - The reader takes any band table (a stopped band has every field 0) and a clock ``fb`` with stopped segments,
       and still refuses a garbled one. Seven cases were added. Two of them found that a search ending on a refused
       last bit loaded that bit's pump code at N = 8; ``ctrl_sequencer`` now gives the band its last count leaves.
     - logic bench, 39 of 39 cases (development run of 0995228); flow slack +27.25 ps (development run of cad09b6)
   * - M10
     - ``fits``, ``loop``, ``model``, ``logic``, ``noise`` and ``standby`` imported each other in a circle, and the two
       studies carried their own runners.
     - low
     - The oscillator's build is ``baize/vco.py``, the loop bench's model step is ``baize/loopbench.py``, the standby
       run by hand is gone (the relock bench makes it), and the loop's operating point sits in ``baize/corners.py``,
       which imports nothing of the package. Both studies run ``signoff sim`` and read back their runs' records,
       figures, stops and commits, the locked limits and the margins through ``baize/study.py``, which imports
       neither study.
     - ``tests/test_imports.py`` and ``tests/test_study.py``; ``loop`` bench at tt gave 2.266 ps, 7 cycles, 3.213%
       and 1.4724 mW before (sign-off run of 27af9bc) and after (development run of 23fcb2e); ``doc/wire_loads.rst``
       and the crossings page and record, written by the studies before and after the shared module from the same
       made-up run folders, and the crossings page from ``doc/crossings.json`` came out the same byte for byte (no
       simulation was run). Where a wire-load run's log names a folder of the machine or holds two errors, the page
       now gives the first error with the folder cut, as the crossings page does
   * - T5
     - The loop, ripple and fit decks kept ngspice's default charge tolerance of 10 fC, far above a fin's charge or a
       0.15 fF wire load, so the largest step alone set their accuracy, and the loop bench's step table disagreed by
       8 ps of overshoot between 3 and 1 ps.
     - medium
     - ``chgtol=1e-18`` in every transient deck, the benches' own and the development decks in ``bench/``. The loop
       bench's step run was run at 2, 1 and 0.5 ps at tt and ff (README, "The loop bench"), and takes 1 ps.
     - ``loop`` bench at tt and ff at 2, 1 and 0.5 ps (development runs of 6fe88de); the ripple bench's half-step
       run was not made (``ripple_half_step`` in ``signoff/pending``)
   * - T8, U1
     - CI grew to 103 to 110 minutes in a clean clone, 10 minutes from the 120 at which a landing is lost. At ff the
       pump deck's 24 DC sweeps found no operating point in 16 and all ran again with ``rshunt`` (about 10 CPU minutes
       in each of the loop, model and peaking benches), the fits covered more than the rows read, and the faults
       reran whole benches.
     - high
     - The pump sweeps carry ``rshunt`` from the start, since the pump itself has no operating point at ff and -40
       °C, and the sweeps below the top code span only the preset ``vctrl``. No bench runs a deck again for want of
       an operating point (``doc/failures.rst``). The model, peaking and relock benches fit only the bands that their
       searches count, the loop bench leaves the lock window out of its fit, and the window's sweep spans 20 to 60 ps.
       The loop bench's step run ends by count once its reading has settled. The ``search_compare`` fault reruns a
       three-case search bench and the ``band_slice`` fault fails the ring bench's start check in under half a
       minute. The ripple bench was not cut, and ``chgtol`` and the 1 ps step run cost more than the cuts saved, so
       CI still misses its 50 minutes (``ci_time`` in ``signoff/pending``).
     - ``.ci/run`` in a clean clone of 6e91b71 with an empty HOME: rows 73.2 minutes (about 490 CPU minutes), faults 25.7 minutes, 99.7 minutes in all, exit 0; each bench's CPU minutes in the README
   * - U3
     - ``make install`` installed into the first ``python3`` on the path, which on a Debian system Python stops with
       "externally-managed-environment".
     - medium
     - ``make install`` makes a virtual environment under ``build/venv`` and installs into it, every target runs from
       it, and ``.ci/run`` puts it first on the path for the benches and installs ``python3-venv``.
     - ``make install`` and ``make test`` in a fresh clone with the system's Python 3.13 and an empty HOME: 680
       tests passed
   * - U7
     - The loop bench's accuracy at ff was never shown. With ``chgtol`` at 2 ps the model's agreement moved from 2.44
       to 4.11%, and a 1 ps run moved it to 2.88%.
     - medium
     - The step run takes 1 ps, the step at which a run at half of it agrees within 0.5 ps of final error, one cycle
       of settling and one point of the model's agreement at tt and ff. The other decks keep 2 ps.
     - ``loop`` bench at tt and ff at 2, 1 and 0.5 ps (README, "The loop bench")
