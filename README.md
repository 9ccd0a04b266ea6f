# baize-clock

baize-clock is a self-biased charge-pump ring PLL for ASAP7 at 0.7 V. It multiplies a 400 MHz reference by N = 8 to
16 in even steps, so it gives 3.2 to 6.4 GHz. It follows Maneatis's self-biased loop: the ring, both charge pumps and
the loop resistor take their bias from one replica-feedback bias generator, and the loop resistor is the 1/gm of the
bias generator's `vbp` output, into which the proportional pump injects its current. A 3-bit band bank absorbs the
process spread, and a small controller in the reference domain finds the band, picks the integral pump current for
N and the band found, and watches lock. Between bursts it parks the loop in a standby state that keeps the band, the
code and the control voltage, so the loop relocks within about 50 ns of the wake. The IP is a pre-layout design on the kit's predictive models, in hand-written
SPICE and synthesisable SystemVerilog.

```
            up, up_b   ┌────────────┐  vctrl (C1)  ┌──────────┐ vbp, vbn ┌───────────────┐ ring_p/n ┌────────┐
 ref ──►┌─────┐───────►│ pump       │─────────────►│ bias     │─────────►│ ring + 6 band │─────────►│ outbuf │──► out
        │ pfd │ dn,dn_b│ integral + │─────────────►│ replica  │          │ banks         │          └───┬────┘
 fb ───►│     │───────►│ proportional  prop → vbp  └──────────┘          └───────▲───────┘              │
        └──┬──┘        └─────▲──────┘       ▲ preset_tap                         │ band                 ▼
           │ up, dn          │ code         │                                  │               ┌──────┐  ┌──────┐
           ▼                 │              │                                  │       fb ◄────│ divm │◄─│ div2 │
      ┌─────────┐       ┌────┴──────────────┴──────────────────────────────────┴──┐    └──────┘  └──────┘
      │ lockwin │─early►│ pll_ctrl: sequencer, band search, lock detector, registers │◄── fb, standby
      └─────────┘       └──────────────────────────────────────────────────────────┘
```

## Results

`doc/datasheet.rst` is the document for a user of the IP. The table below gives every row of
`signoff/pll.limits.toml` at each corner. "Transistors" is the schematic netlist of every block on the kit's models,
"model" the behavioural loop fitted at the same corner to that corner's transistor block runs, and "estimate" the
model's noise budget. No layout has been drawn, so no figure is extracted. The figures are those of the sign-off run
`pll` of a clean clone of commit 000798d (`.ci/run`), which gave every row the same figure as the run of a63763f
before it. Every row that gates is met at every corner but `reference_spur_mismatch`, whose bench is not built yet,
and signoff passed 19 of the spec group's 20 items with that one in `signoff/pending`. The stretch rows are missed,
and the `ripple` bench stopped at ss and ff, where it judged the loop not yet settled. signoff printed that row as
not measured in a note and did not fail it (`signoff/pending`).

| Row | Limit | tt | ss | ff | Bench, source |
|---|---|---|---|---|---|
| range_low | ≤ 3.2 GHz | 1.01 | 0.740 | 1.78 | `ring`, transistors |
| range_high | ≥ 6.4 GHz | 14.26 | 8.83 | 23.38 | `ring`, transistors |
| band_overlap | ≥ 10% | 88.9 | 84.7 | 90.1 | `ring`, transistors |
| lock_typical | ≤ 20 ps | 8.01 | | | `loop`, transistors |
| lock | ≤ 20 ps | 8.01 | 4.65 | 9.26 | `loop`, transistors |
| settling | ≤ 40 cycles | 7 | 7 | 36 | `loop`, transistors |
| model_agreement | ≤ 20% | 1.38 | 2.61 | 2.41 | `loop`, model against transistors |
| power | ≤ 20 mW | 1.451 | (0.981) | (2.069) | `loop`, transistors; the row is judged at tt |
| reference_spur | ≤ -30 dBc | -48.9 | -56.0 | -41.0 | `pump`, transistors |
| reference_spur_mismatch | ≤ -30 dBc | not built | not built | not built | `mismatch`, transistors (`signoff/pending`) |
| relock | ≤ 150 ns | 47.4 | 49.9 | 47.4 | `relock` at 125 °C, model with `pll_ctrl` through d_cosim and the standby run's leakage |
| cold_lock | ≤ 2000 ns | 938.8 | 1096 | 846.3 | `model`, model with `pll_ctrl` through d_cosim |
| bandwidth_low | ≥ 10 MHz | 23.9 | 28.9 | 19.8 | `model`, model `.ac` over N = 8 to 16 |
| bandwidth_high | ≤ 40 MHz | 29.5 | 35.1 | 27.3 | `model`, model `.ac` over N = 8 to 16 |
| peaking | ≤ 2 dB | 1.00 | 1.05 | 1.48 | `model`, model `.ac` over N = 8 to 16 |
| jitter | ≤ 5 ps | 3.92 | 4.30 | 4.02 | `model`, estimate |
| area (stretch) | reported | 3452 µm² | 3452 µm² | 3452 µm² | `model`, estimate from device and capacitor sizes |
| duty_low (stretch) | ≥ 48% | 46.3 | 45.7 | 46.6 | `mismatch`, transistors, 20 seeds (`signoff/pending`) |
| duty_high (stretch) | ≤ 52% | 54.3 | 54.5 | 54.1 | `mismatch`, transistors, 20 seeds (`signoff/pending`) |
| supply_ripple (stretch) | ≤ 1 ps | 16.2 | stops | stops | `ripple`, transistors (`signoff/pending`) |
| logic_bench | 0 cases | 0 of 32 | | | `logic`, RTL through Verilator around the model |
| reset_test | 0 outputs | 0 | | | `logic`, RTL in Icarus |
| flow_violations | 0 | 0 | | | `flow`, routed logic (stock OpenROAD flow) |
| flow_slack | ≥ 0 ps | 20.73 | | | `flow`, worst of setup and hold at the slow and fast corners, 5% derate |

The transistor loop's overshoot on the 200 ps step was 18.1 ps at tt, 10.2 ps at ss and 51.7 ps at ff. At ff it
settles in 36 cycles, inside the 40-cycle row but over the 34-cycle design aim (see "How the loop is held across
corners"). The architecture's block budgets that are missed, while the rows they protect are met, are listed in
`signoff/pending`: the `vbp` ripple at tt and ff, the jitter's total (1.7 ps) and the shares of the ring, of the
pumps and bias and of the reference, and the cold-lock total at ss. Each has its attempts so far in
`doc/attempts.rst`. Two of them, a steered proportional pump and a 3 pF `vbp` capacitor, meet the ripple budget at
every corner and the settling aim at ff in development runs, but have not yet been through the model, the loop
bench at tt and ss and a sign-off run, so the design above is without them.

Minutes of each bench at each corner in the sign-off run of a clean clone of 000798d (`.ci/run`), each bench one
single-threaded ngspice process at a time, with up to eight benches sharing 8 cores and nothing else running. The
command benches print `cpu_minutes`, and the deck benches, the logic bench and the ripple runs that stopped are
timed by the wall clock from their run folders. The flow uses two threads. `relock` runs at 125 °C at every corner.

| Bench | tt | ss | ff |
|---|---|---|---|
| `ring` | 4.8 | 5.2 | 5.1 |
| `pump` | 3.8 | 3.8 | 4.6 |
| `model` | 13.1 | 12.3 | 15.9 |
| `relock` (125 °C) | 8.8 | 7.8 | 10.3 |
| `loop` | 19.9 | 17.8 | 20.5 |
| `mismatch` | 7.3 | 6.5 | 8.3 |
| `ripple` | 24.8 | 23.0 (stopped) | 25.9 (stopped) |
| `logic` (no corners) | 12.7 | | |
| `flow` (no corners) | 8.6 (5.7 wall) | | |

In that clean clone with an empty HOME, `.ci/run` took 74 minutes of wall time on 8 cores, against the 45 minutes
that CI must keep inside and the 30 it aims at. The rows took 45.9 minutes, and the ripple bench at its slowest
corner (25.9 minutes) and the loop bench (20.5) are the longest items. The four planted faults ran after the rows and
took 27.6 minutes, each rerunning its row's bench at every corner. `band_slice` stops the ring in band 7, so
`band_overlap` has no value, `search_compare` fails 30 logic cases, and `prop_legs` raises the model's peaking to
2.96, 3.00 and 3.88 dB at tt, ss and ff, so all three are caught. `flow_fast_corner` is not caught, since the flow's
slack stays at +10.24 ps with the fast corner left out of repair (`signoff/pending`). The run ended with
`SIGNOFF OPEN` and exit 0.

## How the loop is held across corners

The self-biased product zeta*wn holds by itself: the proportional current follows the ring's tail current and its
kick lands on the 1/gm of `vbp`, so zeta*wn came out at 4.1 to 4.6e7 /s at tt, ss and ff on the first loop (from its
review, R19 in `doc/design_review.rst`). The natural frequency does not hold, because wn^2 = I_int*Kc/(N*C1) follows the
ring's node capacitance, and that is set by the band the search finds: 6.4 GHz lands in band 0 at ss, band 2 at tt
and band 4 at ff (loop bench, schematic). The first loop, with one pump code everywhere, overshot 32% at ff and not at
all at ss (whole transistor loop, same review).

The integral pump therefore has a 3-bit code of 1 to 8 units (a unit is 3/128 of the ring's tail current), while the
proportional current stays fixed at about half a tail current. The controller loads the code from a table of N and
the band found, since the band found at a given N tells the process. The table (`model/pump_table.toml`) is written by
`python3 -m baize.codes` from the model's fits at tt, ss and ff: each entry that a corner reaches takes the code whose
two-pole damping lies nearest 1.3, with code 1 (two units) as the least. `rtl/pump_table.sv` is generated from it,
and the loop bench and the model read the same file.

The proportional kick is larger than the ring's linear range for the first cycles of the 200 ps step. At ff with a
1 pF `vbp` capacitor a 200 ps error gave an 81 mV spike, beyond the 30 mV over which the ring slows as `vbp` rises,
and the loop made no correction for five cycles with one unit of integral current (loop bench development run,
schematic). `vbp` now carries 2 pF. At ff the
step still overshoots by about a quarter whatever the code. In development runs of the loop bench at ff (schematic),
two units gave 52 ps of overshoot and 36 cycles to settle, and three units 61 ps and 30 cycles; the model bench at ff
read 2.01 dB of peaking with three units and 1.48 dB with two. The table therefore gives ff's band at N = 16 two
units. The model's step (`baize.model.step` on the ff fits of the model bench, with the code set by hand; a
development run outside the benches), which follows the transistor loop within 3% there, settles in 52 cycles with
one unit and 26 with four.

## The loop bench

`python3 -m baize.loop` (bench `loop`) runs the whole transistor loop at every corner, as the specification asks of
a run that fits in 30 minutes a corner:

1. The preset tap's own operating point gives the preset `vctrl` (`preset_tap_v`). Each band is run on the
   transistor oscillator (bias, ring, output buffer, div2 and its loads) at that voltage, and the band that the
   search would find is kept: the slowest whose frequency is at least 58/64 of 6.4 GHz. A secant search then finds
   the `vctrl` that gives 6.4 GHz in it, and the pump code comes from the table.
2. A run of the whole PLL with the PFD held gives the first `fb` edge after the dividers' release and the reference
   chain's delay. The step run places the reference 200 ps after that edge, so the first error is 200 ps at every
   corner; the bench prints `initial_error_ps` and fails if it is off by more than 5 ps.
3. The whole transistor loop runs 60 reference cycles at N = 16 with trap steps of at most 2 ps (78 a 6.4 GHz
   cycle). It gives `final_error_ps` (the largest error over the last 10 cycles), `settle_cycles`, the overshoot and
   `power_mw` (supply power over the last 10 cycles).
4. The model is fitted at the corner to its own transistor block runs, runs the same step from the same preset, and
   gives `model_error_pct`. The ring's law in the band found and the pump's charges per pulse come from a transistor
   run of single proportional kicks of both signs at that band's 6.4 GHz `vctrl` (`model/README.md`).

The whole PLL's operating point does not converge in ngspice (the lock window's latches leave gmin and source
stepping without a path), so the runs start with `uic` from the pump's and bias generator's joint operating point at
the preset `vctrl`. The reference is a smooth source with 20 ps edges into a kit inverter that stands for the clock
driver, then two more kit inverters.

The step run's largest time step was checked once at tt, on the design before `vbp` went to 2 pF, by running the same
step with steps of at most 3, 2 and 1 ps (that run also predates the initial conditions on the supplies, see
`doc/failures.rst`). The errors did not agree within 0.5 ps, as they had on the first pump:

| Cycle | 0 | 5 | 10 | 15 | 20 | 30 | 40 | 50 | Overshoot | Settling | CPU |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 3 ps | -199.6 | -40.3 | 23.3 | 34.4 | 32.3 | 22.9 | 16.6 | 12.2 | 34.7 ps | 35 cycles | 16 min |
| 2 ps | -199.7 | -47.9 | 15.9 | 28.5 | 27.8 | 20.4 | 14.6 | 10.7 | 29.0 ps | 31 cycles | 21 min |
| 1 ps | -204.1 | -53.9 | 12.0 | 25.7 | 25.5 | 18.8 | 13.5 | 10.0 | 26.3 ps | 29 cycles | 40 min |

The errors are in ps. The 1 ps run placed its reference from a 3 ps alignment run, so its first error is 4 ps larger.
The reworked pump's sharp switch edges make the coarse step overstate the overshoot, so the bench runs at 2 ps, which
lies within 6 ps of the 1 ps run on every fifth cycle and within 3 ps from cycle 15 on. The CPU minutes are those of
the step run alone, with other runs sharing the machine.

## The model

`python3 -m baize.model` (bench `model`) measures every block on transistors at the corner and fits the behavioural
loop of `model/` to them: a Verilog-A ring and divider compiled by OpenVAF (`model/va/vco.va`), behavioural PFD,
pumps, bias and lock window, and a linear phase-domain loop for `.ac`. It prints each N's band, code, zeta, fn,
bandwidth and peaking, the cold lock with `pll_ctrl` through XSPICE `d_cosim` and Verilator from reset at N = 16 with
C1 empty, the jitter estimate and the area. `model/README.md` gives the equations.

The jitter is an estimate, since ngspice has no periodic noise analysis. The ring's impulse sensitivity comes from
36 charge kicks of 0.25 and 0.5 fC in one transistor transient, its device noise from `.noise` at 16 frozen bias
points of a stage, the pumps' and bias generator's noise from `.noise` in their lock state, the dividers' and PFD's
from the edge rate and noise of their last stages, and the reference is a white -150 dBc/Hz floor at 400 MHz. Each is
shaped by the model's closed-loop transfers and integrated from 10 kHz to 200 MHz (`baize/noise.py`). The kit's
model cards carry no noise parameters, so the defaults of BSIM-CMG apply.

## The control logic

`rtl/` holds `pll_ctrl`, clocked from the reference; `rtl/README.md` gives its ports, sequence and registers. The
bench `logic` (`python3 -m baize.logic bench`) runs the Icarus reset test, which counts outputs that are unknown during
or after reset, and then every case in `tests/cases/logic/` through `d_cosim` around the behavioural loop with the
recorded tt fit (`tests/cases/logic/loop_tt.json`) and each case's own band table. `make logic CASES=DIR` runs any
folder of cases.

## The logic's layout flow

`flow/` takes `pll_ctrl` through the kit's stock OpenROAD-flow-scripts flow for asap7 (`$FLOW_HOME`), by
`flow/flow.sh` and `flow/config.mk`. Synthesis uses the slow libraries, repair sees both the slow and the fast corner,
and the routed block (30 x 30 um, 43% of its core) is then timed by `flow/timing.tcl` at each corner alone, on the
kit's slow and fast Liberty with a 5% derate and the flow's extracted parasitics. `flow/constraint.sdc` holds the
400 MHz reference clock, the `fb` clock at the fastest `fb` the band search can see (23.38 GHz at ff divided by 8, so
340 ps), bounds of one `fb` period on the Gray count and the counter's clear across the two domains, and the
register-bus and loop-control budgets. The bench `flow` (`python3 -m baize.flow`) prints the routed block's
violations (the router's last DRC count, antenna nets and the finish report's slew, capacitance and fanout counts)
and the worst setup or hold slack over both corners. At the fastest `fb` the counter's 8-bit increment missed setup at
the slow corner, so its low half's carry is registered one edge ahead (`doc/failures.rst`).

## Standby and relock

`pll_ctrl` takes standby from its pin or from bit 0 of CONTROL. It raises `hold`, then `isolate`, then drops `run`
and raises `divrst`, one reference cycle apart, and on wake it takes the same steps back, releasing `hold` and the
dividers together on a reference edge (`rtl/README.md` gives every case). C1 and the bias input share `vctrl` at all
times, as review R4 asks, and the pump's isolation switch has its pump side driven to `vctrl`.

The `relock` bench (`python3 -m baize.relock`), which sign-off runs at 125 °C at every corner, measures what standby
costs. It fits the blocks as the model bench does. A 5 us transistor run of the pump, C1, the bias, the
preset tap, the PFD and the lock window (`bench/standby.sp`) gives the droop of `vctrl` and the leakage of each path
on it, and a restart run of the ring, the output buffer and the dividers gives the stopped ring's supply current and
its restart. The model bench keeps the restart run alone, since the cold lock starts the ring too. At 125 °C the leakage is 0.16 to 0.34 nA against the architecture's 17 nA, and the droop over 5 us
under 0.07 mV. The model then locks with `pll_ctrl` through d_cosim, stands by for 5 us with that leakage on
`vctrl`, wakes, and gives `relock_ns` from the pin's fall to `locked`, with the leakage's sign reversed as well and
the worse of the two taken. The ring's restart is in the model (`model/README.md`). Standby power is over its 0.5 mW
budget at tt and ff (`signoff/pending`), because the stopped ring's band bank and the pump's servo stay biased.

The logic bench holds a case for each way standby can meet the sequence (during the search, during a relock, twice
in a row, a wake during the stop steps, in the failed state, a RATIO write while stopped), and `standby_100` runs 100
standby and wake cycles around the model with no cycle slip in 4519 locked cycles. `make wake CORNER=tt` runs the
whole transistor PLL from lock into standby and through the first ten reference cycles after a wake, and the model
through the same pin timing (about 11 CPU minutes after `make model`). In that run at tt the ring's first edge came
597 ps after `run` rose and its period was within 1% of its final value 1.35 ns after it, and the phase error after the
release fell from 65.5 ps to 3.5 ps in five cycles. The model's first error was 112.4 ps, because it starts its
dividers' count a whole output period after the release, where the transistor `div2` starts on the next output edge
(`doc/failures.rst`).

## Mismatch and supply ripple

The kit has no mismatch models, so the `mismatch` bench (`python3 -m baize.mismatch`) gives every transistor a
threshold offset of 12 mV at one fin over the square root of its fins, drawn from a normal law keyed by the seed and
the device's name, with seed 0 the nominal and seeds 1 to 20 drawn. For each seed it reads the output buffer's duty
cycle with its real load, and the static phase offset of the PFD, pump and bias in lock from the charge into a held
`vctrl` with aligned clocks and with `fb` 20 ps late. The duty cycle misses the 48 to 52% stretch rows, and the offset
misses the pump's 2 ps budget by a wide margin, although no seed raised `early` (`signoff/pending`,
`doc/failures.rst`).

The `ripple` bench (`python3 -m baize.ripple`) runs the whole transistor PLL at 6.4 GHz from the loop bench's preset,
lets it settle, and adds 20 mV peak to peak of 10 MHz to the supply of every block. It gives the peak-to-peak spread
of the output's periods over one ripple period, and the same figure from the run without ripple, which is the
simulation's own floor. It is deterministic period jitter, not random jitter. At tt the ripple gives 16.2 ps peak to peak against the 1 ps stretch row, and 0.34 ps without it (sign-off run of a
clean clone of a63763f). At ss
the phase error still moved 15.7 ps from one ripple period to the next, and at ff it moved 1.09 ps in one reference
cycle before the ripple, and the bench refuses such windows.

## Plots

`make plots RUNS=FOLDER MODEL_COMMIT=COMMIT` draws the PNGs in `doc/plots/` from a sign-off run folder and the commit
that the run used (the extra is installed with `pip install -e '.[plots]'`): the ring's tuning curves at tt, ss and
ff (from `make tuning`, about 70 CPU minutes), the transistor loop's step at tt and ss with the model over it, the
model's cold lock with the band search's steps, the phase noise by source at ss (an estimate), and a standby and wake
(from `make wake`). The cold lock and the ss noise estimate are run again from the run folder and checked against its
printed figures. The datasheet names the run behind each PNG.

## Doubled wire loads and crossings

No block is drawn yet, so two studies stand where a layout would. `make wireloads` runs the ring, pump, loop and
model benches at tt, ss and ff with `cwire` at 0.15 and at 0.30 fF and writes `doc/wire_loads.rst`, with every
row's margin at both loads and the runs named. At 0.15 fF every row is met. At 0.30 fF the ring and pump rows barely
move, but the loop bench stops at every corner (runts on `fb` at ss, the lock window's threshold at tt and ff), the
model bench stops in the lock window's fit, and the PFD's reset pulse and the `vbp` ripple pass their budgets. These
stand in `signoff/pending` as `wire_loads_*`.

`make crossings` runs each block's shortest bench once at the crossings that the specification's ranges allow (ss
devices at 0.665 V and -40 °C, ff devices at 0.665 V and 125 °C, and the passives 20% against the devices' corner),
the tt crossing with the capacitors 20% low (review R5), and the drift run of review R15, and writes
`doc/crossings.rst`. No row is missed where a figure was measured, but four runs stop (the lock window and the pump
bench with ss devices at -40 °C, a ring run of the model bench with ff devices and passives 20% high, and the jitter
estimate with ss devices at 0.735 V and -40 °C), and a sudden move between the extremes of supply and temperature
loses lock in two of four cases, while a slow drift holds. These stand in `signoff/pending` as `crossing_*`. Neither
study is part of CI.

## Running it

The project needs ngspice 45 with OSDI support and `vlnggen`, OpenVAF, Verilator, Icarus Verilog, Yosys with
`read_slang`, g++, the ASAP7 kit under `$PDK_ROOT` (`asap7/models` and `asap7/netlist`), OpenROAD and KLayout with
OpenROAD-flow-scripts under `$FLOW_HOME`, Python 3.11 with NumPy, and the sign-off command `signoff`. Only a last line of `SIGNOFF PASS` from `signoff run signoff/pll.toml` is signed off.
`SIGNOFF OPEN` means that every miss stands in `signoff/pending`.

```
make test                # unit tests
make rtl                 # pump table, lint and synthesis check of pll_ctrl
make loop CORNER=ss      # the loop bench at one corner
make model CORNER=ff     # the model bench, with the model's own step
make ring pump           # those sign-off benches at one corner
signoff sim signoff/pll.toml relock --corner ff   # the relock bench at 125 °C at one corner
make table               # the pump table from build/model/{tt,ss,ff}/fits.json
make flow                # the logic's OpenROAD flow and its timing at both corners
make wireloads           # doc/wire_loads.rst (about 7 CPU hours)
make crossings           # doc/crossings.rst (about 2.5 CPU hours)
make wake CORNER=tt      # the transistor wake against the model (after make model)
make tuning              # the ring's tuning curves at tt, ss and ff (about 70 CPU minutes)
make plots RUNS=DIR      # doc/plots/*.png from a sign-off run folder
```

`python3 -m baize DECK --corner tt` runs any development deck by hand with the corner's models and parameters.
`.ci/run` installs what it uses, builds the logic, runs `make test`, runs `signoff run` on every configuration in
`signoff/`, and prints `signoff/pending`.

## Layout

| Folder | Contents |
|---|---|
| `spice/` | one block a file: `pfd_dff`, `pfd`, `lockwin`, `pump`, `c1`, `bias`, `preset_tap`, `delay_cell`, `band_bank`, `ring`, `outbuf`, `div2`, `divm` and the top `pll` |
| `rtl/` | `pll_ctrl` and its modules, and the generated pump table |
| `bench/` | the sign-off decks `ring.sp` and `pump.sp`, each block's development benches, and the logic's reset test and `d_cosim` wrapper in `bench/logic/` |
| `baize/` | the corner runner, waveform reader and measurements, and the loop, model, relock, noise, standby, logic, table, flow, mismatch, ripple, wake, plot, wire-load, crossing and drift commands |
| `model/` | the behavioural loop, its Verilog-A oscillator, the phase-domain loop and the pump table |
| `signoff/` | `pll.toml`, the locked `pll.limits.toml` and the pending list |
| `flow/` | the logic's OpenROAD flow: configuration, constraints, the run script and the timing script |
| `doc/` | the datasheet and its plots, the design review, the design failures met so far, the records of attempts at open items, and the wire-load and crossing studies |
| `tests/` | unit tests, their inputs and the logic cases in `tests/cases/`, and the planted faults in `tests/faults/` |
