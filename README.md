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
`signoff/pll.limits.toml` and the project's own rows at each corner. The `ring`, `pump`, `loop`, `mismatch` and
`ripple` benches simulate the schematic netlist of every block on the kit's models; the `model`, `peaking` and
`relock` benches run the behavioural loop fitted at the same corner to that corner's transistor block runs, and the
jitter is the model's noise budget, an estimate. No layout has been drawn, so no figure is extracted. The figures
are those of `.ci/run` in a clean clone of 6e91b71 (spec 22 of 22 items passed). "Before" gives the `make
wireloads` runs of ab55dd8 at 0.15 fF, whose figures the CI run of da1a314 repeated. Between them every transient
deck took `chgtol=1e-18`, the loop bench's step run went from 2 ps to 1 ps, and the fits changed as "CI time"
describes. Every row that gates is met at every corner. The duty-cycle stretch rows are missed, and the ripple
bench at ss stopped on its own step check (a rounding of the printed times, mended in 0ac1297 after the run).
`.ci/run` in a clean clone of a8903e4, alone on the machine, printed the same figure for every row but
`supply_ripple`: 0.2788 ps at tt and 0.4388 ps at ss, and no value at ff, where the ripple bench's ngspice run
passed the 55 wall-clock minutes that `baize/ripple.py` gives it (`supply_ripple_ff` in `signoff/pending`).

| Row | Limit | tt | ss | ff | Before, tt / ss / ff | Bench |
|---|---|---|---|---|---|---|
| supply_ripple (stretch) | ≤ 1 ps | 0.2788 | no value | 0.5554 | 0.2872 / 0.4417 / 0.5418 | `ripple` |
| lock_typical | ≤ 20 ps | 1.024 |  |  | 1.727 | `loop` |
| lock | ≤ 20 ps | 1.024 | 2.3 | 4.772 | 1.727 / 1.892 / 5.144 | `loop` |
| settling | ≤ 40 cycles | 8 | 8 | 28 | 7 / 7 / 29 | `loop` |
| model_agreement | ≤ 20 % | 2.851 | 4.539 | 4.679 | 1.295 / 3.429 / 2.441 | `loop` |
| power | ≤ 20 mW | 1.4138 |  |  | 1.415 | `loop` |
| cold_lock | ≤ 2000 ns | 936.3 | 1093.8 | 921.3 | 946.3 / 1099 / 941.3 | `model` |
| bandwidth_low | ≥ 10 MHz | 25.618 | 30.45 | 21.158 | 25.60 / 30.43 / 21.13 | `model` |
| bandwidth_high | ≤ 40 MHz | 31.956 | 37.375 | 29.756 | 31.91 / 37.34 / 29.68 | `model` |
| peaking | ≤ 2 dB | 0.938 | 0.986 | 1.318 | 0.914 / 0.986 / 1.316 | `model` |
| jitter | ≤ 5 ps | 3.7878 | 4.1912 | 3.8599 | 3.788 / 4.193 / 3.851 | `model` |
| area (stretch) | reported um2 | 3468.4 | 3468.4 | 3468.4 | 3456 | `model` |
| logic_bench | ≤ 0 cases | 0 |  |  | 0 | `logic` |
| reset_test | ≤ 0 outputs | 0 |  |  | 0 | `logic` |
| relock | ≤ 150 ns | 47.4 | 49.9 | 44.9 | 47.4 / 49.9 / 44.9 | `relock` |
| reference_spur_mismatch | ≤ -30 dBc | -44.29 | -51.0 | -41.21 | -44.31 / -51.01 / -41.25 | `mismatch` |
| duty_low (stretch) | ≥ 48 % | 46.304 | 45.685 | 46.636 | 46.28 / 45.69 / 46.60 | `mismatch` |
| duty_high (stretch) | ≤ 52 % | 54.292 | 54.502 | 54.171 | 54.26 / 54.50 / 54.12 | `mismatch` |
| flow_violations | ≤ 0 violations | 0 |  |  | 0 | `flow` |
| flow_slack | ≥ 0 ps | 27.25 |  |  | 27.25 | `flow` |
| range_low | ≤ 3.2 GHz | 1.01169 | 0.740253 | 1.77931 | 1.012 / 0.7403 / 1.779 | `ring` |
| range_high | ≥ 6.4 GHz | 14.2554 | 8.83494 | 23.377 | 14.26 / 8.835 / 23.38 | `ring` |
| band_overlap | ≥ 10 % | 88.9286 | 84.7235 | 90.1356 | 88.93 / 84.72 / 90.13 | `ring` |
| reference_spur | ≤ -30 dBc | -56.0477 | -63.7023 | -47.6691 | -55.95 / -63.60 / -47.39 | `pump` |
| loop_peaking | ≤ 2 dB | 0.938 | 0.986 | 1.318 | 0.914 / 0.986 / 1.316 | `peaking` |
| band_search | ≤ 0 cases | 0 |  |  | new | `search` |

The transistor loop's overshoot on the 200 ps step is 6.0 ps at tt, none at ss and 33.6 ps at ff at 1 ps steps (8.0 and 35.3 ps at tt and ff
at 2 ps). The architecture's block budgets that are missed, while the rows they protect are met, are listed in
`signoff/pending`: the `vbp` ripple at ff, the jitter's total (1.7 ps) and the shares of the ring, of the pumps and
bias and of the reference, the cold-lock total at ss, the static phase offset under mismatch and the standby power.
Each has its attempts so far in `doc/attempts.rst`.

C1, the bias generator's `vbp` capacitor and the pump's `vctrl_copy` capacitor return to VDD, as every capacitor on a
PMOS bias does, so that VDD - `vctrl` and VDD - `vbp` hold through supply noise as in Maneatis's loop. Those on NMOS
biases (`vbn`, the sink gates, the servo) return to ground. An empty C1 therefore holds `vctrl` at VDD at power-up,
and the preset tap pulls it down to within 2 mV of the window's centre 114, 174 and 69 ns after a 10 ns supply ramp
at tt, ss and ff (`bench/preset_tap.sp`, schematic development runs), ahead of the first band count 185 ns after
power-up. With an ideal supply the change moves no figure (every row of the loop, model and relock benches gave the
same figure on it in development runs before the pump's rework). Its effect is on the supply ripple, below.

## CI time

CPU minutes of each bench at each corner in `.ci/run` of a clean clone of a8903e4 with an empty HOME (`CI=true`,
8 cores), alone on the machine. Each bench prints its own CPU minutes, its ngspice runs included; the deck benches
(`ring`, `pump`) and the logic benches are timed from their run folders.

| Bench | tt | ss | ff | Longest parts |
|---|---|---|---|---|
| `ripple` | 47.5 | 55.9 | over 65 (stopped at its run's 55 wall-clock minutes) | run over the settling and one ripple period at 0.78 ps: 38.8, 48.0, stopped |
| `loop` | 58.4 | 29.5 | 63.8 | step run at 1 ps: 46.2 (60 cycles), 19.7 (ended at 30), 49.5 (60); model fit 9.0, 6.2, 10.7 |
| `model` | 24.6 | 21.7 | 28.1 | fit 13.5, 12.0, 14.7 (kicks 5.7, 4.4, 6.4); jitter of the ring 8.1, 7.2, 9.7 |
| `mismatch` | 15.8 | 14.3 | 18.4 | 20 seeds |
| `relock` (125 °C) | 16.7 | 14.3 | 15.6 | fit 12.2 at tt (kicks 5.6, ring bands 4.0), standby 1.8, two relocks 2.6 |
| `peaking` | 9.2 | 7.6 | 10.7 | kicks and ring bands |
| `ring` (wall) | 8.9 | 8.9 | 9.7 | |
| `pump` (wall) | 7.3 | 6.5 | 9.2 | |
| `logic` (wall, no corners) | 14.9 | | | 39 cases and the reset test |
| `search` (wall, no corners) | 0.9 | | | three cases of the band search |
| `flow` (no corners) | 9.5 | | | |

The rows took 81.8 minutes of wall time and about 590 CPU minutes (the ripple bench at ff counted as the 10.3 it
printed before its run and the 55 its run was given), against the 280 asked, and the five planted faults 27.2
minutes, since the `prop_legs` fault reruns the peaking bench at tt, ss and ff one after another. The whole
`.ci/run` took 109.9 minutes (exit 0, `SIGNOFF OPEN`, faults 4 of 5 caught with `flow_fast_corner` the listed miss).
The same benches took 73.2 minutes and about 490 CPU minutes for the rows in `.ci/run` of a clean clone of 6e91b71,
which shared the machine with development runs in its first 22 minutes; the model, mismatch, relock and peaking
benches, whose decks and fits are the same in both commits, took 1 to 31% more CPU minutes in the later run, and the
cause was not looked into. Three things keep CI over 50 minutes. `chgtol=1e-18` in every transient deck costs 30 to 70% in
the fits' decks (the kick run took 4.5 CPU minutes at tt in the run of 6e91b71 where it took 2.4 to 3.3 before), and
1 ps in the loop bench's step run, which the half-step runs below ask for, costs 13 to 17% more again. The step run
ends early only at ss, since at tt and ff the error still falls on the loop's slow pole by more than its 0.08 ps rule
between reads up to the 60th cycle. The ripple bench was not cut and takes 47 to over 65 CPU minutes a corner, so
the ripple and loop benches at ff alone run about an hour each. The rows' figures of both runs are those of the
results table above, but `supply_ripple` in the later run, given beside that table.

What the cuts saved: the pump sweeps, which ran twice at ff with `rshunt` and swept all eight codes over the whole
supply, take 0.3 to 1.0 CPU minutes a fit instead of 1 to 10.5; the model, peaking and relock benches fit only the
bands their searches count (five of eight at tt for the model and peaking benches, three for the relock bench); the
loop bench leaves the lock window out of its fit; the lock window's sweep spans 20 to 60 ps instead of 10 to 100 ps
(1.2 CPU minutes instead of 2.3 at tt); the `search_compare` fault reruns a three-case bench instead of the
39-case logic bench, and the `band_slice` fault fails the ring bench's start check in under half a minute.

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
one unit and 26 with four. Those runs predate the pump's matched sinks. With the sinks and the proportional sink as
two gates in series (see "Mismatch and supply ripple"), the same code at ff overshoots 36.1 ps and settles in 30
cycles, and the model reads 1.32 dB of peaking there (sign-off run of a clean clone of 27af9bc). The table was not
generated again on the new fits, so the codes are those chosen on the old ones.

## The loop bench

`python3 -m baize.loopbench` (bench `loop`) runs the whole transistor loop at every corner, as the specification asks of
a run that fits in 30 minutes a corner:

1. The preset tap's own operating point gives the preset `vctrl` (`preset_tap_v`). Each band is run on the
   transistor oscillator (bias, ring, output buffer, div2 and its loads) at that voltage, and the band is chosen by
   `pll_ctrl`'s own binary search (`baize/band_search.py`: keep a bit at 58 of 64 counts, `cal_fail` outside 48 to
   102), which runs only the bands that it counts. A secant search then finds
   the `vctrl` that gives 6.4 GHz in it, and the pump code comes from the table.
2. A run of the whole PLL with the PFD held gives the first `fb` edge after the dividers' release and the reference
   chain's delay. The step run places the reference 200 ps after that edge, so the first error is 200 ps at every
   corner; the bench prints `initial_error_ps` and fails if it is off by more than 5 ps.
3. The whole transistor loop runs at N = 16 with trap steps of at most 1 ps (156 a 6.4 GHz cycle) and a charge
   tolerance of 1e-18 C. It runs in parts of five reference cycles through `ngspice -p` and ends once the last 15
   cycles lie inside 20 ps and the largest errors over the last 10 cycles, over the 10 before the previous read and
   over the newest 5 agree within 0.08 ps, or after 60 cycles. It gives `final_error_ps` (the largest error over the last 10 cycles), `settle_cycles`, the overshoot
   and `power_mw` (supply power over the last 10 cycles).
4. The model is fitted at the corner to its own transistor block runs, runs the same step from the same preset, and
   gives `model_error_pct`. The ring's law in the band found and the pump's charges per pulse come from a transistor
   run of single proportional kicks of both signs at that band's 6.4 GHz `vctrl` (`model/README.md`).

The whole PLL's operating point does not converge in ngspice (the lock window's latches leave gmin and source
stepping without a path), so the runs start with `uic` from the pump's and bias generator's joint operating point at
the preset `vctrl`. The reference is a smooth source with 20 ps edges into a kit inverter that stands for the clock
driver, then two more kit inverters.

The step run's largest time step was chosen from runs of the whole 60 cycles at 2, 1 and 0.5 ps, all with
`chgtol=1e-18` (development runs of 6fe88de, `python3 -m baize.loopbench --full --max-step`, schematic). The
transistor errors on every fifth cycle, in ps:

| Corner, step | 0 | 5 | 10 | 15 | 20 | 25 | 30 | 40 | 50 | 55 | Final | Settling | Agreement | Step run CPU |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt, 2 ps | -199.5 | -49.3 | 1.0 | 8.0 | 6.7 | 5.2 | 4.1 | 2.3 | 1.3 | 1.0 | 1.345 | 7 | 1.613% | 26.8 min |
| tt, 1 ps | -199.5 | -51.8 | -1.9 | 5.9 | 5.6 | 4.4 | 3.5 | 2.0 | 1.1 | 0.7 | 1.059 | 8 | 2.869% | 31.5 min |
| tt, 0.5 ps | -199.5 | -52.8 | -2.8 | 5.2 | 5.0 | 4.0 | 3.1 | 1.7 | 0.9 | 0.5 | 0.858 | 8 | 3.373% | 53.2 min |
| ff, 2 ps | -199.5 | -69.5 | 23.1 | 35.2 | 29.5 | 22.9 | 17.6 | 9.9 | 5.1 | 3.6 | 5.076 | 28 | 2.926% | 31.4 min |
| ff, 1 ps | -199.6 | -73.1 | 20.2 | 33.6 | 28.7 | 22.5 | 17.2 | 9.5 | 4.7 | 3.2 | 4.749 | 28 | 4.679% | 35.4 min |
| ff, 0.5 ps | -199.5 | -74.6 | 19.2 | 33.0 | 28.4 | 22.3 | 17.0 | 9.3 | 4.6 | 3.1 | 4.649 | 28 | 5.423% | 57.0 min |

The model's trace is the same in every run of a corner (its fit runs at its own steps): -46.8, 2.8, 10.0, 9.1, 8.3,
6.2, 3.8, 2.6 and 2.3 ps at tt and -63.7, 26.2, 39.5, 33.9, 26.3, 20.0, 10.6, 5.7 and 3.6 ps at ff on cycles 5 to
55 as above. Against the run at half its step, 2 ps moves the model's agreement by 1.26 points at tt and 1.75 at
ff, over the one point asked, while 1 ps keeps the final error within 0.21 ps, the settling within a cycle and the
agreement within 0.50 points at tt and 0.74 at ff, and its trace lies within 1.5 ps of the 0.5 ps run on every
fifth cycle. The step run therefore takes 1 ps, which costs 17% (tt) and 13% (ff) more CPU than 2 ps on a whole
run. `chgtol=1e-18` itself cost 29% in the step run at ff at 2 ps (28.6 against 22.2 CPU minutes in a review run
of 4f14415). The loop's other decks (the search, the alignment and the fits' kick run) keep 2 ps.

## The model

`python3 -m baize.model` (bench `model`) measures every block on transistors at the corner and fits the behavioural
loop of `model/` to them: a Verilog-A ring and divider compiled by OpenVAF (`model/va/vco.va`), behavioural PFD,
pumps, bias and lock window, and a linear phase-domain loop for `.ac`. It prints each N's band, code, zeta, fn,
bandwidth and peaking, the cold lock with `pll_ctrl` through XSPICE `d_cosim` and Verilator from reset at N = 16 with
C1 empty (`vctrl` at VDD), the jitter estimate and the area. `model/README.md` gives the equations.

The `peaking` bench (`python3 -m baize.peaking`) fits only what the model's `.ac` takes: every band's ring with its
held parts alone, the proportional kicks, the pump, the bias, the dividers and the PFD, and no cold lock or jitter
estimate. It prints the same bandwidth and peaking figures as the model bench (equal figure for figure at tt and ff
in development runs, and in the sign-off run of 27af9bc at every corner), in about a third of the time. The
project's own row `loop_peaking` in `signoff/pll.toml` holds its peaking to the specification's 2 dB, and the
planted fault `prop_legs` reruns it in place of the whole model bench.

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
costs. It fits the blocks as the model bench does, but the ring only in the bands that `pll_ctrl`'s search counts,
so the model's ring stops in the others, as no search step reaches them. A 5 us transistor run of the pump, C1, the bias, the
preset tap, the PFD and the lock window (`bench/standby.sp`) gives the droop of `vctrl` and the leakage of each path
on it, and a restart run of the ring, the output buffer and the dividers gives the stopped ring's supply current and
its restart. The model bench keeps the restart run alone, since the cold lock starts the ring too. At 125 °C the leakage is 0.16 to 0.34 nA against the architecture's 17 nA, and the droop over 5 us
under 0.07 mV. The model then locks with `pll_ctrl` through d_cosim, stands by for 5 us with that leakage on
`vctrl`, wakes, and gives `relock_ns` from the pin's fall to `locked`, with the leakage's sign reversed as well and
the worse of the two taken. The ring's restart is in the model (`model/README.md`).

In standby the band bank's plate keepers return to decoded keep levels, so no keeper carries current with the ring
running or stopped, and the pump parks while `isolate` is high: every bias branch stops, the servo's trim gate is held
behind an SRAM-threshold pass, `vctrl_copy` is tied to `vbp`, and on wake a boost branch lands `vnb` and `vpb` within
5 ns, before the first comparison (`doc/failures.rst` gives the steps that led there). The relock bench prints the
standby supply of every block. Development runs of 6e8d893 (schematic, 125 °C, `signoff sim signoff/pll.toml relock
--at temp=125`) give:

| Standby supply at 125 °C | tt | ss | ff |
|---|---|---|---|
| bias (uA) | 469.8 | 362.3 | 723.1 |
| pump, parked (uA; running 146 to 221) | 1.69 | 1.22 | 2.29 |
| stopped ring with its band banks (uA) | 37.6 | 26.2 | 51.4 |
| output buffer (uA) | 27.9 | 19.9 | 38.6 |
| dividers, PFD with the lock window, preset tap, C1 (uA) | 0.72 | 0.50 | 1.00 |
| whole IP without `pll_ctrl` (mW, budget 0.5) | 0.376 | 0.273 | 0.600 |
| the bias alone (mW) | 0.329 | 0.241 | 0.532 |
| pump's bias back within 3 mV after `isolate` falls (ns) | 2.70 | 4.31 | 3.79 |
| relock, the `relock` row (ns, at most 150) | 47.4 | 49.9 | 44.9 |

Before, the same bench gave 0.536, 0.371 and 0.962 mW (sign-off run of a clean clone of 27af9bc). The budget is met
at tt and ss and missed at ff, where the bias alone draws 0.532 mW; the bias is left as it runs, and the miss stands
in `signoff/pending` as `standby_power`. At ff and -40 °C the standby deck's operating point fails as drawn; with
`rshunt=1e10` on every node (a hand run of `bench/standby.sp`, development run of 6e8d893) the bias draws 756 uA and
the pump, PFD, lock window, preset tap and C1 0.024 uA together, 0.556 mW before the stopped ring and buffer, which
were not run there. `pll_ctrl` is not simulated in standby.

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
`vctrl` with `fb` at 0, +30 and -30 ps from the reference, taking the zero on its own side, since the charge bends at
zero skew. The same runs give each seed's 400 MHz currents into `vbp` and `vctrl` at its own offset, as a locked loop
holds it. The ripple they make (the `vbp` current through that node's impedance, which one held run of the worst seed
measures, and the `vctrl` current through C1) and the ring's gains give each seed's spur, as `bench/pump.sp` takes
it, and the worst over the seeds is `spur_max_dbc`. The held run fails the bench if its charge is more than 1 ps from
lock or its current more than 1 dB from the estimate. The bench also prints the least margin from any seed's offset
to the lock window's threshold.

| Mismatch bench, 20 seeds | tt | ss | ff |
|---|---|---|---|
| worst spur (dBc) | -44.6 | -51.3 | -41.7 |
| offset, mean and sigma (ps) | -0.30, 4.86 | -2.21, 6.55 | 0.95, 3.45 |
| offset, least and greatest (ps) | -10.5, +12.0 | -16.1, +13.4 | -4.9, +6.0 |
| least margin to the lock window (ps) | 28.5 | 18.9 | 30.1 |
| duty cycle (%) | 46.3 to 54.3 | 45.7 to 54.5 | 46.6 to 54.1 |

The figures are those of the sign-off run of a clean clone of 27af9bc. The offset's sigma was 11.3, 15.7 and 7.6 ps
before, mostly from the replica's one-unit sink and the integral sinks, and its nominal 4.1 to 4.8 ps came from the
lock window loading `up` and `dn` but not `up_b` and `dn_b`. The sinks, the `vnb` diode and the proportional sink are
now two gates in series at twice the fins, the replica is four units built like a code slice, and `spice/pll.sp` gives
`up_b` and `dn_b` the lock window's input gates turned over (`lockwin_load`), which draw no static current. The
nominal offset is now -0.30, -0.98 and -0.54 ps, inside the pump's 2 ps budget, while the sigma still misses it
(`signoff/pending`). The duty cycle misses its 48 to 52% stretch rows.

The `ripple` bench (`python3 -m baize.ripple`) runs the whole transistor PLL at N = 16 with 20 mV peak to peak of 10
MHz on the supply of every block from time zero, with steps of at most 0.78 ps (200 a 6.4 GHz cycle). It starts the
loop where the ring, in the whole PLL with its PFD held, gives 6.4 GHz, since the band search's `vctrl` lies 0.4 to
1.0 mV from the whole PLL's lock value and the loop's slow pole would take about 30 reference cycles to take that up.
Once the phase error and each reference cycle's mean period repeat over one ripple period (within 5 ps and 0.1 ps,
with no slip), it reads the peak-to-peak spread of the output's periods over the last ripple period. A loop that has
not settled runs 2 more reference cycles at a time, up to 30, through `ngspice -p` with `stop` and `resume`, and only
then fails. It is deterministic period jitter, not random jitter. It also prints the oscillator's static supply
sensitivity at 6.4 GHz, with VDD - `vctrl` held as C1 on VDD holds it.

| Ripple bench | tt | ss | ff |
|---|---|---|---|
| period jitter, peak to peak (ps) | 0.285 | 0.438 | 0.532 |
| supply sensitivity (%/%) | -0.0126 | -0.0522 | +0.0339 |
| settling cycles used | 20 | 18 | 22 |

With C1 and the `vbp` capacitor on ground the same supply ripple gave 16.2 ps at tt (sign-off run of a63763f), since
the supply appeared across the PMOS loads' gates as if `vctrl` had moved. In development runs before the pump's
matched sinks the bench gave 0.463 ps at ss with the ripple and 0.304 ps without it, so the ripple added about 0.16 ps
there, and 0.295 ps at tt with 2 ps steps against 0.331 ps at 0.78 ps, so the coarse step reads 11% low. The
figures in the table come from the sign-off run of a clean clone of 27af9bc.

## Plots

`make plots RUNS=FOLDER MODEL_COMMIT=COMMIT` draws the PNGs in `doc/plots/` from a sign-off run folder and the commit
that the run used (the extra is installed with `pip install -e '.[plots]'`): the ring's tuning curves at tt, ss and
ff (from `make tuning`, about 70 CPU minutes), the transistor loop's step at tt and ss with the model over it, the
model's cold lock with the band search's steps, the phase noise by source at ss (an estimate), and a standby and wake
(from `make wake`). The cold lock and the ss noise estimate are run again from the run folder and checked against its
printed figures. The datasheet names the run behind each PNG.

## Doubled wire loads and crossings

No block is drawn yet, so two studies stand where a layout would. `make wireloads` runs every sign-off bench that
simulates the blocks (ripple, loop, model, mismatch, relock, peaking, ring and pump) at tt, ss and ff with `cwire` at
0.30 fF, relock at 125 °C as sign-off runs it, and writes `doc/wire_loads.rst` with the margin of every row of those
benches at both loads and the runs named. Each bench and corner is one single-threaded `signoff sim` run, with `CORES`
of them at once (default 8). The 0.15 fF side is run the same way (about 7.3 CPU hours a load), or read with
`SIGNOFF_RUN=build/signoff/pll` from a `make signoff` run of the same commit, which records its commit beside the
run's report. The page says which side came from which run. The rows of the logic and flow benches judge RTL and are
out of the wire load's reach. The page comes from the `make wireloads` runs of ab55dd8 at both loads (schematic for the blocks, model and estimate for the loop). Every row that gates is met at tt, ss and ff at 0.30 fF as at 0.15 fF, and no row's margin moves by more than a quarter of itself: at 0.30 fF lock reads 4.03, 0.73 and 6.37 ps, settling 6, 7 and 31 cycles, peaking 0.94, 1.02 and 1.31 dB, the jitter estimate 3.74, 4.20 and 3.80 ps, the spur under mismatch -43.4, -51.0 and -40.1 dBc, relock at 125 °C 47.4, 49.9 and 47.4 ns and the supply ripple 0.33, 0.60 and 0.61 ps. Of the architecture's budgets the PFD's reset pulse keeps inside 60 ps at tt and 80 ps at ss (55.3 and 76.1 ps), the `vbp` ripple at ff stays over its 0.15 mV (0.186 mV), and the cold lock at ff grows from 941 to 1241 ns against its 960 ns budget (the 2 us row is met), with the same band search and 300 ns more before `locked` rises (`wire_loads_vbp_ripple` and `wire_loads_cold_lock` in `signoff/pending`).

`make crossings` runs each block's shortest bench once at the crossings that the specification's ranges allow (ss
devices at 0.665 V and -40 °C, ff devices at 0.665 V and 125 °C, and the passives 20% against the devices' corner),
the tt crossing with the capacitors 20% low (review R5), and the drift run of review R15, and writes
`doc/crossings.rst`. In the runs of a clean clone of 0e068e2 (schematic for the blocks, model and estimate for the
loop) the ring, pump and model benches ran through at every crossing and no row measured there is missed; the
transistor loop's step was run at the three corners only. Block budgets and design
aims missed there stand in `signoff/pending` as `crossing_*`: the least tuning of a band either side of its preset
(7.6% against 15% with ss devices at -40 °C), the greatest bandwidth (39.4 MHz against the 38 MHz aim with ss devices
and the passives low), the cold lock against its 960 ns budget (1214 ns with ss devices and the passives low) and the
jitter budgets, as at the corners. In the drift run, with C1 on VDD, a slow drift and a sudden move between the
extremes of supply and temperature both held lock in four of four moves. Both studies run `signoff sim` and read back their runs through `baize/study.py`.
Neither study is part of CI.

## Running it

The project needs ngspice 45 with OSDI support and `vlnggen`, OpenVAF, Verilator, Icarus Verilog, Yosys with
`read_slang`, g++, the ASAP7 kit under `$PDK_ROOT` (`asap7/models` and `asap7/netlist`), OpenROAD and KLayout with
OpenROAD-flow-scripts under `$FLOW_HOME`, Python 3.11 or later with `venv` (NumPy and pytest come from PyPI into `build/venv`), and the sign-off command `signoff`. Only a last line of `SIGNOFF PASS` from `signoff run signoff/pll.toml` is signed off.
`SIGNOFF OPEN` means that every miss stands in `signoff/pending`.

`make install` makes a virtual environment under `build/venv` with the machine's `python3` (3.11 or later, an
externally managed system Python included) and installs the project into it, and every target runs from there. The
command benches call `python3`, so put `build/venv/bin` first on the path before running `signoff` by hand, as
`.ci/run` does: `export PATH=$PWD/build/venv/bin:$PATH`.

```
make install             # build/venv, with the project and pytest
make test                # unit tests
make rtl                 # pump table, lint and synthesis check of pll_ctrl
make loop CORNER=ss      # the loop bench at one corner
make model CORNER=ff     # the model bench, with the model's own step
make ring pump           # those sign-off benches at one corner
signoff sim signoff/pll.toml relock --corner ff --at temp=125   # the relock bench at 125 °C at one corner
signoff sim signoff/pll.toml peaking --corner tt  # the model's .ac alone
signoff sim signoff/pll.toml ripple --corner ss   # the supply-ripple bench at one corner
make table               # the pump table from build/model/{tt,ss,ff}/fits.json
make flow                # the logic's OpenROAD flow and its timing at both corners
make signoff             # the whole sign-off, with a record of its commit in build/signoff/pll
make wireloads           # doc/wire_loads.rst (about 7.3 CPU hours a load; CORES=8, SIGNOFF_RUN=build/signoff/pll)
make crossings           # doc/crossings.rst (about 2.5 CPU hours, CORES runs at once)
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
| `baize/` | the corner runner, waveform reader and measurements, and the loop, model, peaking, relock, noise, standby, logic, table, flow, mismatch, ripple, wake, plot, wire-load, crossing and drift commands, the studies' shared runner and run readers, and the CPU timer that every bench prints its parts with |
| `model/` | the behavioural loop, its Verilog-A oscillator, the phase-domain loop and the pump table |
| `signoff/` | `pll.toml`, the locked `pll.limits.toml` and the pending list |
| `flow/` | the logic's OpenROAD flow: configuration, constraints, the run script and the timing script |
| `doc/` | the datasheet and its plots, the design review, the design failures met so far, the records of attempts at open items, and the wire-load and crossing studies |
| `tests/` | unit tests, their inputs and the logic cases in `tests/cases/`, and the planted faults in `tests/faults/` |
