Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and who were given only the
requirements and the plan. They worked concrete cases by hand and reported only faults they could show. A second
reading of the plan and the specification, again with no simulation, added R13 to R15, and R16 was found while
sizing the loop. Each fault below is fixed in the
plan or in the circuits, and each names the test or run that covers it. Where that test or run is not built yet, it is
named all the same and stands in ``signoff/pending``.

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
     - ``loop`` bench settling at tt (built); model ``.ac`` at N = 8 and 16 (pending)
   * - R2
     - A 16-cycle count with its threshold at 16 keeps the band one step too fast, so ``vctrl`` rails with no
       ``cal_fail``.
     - high
     - Count 64 reference cycles and keep a bit at 58 (64/√q). The band found is within half a step of the target,
       and each band tunes 15% either side of its preset point.
     - logic bench cases at 1.00, 1.04, 1.06 and 1.26 of the target; model cold lock at ss and ff (both pending)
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
     - circuit as built in ``spice/pll.sp`` and ``spice/pump.sp``; 5 us standby run of pump, C1 and bias at 125 °C
       (pending)
   * - R5
     - At ff with C1 20% low and N = 16 the damping falls to 0.76 and peaking reaches 2.0 dB.
     - high
     - ζ = 0.95 at N = 16 at tt, which keeps 0.85 or more at every corner.
     - model peaking at ff for N = 14 and 16, and tt devices with C1 20% low (pending)
   * - R6
     - ``cal_fail`` passed a band 14% below target, so the sequencer waited for lock forever.
     - high
     - ``cal_fail`` when the final count is more than one band step from 64, or when lock has not come 1 us after the
       search.
     - logic bench case with the fastest band at 0.86 of the target; model cold lock at ss (both pending)
   * - R7
     - A 12 MHz bandwidth floor at N = 16 leaves ±20 ps only after 40.6 cycles.
     - medium
     - Every corner within 14 to 38 MHz and settling within 34 cycles.
     - model step at the lowest-bandwidth corner (pending); ``loop`` bench ``settling`` row at ss (pending at ss)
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
     - PFD reset bench at tt and ss (built); mismatch bench over fixed seeds (pending)
   * - R10
     - The lock detector sampled the ``fb`` count as it changed, so a locked loop read 15, 16 or 17 and dropped
       ``locked``.
     - medium
     - Gray-coded ``fb`` count sampled on the falling reference edge, and a slip only on a difference of 2 or more.
     - logic bench with ``fb`` swept over ±40 ps (pending)
   * - R11
     - The relock budget left out the lock count and took the droop at nominal C1 with one leakage path.
     - medium
     - Relock of 108 ns including an 8-cycle count, and all leakage on ``vctrl`` under 17 nA at 125 °C.
     - model relock at ff and 125 °C with C1 20% low and the measured leakage (pending)
   * - R12
     - The reference's jitter share was about 12 times what a -150 dBc/Hz floor gives through the closed loop.
     - low
     - The reference line is computed through the closed-loop transfer.
     - unit test of the noise budget against the closed form (pending)
   * - R13
     - During band search ``hold`` was the only divider reset, so the PFD ran while ``fb`` was counted. ``preset``
       holds ``vctrl`` but not ``vbp``, so the proportional pump pulled the ring by up to x·y/2. At N = 8 a band at
       0.80 of the target counted 64 and was kept.
     - high
     - The top has a divider reset ``divrst`` apart from ``hold``. During the search ``hold`` and ``isolate`` stay
       asserted with the dividers running, and the PFD and the dividers are released together on a reference edge.
     - ``divrst`` port in ``spice/pll.sp`` (built); logic bench case with a band at 0.80 of the target (pending)
   * - R14
     - A write that changed N never started a band search, so a loop found at N = 8 could not reach 6.4 GHz, and
       reset restored N = 8.
     - high
     - A write that changes N reruns preset, band search and pump-code selection, with ``locked`` low meanwhile.
     - logic bench case from N = 8 to 16 and back through the registers (pending)
   * - R15
     - A band found 12% slow at 0.70 V has only 3% of tuning left for drift. At 0.665 V the same swing needs
       ``vctrl`` below the window, and temperature drift was not budgeted at all.
     - medium
     - Each band must tune 12% plus the drift measured over the supply and temperature range, and a run must find the
       band at one extreme and hold lock at the other.
     - drift run of the model, band found at one extreme and held at the other (pending). The ``ring`` bench prints
       each band's tuning either side of the window centre (``tune_b*_up``, ``tune_b*_down``)
   * - R16
     - The plan writes fn² = I_cp·K_V/(2π·N·C1) with K_V in Hz/V. Its own C1 of about 35 pF follows from
       ωn² = I_cp·K_V/(N·C1), and the first form gives a C1 2π times too large, so the loop would be far too slow.
     - medium
     - C1 is sized from ωn² = I_cp·K_V/(N·C1) with the measured K_V: 30 pF for an integral pump of 28 uA and
       K_V of 36 GHz/V at tt.
     - ``loop`` bench settling at tt (built)
