Attempts at open items
======================

Each item of ``signoff/pending`` that is measured and missed gets a recorded attempt each time the work comes back to
it: what was changed, the runs and their figures, and why it helped or did not. An item with three recorded attempts
and an analysis that puts it out of reach stays printed as unmet with its best figure. No item has three yet.

Attempts that were not applied to the design are kept as patches under ``doc/attempts/``. Each applies with ``git
apply`` to a copy of the commit that this page was written with. All figures below are schematic (transistor) or
model figures of development runs unless a sign-off run is named, and none of the patched variants has been through a
sign-off run.

vbp ripple (budget 0.15 mV at 400 MHz)
--------------------------------------

Attempt 1 doubled the ``vbp`` capacitor from 1 to 2 pF. The pump bench's ripple at the highest code fell from 0.40,
0.25 and 0.60 mV to 0.21, 0.13 and 0.38 mV at tt, ss and ff, so tt and ff still miss. These are the figures of the
sign-off run of a clean clone of e8b6475.

Attempt 2 steers the proportional sink and source while their switches are off, as the integral pump does
(``doc/attempts/pump_steering.patch``). They are steered into a copy of ``vbp``, a half stage like the bias
generator's output on the same ``vbn`` with 1 pF, through 37-fin switches that take the places of the old dummies, so
the loads on ``up_b`` and ``dn_b`` do not change. The steered kick came out at 261 uA against 301 to 327 uA at ff,
because the drains' swing had been adding to each kick, so the legs are 1.2 times wider (208 fins, 0.6 of I_D).

=====================  ======  ======  ======  ==========================
Pump bench             tt      ss      ff      before (tt, ss, ff)
=====================  ======  ======  ======  ==========================
``ripple_vbp_mv``      0.059   0.047   0.066   0.215, 0.127, 0.378
``offset_ps``          0.67    -0.12   0.79    0.95, 0.08, 1.05
``spur_dbc``           -60.1   -64.7   -56.1   -48.9, -56.0, -41.0
=====================  ======  ======  ======  ==========================

The runs were ``signoff sim signoff/pll.toml pump --corner C`` on the patched copy (5.4 to 5.7 CPU minutes each). The
budget is met at every corner. The steered legs and the copy draw current all the time, so the pump and bias draw 0.31
mW more at tt and 0.52 mW more at ff, and the area estimate grows from 3452 to 3553 um2. The static offset turned out
to be very sensitive to the drive loads. 74-fin steering switches on the drives moved it to -2.6 ps at tt, and 4 more
fins on the PFD's ``up_b`` and ``dn_b`` alone moved it by -3.5 ps, which is why the steering switches replace the
dummies. The change moves the proportional kick, so the model's fits, the pump table's check, the loop bench at every
corner and the two studies must be run again on it before it lands.

Settling at ff (design aim 34 cycles)
-------------------------------------

Attempt 1 tried the pump code and the ``vbp`` capacitor. Three units of integral current settle in 30 cycles but the
model read 2.01 dB of peaking, and two units settle in 36 cycles (sign-off run). A ``vbp`` capacitor 1.5 and 2 times
the 1 pF of that time gave 35 cycles and 1.51 to 1.55 dB in the model.

Attempt 2 first found the cause. A phase-domain loop in NumPy that reproduces the model bench's peaking and bandwidth
at all three corners shows that the ``vbp`` pole moves the step's overshoot by about 1 ps. The model's own step on the
ff fits of the sign-off run, with parts of the ring's law taken out by hand, gives:

===========================================  ==============  ================
Model step at ff, N = 16                     Overshoot (ps)  Settling (cycles)
===========================================  ==============  ================
as fitted                                    49.4            36
without the bend of the ring's kick law      37.4            29
without the lock charge                      43.4            32
without either                               31.3            25
===========================================  ==============  ================

Without either it matches the linear loop, so the overshoot comes from the ring's bend under large kicks on ``vbp``
and from the lock charge into ``vctrl``. A smaller ``vbp`` capacitor makes the kicks larger (half the capacitor gave
63.8 ps and 44 cycles), and a larger one makes them smaller. The ``vbp`` capacitor therefore goes from 2 to 3 pF
(``doc/attempts/vbp_capacitor.patch``, on top of the steered pump). 4 pF would put the pole at 26 MHz at ss and give
2.35 dB there.

With both patches, the loop bench at ff (transistors, 22.2 CPU minutes) settles in 33 cycles with 44.3 ps of overshoot,
a final error of 8.2 ps and a model error of 1.98%. The model bench gives 1.43 dB of peaking at ff and 1.46 dB at ss
(1.05 dB before), bandwidths of 21.1 to 28.6 MHz at ff and 30.7 to 36.0 MHz at ss, jitter of 4.06 ps at ff and 4.31 ps
at ss, and cold locks of 969 ns at ff and 1116 ns at ss. The aim is met at ff. The model's step at ss now overshoots
by 44.5 ps where it overshot by 36.6 ps, so the loop bench at ss is the first run to make when the change lands. The
loop bench at tt and ss and the model bench at tt were not run.

The two-gate sinks, the two-gate proportional sink and the four-unit replica that the static offset under mismatch
brought (below) also move the step, without either patch. The loop bench at ff (transistors, 23.7 CPU minutes on a
loaded machine) settles in 30 cycles with 36.1 ps of overshoot and a final error of 6.0 ps, where the same bench on
356dd87 gives 36 cycles, 51.7 ps and 9.3 ps, and draws 2.098 mW against 2.069 mW. Both runs stop before the model
comparison with "the model gave no fb edge after the dividers' release": the model's step starts with ``uic`` and
no level on ``vdd``, so C1, now returned to VDD, lifts ``vctrl`` a supply above its preset (0.987 V at ff), and the
model error is not measured. tt and ss were not run.

Static offset under mismatch (budget 2 ps)
------------------------------------------

This is the first recorded attempt. Runs of the mismatch bench's offset deck with threshold offsets on one group of
devices at a time (10 seeds at tt) put most of the spread in the sinks: 7.8 ps of sigma from the replica's one-unit
sink, 5.8 ps from the integral sinks and 3.6 ps from the replica's source, against 1.5 ps or less from every other
group. Every sink became two gates in series at twice the fins, at the same current density, and the replica four
units instead of one. The proportional sink followed, so that it still matches its source (``doc/failures.rst``).

==============================  ======  ======  ======  =========================
Mismatch bench, 20 seeds        tt      ss      ff      sign-off run of a63763f
==============================  ======  ======  ======  =========================
``offset_sigma_ps``             4.86    6.55    3.45    11.29, 15.67, 7.59
``offset_min_ps``               -10.52  -16.07  -4.90   -17.41, -25.55, -16.05
``offset_max_ps``               12.01   13.38   6.04    25.21, 24.22, 16.78
``early_margin_min_ps``         28.48   18.93   30.10   15.79, 9.45, 18.95
``spur_max_dbc``                -44.60  -51.30  -41.65  not measured
==============================  ======  ======  ======  =========================

The figures are development runs of ``signoff sim signoff/pll.toml mismatch --corner C`` (10.1, 9.2 and 10.0 CPU
minutes on a loaded machine). The sign-off run's offsets were read on one side of zero skew, which put negative
offsets too close to zero (``doc/failures.rst``), so its column understates the spread it had. The replica draws
about 28 uA more at tt. The budget is still missed by a factor of 1.7 to 3.3 in sigma. The sinks sit near weak
inversion for headroom at the window bottom, so the spread falls only as the square root of their area, and by that
law 2 ps at ss with the present reset pulse would take about ten times the area again on the replica and the sinks.

Jitter share of pumps and bias (budget 0.8 ps)
----------------------------------------------

This is the first recorded attempt. The pumps' and bias generator's ``.noise`` run of ``baize/noise.py``, shaped by
the model's transfers on the tt fits of the sign-off run, gives 3.40 ps at tt: 3.34 ps from the bias generator, 0.63
ps from the proportional pump and 0.24 ps from the integral pump. A ``.noise`` run by device, weighted over 10 to 200
MHz, splits the bias generator's share into the replica amplifier (46%), the run gate (24%), the sensed replica half
stage (23%) and the ``vbp`` output's replica (7%).

====================================================  ===================  ============
Variant at tt (``run_gate_and_amplifier.patch``)      Pumps and bias (ps)  Bias supply
====================================================  ===================  ============
as built                                              3.40                 0.35 mW
run gate 32 + 32 fins                                 2.70
replica amplifier and its ``vbn`` capacitor x4        2.88
both                                                  2.00                 0.56 mW
both, and the sensed replica half stage x4            1.66                 0.99 mW
====================================================  ===================  ============

The statics held in every variant (``vbn`` and ``vbp`` within 5 uV). The budget looks out of reach on this plan. The
two pumps take 0.63 and 0.24 ps, which leaves the bias generator about 0.43 ps of the 0.8 ps in power, some 60 times
less noise power than it has now, and every bias device would have to grow in step. The wider run gate costs almost
nothing and is worth taking once a model bench run has checked the ``vbn`` lag and the ring's restart. None of these
variants was run on the model bench.

Jitter share of the ring (budget 1.5 ps)
----------------------------------------

This is the first recorded attempt. Every ``delay_cell`` device is three times wider, with three band banks on each
node (``doc/attempts/ring_three_times.patch``), which triples the node charge and the current. The ring's jitter
estimate at ss fell from 2.52 to 1.45 ps with the same loop, the expected factor of the square root of 3 (model bench
at ss, 17.8 CPU minutes, with the first kick moved from 8 to 16 ns because the larger ring's period still drifted by
0.13% at 8 ns). The ring bench at ss read 8.86 GHz at the top of the range, 0.741 GHz at the bottom and 84.7% of
overlap, and took 14.5 CPU minutes instead of 5.7. At ff the ring bench's operating point does not converge (gmin and
source stepping fail on ``vctrl``). By hand, the ring alone would draw about 1.7 mW more at tt. tt and ff were not run
on the model bench. The variant is not applied, because of the convergence at ff and the power.

Cold-lock total (budget 960 ns)
-------------------------------

This is the first recorded attempt. The band found is the last band kept with its lower bits clear, and the step that
kept it has already counted it, so the fourth count now runs only when the search keeps no bit and ends on band 0
(``rtl/ctrl_sequencer.sv``). The sign-off run of a clean clone of e8b6475 gives 938.8 ns at tt and 846.3 ns at ff,
inside the budget (1133.8 and 1036.3 ns before). At ss, 6.4 GHz lies in band 0, so the search still counts four
times and takes 1096.3 ns. At 125 C the sign-off run's model bench gives 1038.8 ns at tt and 1018.8 ns at ff.

Model bench at 125 C
--------------------

Sign-off ran the model bench at 125 C at every corner for the relock row until the relock got a bench of its
own, and at tt and ff the jitter estimate stopped there. The cause was in the measurement (``doc/failures.rst``), and
with it mended the sign-off run of a clean clone of e8b6475 ran through at 125 C at every corner: 3.84 ps at tt, 4.30 ps at ss and 3.13 ps at ff.
