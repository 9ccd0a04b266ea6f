baize-clock datasheet
=====================

baize-clock is a self-biased charge-pump ring PLL for ASAP7 at 0.7 V. It multiplies a 400 MHz reference by N = 8,
10, 12, 14 or 16, so its output runs at 3.2, 4.0, 4.8, 5.6 or 6.4 GHz. The ring, both charge pumps and the loop
resistor take their bias from one replica-feedback bias generator (Maneatis's self-biased loop), so the loop's
damping and its bandwidth as a share of the reference hold across N and process. A 3-bit band bank absorbs the
process spread, and a small controller on the reference finds the band, loads the integral pump current for N and
the band found, watches lock, and parks the loop in a standby state that keeps its codes, so that it relocks in
about 100 ns after a burst gap.

The IP is a pre-layout design on the kit's predictive models: hand-written SPICE for the analog blocks and
synthesisable SystemVerilog for the controller. No block is drawn yet, so no figure below comes from an extracted
layout.

Block diagram
-------------

::

               up, up_b   +------------+  vctrl (C1)  +----------+ vbp, vbn +---------------+ ring_p/n +--------+
    ref --->+-----+------>| pump       |------------->| bias     |--------->| ring + 6 band |--------->| outbuf |---> out
            | pfd | dn,dn_b integral + |------------->| replica  |          | banks         |          +---+----+
    fb  --->|     |------>| proportional  prop -> vbp +----------+          +-------^-------+              |
            +--+--+       +-----^------+       ^ preset_tap                         | band                 v
               | up, dn         | code         |                                  |               +------+  +------+
               v                |              |                                  |       fb <----| divm |<-| div2 |
          +---------+      +----+--------------+----------------------------------+---+    +------+  +------+
          | lockwin |early>| pll_ctrl: sequencer, band search, lock detector,      |<-- fb
          +---------+      | registers, standby controller                        |<-- standby, register bus
                           +------------------------------------------------------+

Pins
----

The IP is delivered as two parts that the integrator places side by side: the analog top ``pll``
(``spice/pll.sp``) and the controller ``pll_ctrl`` (``rtl/``). The controller's loop outputs connect one to one to
the analog top's control inputs of the same name.

Analog top ``pll``:

.. list-table::
   :header-rows: 1
   :widths: 22 10 68

   * - Pin
     - Direction
     - Function
   * - ``ref``
     - in
     - 400 MHz reference, rail to rail
   * - ``out``
     - out
     - Output clock, 3.2 to 6.4 GHz, from the output buffer
   * - ``fb``
     - out
     - Divided output at the PFD, to ``pll_ctrl``'s ``fb_clk``
   * - ``early``
     - out
     - Lock window, to ``pll_ctrl``'s ``early``
   * - ``band0`` to ``band2``
     - in
     - Ring band, 0 is fastest
   * - ``ratio0`` to ``ratio2``
     - in
     - Divider code, N = 2 × (ratio + 4)
   * - ``code0`` to ``code2``
     - in
     - Integral pump code, 1 to 8 units
   * - ``preset``
     - in
     - Connects ``vctrl`` to the tap at the centre of the control window for the band search
   * - ``isolate``
     - in
     - Opens the pump outputs from ``vctrl`` and drives the pump side to ``vctrl``
   * - ``run``
     - in
     - Low stops the ring and the output buffer
   * - ``hold``
     - in
     - Holds both PFD flip-flops reset
   * - ``divrst``
     - in
     - Resets both dividers
   * - ``vdd``, ``vss``
     - supply
     - 0.7 V ± 5%

Controller ``pll_ctrl``:

.. list-table::
   :header-rows: 1
   :widths: 22 10 68

   * - Pin
     - Direction
     - Function
   * - ``ref_clk``
     - in
     - The reference, which clocks every flop but the ``fb`` counter
   * - ``rst_n``
     - in
     - Asserts at once and releases on the second rising reference edge
   * - ``fb_clk``, ``early``
     - in
     - From the analog top
   * - ``standby``
     - in
     - Standby request, asynchronous, taken together with bit 0 of CONTROL
   * - ``reg_addr[2:0]``, ``reg_wdata[7:0]``, ``reg_write``
     - in
     - Register bus, sampled on the rising reference edge
   * - ``reg_rdata[7:0]``
     - out
     - Read data, combinational from ``reg_addr``
   * - ``band[2:0]``, ``ratio[2:0]``, ``code[2:0]``, ``preset``, ``isolate``, ``run``, ``hold``, ``divrst``
     - out
     - Loop controls to the analog top, each straight from a flop
   * - ``locked``, ``cal_fail``
     - out
     - Status

Register map
------------

Addresses are 3 bits and data 8 bits. Writes are taken on the rising reference edge.

.. list-table::
   :header-rows: 1
   :widths: 8 14 12 54 12

   * - Address
     - Name
     - Access
     - Contents
     - Reset
   * - 0
     - STATUS
     - read
     - ``locked`` [0], ``cal_fail`` [1], ``ratio_refused`` [2], ``searching`` [3], ``band`` [6:4], standby [7]
       (from the first step into standby to the last step of the wake)
     -
   * - 1
     - RATIO
     - read/write
     - N. An odd N or one outside 8 to 16 is refused, N is kept and ``ratio_refused`` is set until the next legal
       write. Any legal write restarts the band search, which is also the way out of ``cal_fail``.
     - 16
   * - 2
     - BAND
     - read
     - ``band`` [2:0] and ``code`` [6:4] in use
     -
   * - 3
     - CONTROL
     - read/write
     - Standby request [0], ``standby`` pin after its synchronizer [1] (read only)
     - 0
   * - 4
     - TABLE_INDEX
     - read/write
     - Ratio code [5:3] and band [2:0] of a pump-table entry
     - 0
   * - 5
     - TABLE_DATA
     - read/write
     - Pump code [2:0] at TABLE_INDEX, read at the next release. Indices 40 to 63 read 0 and ignore writes.
     - ``model/pump_table.toml``
   * - 6
     - CAL_LOW
     - read/write
     - Lowest final band-search count accepted
     - 48
   * - 7
     - CAL_HIGH
     - read/write
     - Highest final band-search count accepted
     - 102

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 30 25 45

   * - Condition
     - Range
     - Note
   * - Supply ``vdd``
     - 0.665 to 0.735 V
     - 0.7 V ± 5%, one supply for every block
   * - Junction temperature
     - -40 to 125 °C
     -
   * - Reference frequency
     - 400 MHz
     - No other reference frequency was simulated
   * - N
     - 8, 10, 12, 14, 16
     - Set through RATIO, 16 after reset
   * - Output frequency
     - 3.2 to 6.4 GHz
     - N × 400 MHz
   * - Process
     - ASAP7 tt, ss, ff
     - The kit's predictive BSIM-CMG cards. Resistors and capacitors are ideal with a ± 20% spread, and every local
       net carries 0.15 fF of estimated wire load.

The corners are those of ``signoff/pll.limits.toml``: tt at 0.70 V and 25 °C with nominal passives, ss at 0.665 V and
125 °C with passives 20% high, and ff at 0.735 V and -40 °C with passives 20% low. The crossings between them (ss
devices at -40 °C, for example) are in ``doc/crossings.rst``, and the margins with doubled wire loads in
``doc/wire_loads.rst``.

Electrical characteristics
--------------------------

Every figure below is from ``.ci/run`` in a clean clone of commit 6e91b71 (the sign-off run ``pll``), unless the
row names another run. "Transistors" is the schematic netlist of every block on the kit's models, "model" the
behavioural loop fitted at the same corner to that corner's transistor block runs, and "estimate" the model's noise
budget. The jitter is an estimate from the ring's impulse sensitivity and the devices' ``.noise``, because ngspice
has no periodic noise analysis and its devices are silent in a transient.

.. list-table::
   :header-rows: 1
   :widths: 30 12 10 10 10 28

   * - Figure
     - Limit
     - tt
     - ss
     - ff
     - Bench, source
   * - Lowest frequency, every band, both window ends (GHz)
     - ≤ 3.2
     - 1.01
     - 0.740
     - 1.78
     - ``ring``, transistors
   * - Highest frequency, every band, both window ends (GHz)
     - ≥ 6.4
     - 14.26
     - 8.83
     - 23.38
     - ``ring``, transistors
   * - Least overlap of adjacent bands (%)
     - ≥ 10
     - 88.9
     - 84.7
     - 90.1
     - ``ring``, transistors
   * - Phase error over the last 10 cycles of the step run (up to 60 cycles, ended once settled) after a 200 ps
       step with ``fb`` ahead of the reference, N = 16 (ps)
     - ≤ 20
     - 1.02
     - 2.30
     - 4.77
     - ``loop``, transistors
   * - Cycles to settle within 20 ps after a 200 ps step with ``fb`` ahead of the reference (cycles)
     - ≤ 40
     - 8
     - 8
     - 28
     - ``loop``, transistors
   * - Model against transistors on the 200 ps step with ``fb`` ahead of the reference (% of the step)
     - ≤ 20
     - 2.85
     - 4.54
     - 4.68
     - ``loop``, model against transistors
   * - Supply power in lock at 6.4 GHz (mW)
     - ≤ 20 at tt
     - 1.414
     - 0.995
     - 1.937
     - ``loop``, transistors
   * - Reference spur (dBc)
     - ≤ -30
     - -56.0
     - -63.7
     - -47.7
     - ``pump``, transistors
   * - Reference spur under mismatch, each seed at its own lock offset (dBc)
     - ≤ -30
     - -44.3
     - -51.0
     - -41.2
     - ``mismatch``, transistors, worst of 20 seeds
   * - Relock after a 5 us standby at 125 °C (ns)
     - ≤ 150
     - 47.4
     - 49.9
     - 44.9
     - ``relock`` at 125 °C, model with ``pll_ctrl`` through d_cosim
   * - Cold lock from reset, N = 16 (ns)
     - ≤ 2000
     - 936.3
     - 1094
     - 921.3
     - ``model``, model with ``pll_ctrl`` through d_cosim
   * - Closed-loop bandwidth over N = 8 to 16 (MHz)
     - 10 to 40
     - 25.6 to 32.0
     - 30.5 to 37.4
     - 21.2 to 29.8
     - ``model``, ``.ac`` of the fitted loop
   * - Closed-loop peaking over N = 8 to 16 (dB)
     - ≤ 2
     - 0.94
     - 0.99
     - 1.32
     - ``model``, ``.ac`` of the fitted loop
   * - Integrated jitter, 10 kHz to 200 MHz, 6.4 GHz (ps rms)
     - ≤ 5
     - 3.79
     - 4.19
     - 3.86
     - ``model``, estimate
   * - Area (um²)
     - reported
     - 3468
     -
     -
     - ``model``, estimate from fins and capacitors
   * - Output duty cycle over 20 mismatch seeds, untrimmed (%)
     - 48 to 52 (stretch)
     - 46.3 to 54.3
     - 45.7 to 54.5
     - 46.6 to 54.2
     - ``mismatch``, transistors
   * - Period jitter, 20 mV peak to peak of 10 MHz on the supply (ps peak to peak)
     - ≤ 1 (stretch)
     - 0.279
     - 0.442 (``make wireloads`` run of ab55dd8)
     - 0.555
     - ``ripple``, transistors, deterministic

The area counts fins at the density of the kit's INVx8 and capacitors at 10 fF/um², so it is a floor for blocks that
will need guard rings and spacing. Resistors and wire loads are left out.

Standby figures of the ``relock`` bench at 125 °C at every corner (development runs of 6e8d893, schematic). The
first edge and the frequency at restart come from the restart run of the ring alone. The leakage is the sum of the
probes on every path to ``vctrl`` in a 5 us transistor run, a negative value flowing into ``vctrl``. The standby power
covers every block of ``pll`` with the ring stopped, the PFD held, the pump parked and the dividers reset, and leaves
out ``pll_ctrl``.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Figure, 125 °C
     - tt
     - ss
     - ff
   * - Leakage on ``vctrl`` (nA)
     - -0.254
     - -0.483
     - -0.481
   * - Droop of ``vctrl`` over 5 us (mV)
     - -0.042
     - -0.067
     - -0.100
   * - Standby power (mW, budget 0.5)
     - 0.376
     - 0.273
     - 0.600
   * - of which the bias (mW)
     - 0.329
     - 0.241
     - 0.532
   * - Pump's bias back within 3 mV after ``isolate`` falls (ns)
     - 2.70
     - 4.31
     - 3.79
   * - Ring's first edge after ``run`` (ps)
     - 169
     - 211
     - 139
   * - Ring's frequency at restart, against lock (%)
     - -4.9
     - -1.4
     - -10.3
   * - Relock after 5 us (ns, limit 150)
     - 47.4
     - 49.9
     - 44.9

At tt and 25 °C the ring's first edge comes 190 ps after ``run`` at -4.0% (model bench, development run of 6e8d893).
At ff and -40 °C the bias draws 756 uA in standby and the pump, PFD, lock window, preset tap and C1 0.024 uA together
(the standby deck by hand with ``rshunt=1e10``, since its operating point fails without; the stopped ring was not run
there). The relock takes the worse of the measured leakage and the same
leakage with its sign reversed. At ff C1 is 20% low, which is review R11's case.

Standby and wake
----------------

The memory controller parks the clock between bursts by raising the ``standby`` pin or bit 0 of CONTROL. The
controller then stops the loop in three steps, one reference cycle apart, and keeps the band, the pump code and
``vctrl``. The bias generator stays on, and C1 and the bias input stay connected at all times, so the ring restarts
near its old frequency. On wake the same steps are taken back, and ``hold`` and the dividers' reset are released
together on a reference edge, so the first ``fb`` edge comes one divided period after a reference edge. After a
standby that was entered from lock, 8 good cycles are enough for ``locked``.

The times below are from the pin's change, with the pin changing between two rising reference edges as in the logic
bench case ``standby_wake``. The pin's synchronizer takes two to three reference edges.

::

                         t0    A  B  C                       t1    D  E  F             G
   standby  _____________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\_________________________________
   hold     ___________________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\_____________________
   isolate  ______________________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\________________________
   run      ‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\____________________________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾
   divrst   _________________________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\_____________________
   locked   ‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\______________________________________________________/‾‾‾‾‾‾‾‾

A is 6.25 ns after t0, B 8.75 ns and C 11.25 ns, and D, E and F are as far after t1. G is ``locked`` after the
relock.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Event
     - After the pin rises (standby)
     - After the pin falls (wake)
   * - ``hold`` rises, ``locked`` falls
     - 6.25 ns
     -
   * - ``isolate`` rises
     - 8.75 ns
     -
   * - ``run`` falls, ``divrst`` rises
     - 11.25 ns
     -
   * - ``run`` rises
     -
     - 6.25 ns
   * - ``isolate`` falls
     -
     - 8.75 ns
   * - ``hold`` and ``divrst`` fall
     -
     - 11.25 ns
   * - ``locked`` rises (model at tt, no leakage)
     -
     - 46.3 ns
   * - ``locked`` rises after 5 us at 125 °C (model, worst corner)
     -
     - 49.9 ns (ss)

A request during the bias wait or the band search is taken once the search has ended, a request while the loop is
acquiring is taken at once, and a wake during the stop steps retraces them from where they got to. In the failed state
standby stops the ring and ``cal_fail`` stays high. A RATIO write in standby is stored and takes effect once the loop
is awake. ``rtl/README.md`` gives every case, and the logic bench holds a case for each.

Integration
-----------

Reference
   A 400 MHz rail-to-rail clock. Every bench drives ``ref`` from a source with 20 ps edges through a kit inverter that
   stands for the clock driver, and the loop passes the reference's own phase noise inside its 20 to 35 MHz
   bandwidth. The jitter figure above takes a white floor of -150 dBc/Hz at 400 MHz, which gives 0.10 ps of the total.
   A noisier reference adds its own share, which the integrator must budget.

Supply
   One 0.7 V supply feeds every block. The IP draws 1.0 to 2.1 mW in lock at 6.4 GHz (``loop`` bench) and
   0.27 to 0.60 mW in standby at 125 °C. Supply ripple reaches the ring directly. The ``ripple`` bench gives the period
   jitter that 20 mV peak to peak at 10 MHz causes in lock.

Loads
   ``out`` is designed to drive a ``div2`` input, one kit BUFx4 input and 5 fF of wire, which is what every bench
   hangs on it. A clock tree must start from a buffer placed there. ``fb`` drives the PFD, and ``pll_ctrl``'s
   ``fb_clk`` through the block's own wire. ``early`` drives one flop input of ``pll_ctrl`` through its synchronizer.
   The control inputs of ``pll`` are driven from ``pll_ctrl``'s flops through a kit inverter pair in the benches.

Controller timing
   ``pll_ctrl`` runs on the reference. Its routed layout (stock OpenROAD flow, 30 × 30 um) closes at the kit's slow and
   fast corners with a 5% derate, with the ``fb`` clock constrained at 340 ps, the fastest ``fb`` the band search can
   see. ``standby`` and ``rst_n`` may change at any time. Register writes are taken on the rising reference edge.

Start-up
   After ``rst_n`` the controller waits 50 ns for the bias and 100 ns for ``vctrl`` to settle on the preset tap, then
   searches the band in 580 to 770 ns and locks within 2 us. ``cal_fail`` rises if no band reaches the target or lock
   does not come within 1 us of the release. A legal RATIO write restarts the sequence.


Plots
-----

The PNGs are drawn by ``make plots`` (``baize/plots.py``) from the runs named under each. None is from an extracted
layout.

.. figure:: plots/tuning.png
   :width: 100%

   The ring's frequency against ``vctrl`` over the control window for every band at tt, ss and ff (schematic,
   ``make tuning``: ``bench/tuning.sp`` at 11 points a band, development runs on the circuits of this release). The
   window ends agree with the sign-off ring bench within 0.9%.

.. figure:: plots/lock_transient.png
   :width: 100%

   Phase error per reference cycle of the whole transistor loop on the 200 ps step at N = 16, tt and ss, with the
   model's step over it (``loop`` bench of the sign-off run of a clean clone of e8b6475, before the pump's matched
   sinks, which moved the step to 8.8 ps of overshoot at tt and 1.8 ps at ss; the plots were not drawn again for this
   release; the errors are recomputed from its kept waveforms and match its printed ones within 0.01 ps).

.. figure:: plots/cold_lock.png
   :width: 100%

   The model's cold lock at tt with the band search's steps marked: bands 4, 2 and 3 are tried and band 2 is kept,
   and ``locked`` rises 938.8 ns after reset (``model`` bench of the same sign-off run, its cold-lock deck run again
   with ``vctrl`` written out and checked edge by edge against the kept trace).

.. figure:: plots/phase_noise.png
   :width: 100%

   Phase noise at 6.4 GHz by source at ss, the worst corner of the jitter row, an estimate (the ``model`` bench's
   noise budget at ss of the same sign-off run, run again from its fits; it gives the same 4.30 ps).

.. figure:: plots/standby_wake.png
   :width: 100%

   A standby and wake at tt: the control pins, and the phase error of the first ten cycles after the release on
   transistors (schematic) and in the model (``make wake CORNER=tt``, development run; the model there had no restart
   or leakage fit).

What is not met yet
-------------------

Every row of the specification that gates is met at tt, ss and ff in the run above. The items below are not met.
Each stands in ``signoff/pending`` with its figures, and the attempts so far are in ``doc/attempts.rst``.

Stretch rows of the specification
   The output duty cycle spans 45.7 to 54.5% across the corners over 20 mismatch seeds against 48 to 52%. Its spread
   comes from the output buffer's 2-fin input pairs and mirror loads.

Block budgets of the architecture (the rows they protect are met)
   - The static phase offset without mismatch is -0.30 to -0.98 ps, inside the pump's 2 ps, but its spread under
     mismatch has a sigma of 3.5 to 6.6 ps. The least margin from any seed's offset to the lock window is 18.9 ps at
     ss.
   - Standby power is over the architecture's 0.5 mW at ff (0.600 mW at 125 °C), where the bias alone draws
     0.532 mW; tt and ss meet it (0.376 and 0.273 mW).
   - The jitter estimate is 3.8 to 4.2 ps against the architecture's 1.7 ps total (the row's 5 ps is met). The ring
     and the pumps and bias are each over their shares.
   - The ripple on ``vbp`` at 400 MHz is 0.158 mV at ff against 0.15 mV (tt and ss meet it). The reference spur row
     is met with 18 dB of margin at the worst corner.
   - The cold lock takes 1104 ns at ss and 961 ns at ff against the 960 ns budget (the 2 us row is met).

Margins outside the corners
   With the wire loads doubled to 0.30 fF, every row that gates is met at tt, ss and ff, and the PFD's reset pulse
   stays inside its budget (55.3 ps at tt, 76.1 ps at ss). The cold lock at ff takes 1241 ns against the 960 ns budget
   (941 ns at 0.15 fF), and the ``vbp`` ripple at ff 0.186 mV (``doc/wire_loads.rst``, the ``make wireloads`` runs
   of ab55dd8, schematic and model). At the crossings of the ranges that the corners do not reach, the ring, pump and
   model benches run through and every row measured there is met (the transistor loop's step was run at the three
   corners only); the least tuning of a band either side of its preset is 7.6% with ss devices at -40 °C against the
   ring's 15% budget, and a slow drift or a sudden move of supply and temperature between the extremes holds lock in
   four of four moves (``doc/crossings.rst``, the ``make crossings`` runs of 0e068e2, model).

Flow
   The planted fault that drops the fast corner from the flow's repair is not caught, because this block's hold
   paths shrink in step from the slow to the fast corner.
