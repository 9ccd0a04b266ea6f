# baize-clock

baize-clock is a self-biased charge-pump ring PLL for ASAP7 at 0.7 V. It multiplies a 400 MHz reference by N = 8 to
16 in even steps, so it gives 3.2 to 6.4 GHz. It follows Maneatis's self-biased loop: the ring, both charge pumps and
the loop resistor take their bias from one replica-feedback bias generator, and the loop resistor is the 1/gm of the
bias generator's `vbp` output, into which the proportional pump injects its current. A 3-bit band bank absorbs the
process spread. The IP is a pre-layout design on the kit's predictive models, in hand-written SPICE.

```
            up, up_b   ┌────────────┐  vctrl (C1)  ┌──────────┐ vbp, vbn ┌───────────────┐ ring_p/n ┌────────┐
 ref ──►┌─────┐───────►│ pump       │─────────────►│ bias     │─────────►│ ring + 6 band │─────────►│ outbuf │──► out
        │ pfd │ dn,dn_b│ integral + │─────────────►│ replica  │          │ banks         │          └───┬────┘
 fb ───►│     │───────►│ proportional  prop → vbp  └──────────┘          └───────────────┘              │
        └──┬──┘        └────────────┘                                                                 ▼
           │ up, dn    ┌─────────┐                                                             ┌──────┐  ┌──────┐
           └──────────►│ lockwin │──► early                                           fb ◄─────│ divm │◄─│ div2 │
                       └─────────┘                                                             └──────┘  └──────┘
```

## Results

Every figure below comes from the schematic (transistors, or transistors with a fitted behavioural oscillator where
the run says so), never from an extracted layout, since the IP has none yet. The sign-off figures come from
`signoff run signoff/pll.toml` (run `pll`), whose benches are `ring` (`bench/ring.sp`), `pump` (`bench/pump.sp`) and
`loop` (`python3 -m baize.loop`). The behavioural model, the control logic and its flow are not built yet, so their
rows stand in `signoff/pending` and the verdict is `SIGNOFF OPEN`. At ff the ring bench stops with "Timestep too
small" on its `run` source and the pump bench's operating point does not converge, so those rows have no ff figure
and stand in `signoff/pending` too.

| Row | Limit | Worst figure | Corner | Run | Source |
|---|---|---|---|---|---|
| range_low | 3.2 GHz or less | 1.01 GHz (tt), 0.73 GHz (ss), no figure at ff | tt, ss | `ring` bench | transistors |
| range_high | 6.4 GHz or more | 8.84 GHz (ss), 14.3 GHz (tt), no figure at ff | tt, ss | `ring` bench | transistors |
| band_overlap | 10% or more | 84.6% (ss), 88.9% (tt), no figure at ff | tt, ss | `ring` bench | transistors |
| lock_typical | 20 ps or less | 6.3 ps | tt | `loop` bench, settling run | transistor PFD, pumps, bias, C1 and lock window; fitted behavioural ring and dividers |
| lock | 20 ps or less | 12.5 ps | ss | `loop` bench, settling run | as above |
| settling | 40 cycles or less | 12 cycles | ss | `loop` bench, settling run | as above |
| power | 20 mW or less | 1.44 mW | tt | `loop` bench, ten-cycle run | transistors |
| reference_spur | -30 dBc or less | -49.1 dBc (tt), -65.0 dBc (ss), no figure at ff | tt, ss | `pump` bench | transistors |
| model rows, logic, flow | | not built | | | see `signoff/pending` |

The whole transistor loop was also run once at tt with `make loop-full`, from an earlier revision of `bias.sp` in
which the 1 pF `vbp` capacitor went to VDD. With `uic` that capacitor started `vbp` far too high, so the first error
was -384 ps instead of -200 ps. The loop still locked: the error crossed zero by cycle 15, peaked at +47 ps at
cycle 20 and decayed to 7.8 ps over the last ten cycles (`final_error_ps` = 7.8, `settle_cycles` = 40 from the larger
step), at 1.45 mW. Its settling is slower than the settling run's, which suggests that the fitted oscillator misses
some of the ring's dynamics at `vbp`. The model-agreement row, still pending, is the place where this will be
measured.

## The loop bench

The whole transistor loop took 35.8 CPU minutes at tt (`make loop-full`, of which about 4 minutes are the oscillator
runs that find the band and `vctrl`), over the 30 minutes that the specification allows a corner. Sign-off therefore
runs the two shorter runs that the specification names in its place, at every corner:

1. The band whose frequency at the preset tap lies nearest 6.4 GHz is found, and `vctrl` is searched on the
   transistor oscillator (bias, ring, output buffer and dividers). The search's points give the ring's gain to
   `vbp`, and a divider run gives the dividers' latency.
2. The settling run closes the loop at N = 16 with the transistor PFD, pumps, bias, C1 and lock window, and a
   behavioural ring and dividers (`model/blocks/`) fitted to step 1 at that corner. The reference is moved 200 ps
   late and the run lasts 60 reference cycles. It gives `final_error_ps` and `settle_cycles`.
3. Ten reference cycles on transistors alone, started from the same preset with the same step, must show 16 output
   edges for every `fb` period and a phase error that shrinks while `vctrl` rises. The bench fails otherwise. This
   run gives `power_mw`.

The whole PLL's operating point does not converge in ngspice (the lock window's latches and the pump's dummy switches
leave gmin and source stepping without a path), so the loop runs start with `uic` from the bias generator's operating
point, taken from the oscillator run at the same `vctrl`.

Each loop bench is one single-threaded ngspice process at a time, so its wall time is its CPU time. In run `pll` the
loop bench took 20.0 minutes at tt, 19.4 at ss and 23.0 at ff, and the ring bench, the longest, took about 23
minutes at ss. In a fresh clone with an empty HOME, `.ci/run` took 21.7 minutes of wall time on 8 cores (125 CPU minutes), within
the 30 minutes that CI aims at, and ended with `SIGNOFF OPEN`.

## Running it

The project needs ngspice 45 with OSDI support, the ASAP7 kit under `$PDK_ROOT` (`asap7/models` and
`asap7/netlist`), Python 3.11 with NumPy, and the sign-off command `signoff`. Only a last line of `SIGNOFF PASS` from
`signoff run signoff/pll.toml` is signed off. `SIGNOFF OPEN` means that every miss stands in `signoff/pending`.

Two commands do all the set-up on a fresh machine. The first runs the loop bench at tt and prints its lock figures,
and the second passes the unit tests:

```
make loop
make test
```

`make loop` runs the two shorter runs that sign-off uses (see below). `make loop-full` runs the whole transistor loop
for 60 reference cycles, and `make ring` and `make pump` run those benches at one corner (`CORNER=ss`, for example).
`python3 -m baize DECK --corner tt` runs any development deck by hand, with the corner's models and parameters.
`.ci/run` installs what it uses, runs `make test`, runs `signoff run` on every configuration in `signoff/`, and
prints `signoff/pending`.

## Layout

| Folder | Contents |
|---|---|
| `spice/` | one block a file: `pfd_dff`, `pfd`, `lockwin`, `pump`, `c1`, `bias`, `delay_cell`, `band_bank`, `ring`, `outbuf`, `div2`, `divm` and the top `pll` |
| `bench/` | the sign-off decks `ring.sp` and `pump.sp`, and each block's development benches |
| `baize/` | the corner runner, waveform reader, measurements and the loop bench (`python3 -m baize.loop`) |
| `model/` | the behavioural blocks, with the same names and ports as the transistor blocks |
| `signoff/` | `pll.toml`, the locked `pll.limits.toml` and the pending list |
| `doc/` | the design review and the design failures met so far |
| `tests/` | unit tests of the measurement code, with their inputs in `tests/cases/` |
