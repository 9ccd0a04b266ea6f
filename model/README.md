# Behavioural loop

`pll_model.sp` is the whole PLL in behavioural form, with the same control ports as the transistor top. We use it
where the transistor loop is too slow: the loop bench's phase step, the `.ac` figures over N, cold lock, relock and
the logic bench, which closes `pll_ctrl` around it through d_cosim. Its parameters are measured on the transistor
blocks at the corner being judged, by `python3 -m baize.model`, so the model carries no numbers from another corner.
Only a few shapes are fixed by hand: the 20 ps edges, the bend limit of the ring and the tap switches.

## Blocks

| Block | File | Form |
|---|---|---|
| `pfd` | `blocks/pfd.sp` | XSPICE flip-flops and a delayed reset, so aligned inputs give UP and DN pulses of `pfd_reset_ps` |
| `lockwin` | `blocks/lockwin.sp` | XSPICE flops that flag UP ahead of DN by more than `lockwin_up_ps`, or DN ahead by more than `lockwin_dn_ps` |
| `pump` | `blocks/pump.sp` | B-sources, integral current by code into `vctrl`, proportional current into `vbp` |
| `c1` | `blocks/c1.sp` | ideal capacitor `c1_farad` scaled by `cscale` |
| `bias` | `blocks/bias.sp` | static maps of the replica loop, a lag on `vbn`, and the 1/gm and capacitance of `vbp` |
| `vco` | `va/vco.va` | Verilog-A ring, output buffer and both dividers, giving `fb` directly |
| preset tap | `pll_model.sp` | the tap block's measured voltage behind its Thevenin resistance, switched in by `preset` through an ideal 10 ohm switch |
| standby leakage | `pll_model.sp` | a current `vctrl_leak` drawn from `vctrl` while `isolate` is high |

The XSPICE gates and bridges carry every delay in ps, because their default is 1 ns.

### Oscillator and dividers

The ring's frequency in band b is

    f = f0_b + kp_b*dp + kn_b*dn + kq_b*bend^2
    dp = vbp - vbp0_b,  dn = vbn - vbn0_b
    bend = bend_limit*tanh((dp - vbp_per_vbn*dn)/bend_limit)

smoothly clamped to [fmin_b, fmax_b]. Here `vbp_per_vbn` is the slope of the bias's own map from `vbn` to `vbp`, so
`bend` is the distance of `vbp` from the level that the bias would give with the present `vbn`. Along the bias maps
`bend` stays near zero and the ring follows `kp` and `kn`. A proportional kick moves `vbp` alone, and there the
ring is far from linear. At tt in band 2, pulling `vbp` 20 mV down speeds the ring by 0.22 GHz, while pushing it
20 mV up slows it by only 0.12 GHz, and beyond about 30 mV up the ring speeds up again. The `kq` term carries that
bend, and a kick that slows the ring counts for less than one that speeds it up. `bend_limit` (100 mV) keeps the
square law to the size of a kick, so that large static moves of `vctrl`, where the bias maps bend, do not run away.

A kick is over in a few hundred ps, and the ring answers it with a smaller slope and a sharper bend than a held
current shows. At ff in band 4 a held current gives -9.3 GHz/V and 117 GHz/V², and kicks give -8.1 GHz/V and
249 GHz/V², which turns the slowing around 16 mV up instead of 40 mV. Fitted to held currents, the model moved the
ring's phase 2.5 times as far as the transistors did for a 200 ps DN kick. The band that 6.4 GHz uses therefore
takes `kp`, `kq` and `f0` from the kick run (see Fits), and its `kn` moves with `kp` so that a static `vctrl`
keeps the gain that the held run measured. The other bands keep the held run's law.

The divided phase is integrated on an internal node, one volt to one `fb` cycle:

    d(phase)/dt = run * f / N,  N = 2*min(ratio + 4, 8)

`fb` rises at each whole cycle of the phase with 20 ps edges, from `vss` to `vdd`. While `divrst` is high the phase
is held at `-latency*f/N`, so the first `fb` edge comes N ring cycles plus the dividers' latency after the release.
`run` low stops the phase. No 6.4 GHz waveform is made, so the time step follows the 400 MHz edges, and the model
bounds its own step near each `fb` edge to keep the edge within 1 ps. Decks load the compiled oscillator with
`pre_osdi`, and `baize.model.build_vco(folder)` compiles it into a run folder.

When `run` rises after a stop, the ring takes a moment to start and then settles, because its nodes fall from the
stopped state and the band bank's off plates recover through their keepers. The model keeps the time since `run`
rose on a second internal node and scales the rate by

    since = (time since run rose) - restart
    d(phase)/dt = run * [since >= 0] * (1 + restart_drift*exp(-since/restart_tau)) * f / N

so the ring's first edge comes `restart` after `run` and its frequency starts `restart_drift` away from the law.
At tt and 125 C the transistor ring's first crossing comes 169 ps after `run`, and after the start-up its
frequency starts 4.3% low and settles with 1.1 ns (model bench). The restart is measured in the band that 6.4 GHz uses, and
the model applies it in every band.

A run that stands by for microseconds would spend most of its steps on a stopped ring. With `running_step` set,
the model bounds the step to it only while `run` is high, so the transient's own largest step can be long.

### Pump and bias

Each pump current is the value measured at the preset `vctrl` and fades toward its rail as

    I(h) = I_preset * (1 + tanh((h - half)/width)) / (1 + tanh((h_preset - half)/width))

where `h` is the output's headroom to the rail (`vctrl` or `vbp` for UP, which sinks, and VDD minus it for DN,
which sources), `half` is the headroom at which the measured current falls to half, and `width` comes from its 25%
and 75% points. The sources fall off a cliff about 0.26 V below VDD at tt, so a step fits them where a gentler
curve does not. The integral current has a value for each code, UP and DN apart. The proportional current into
`vbp` is one value for UP and one for DN. `isolate` cuts the integral path only.

A pump drives its output only while one switch is on alone. While both are on, as for the reset pulse of every
cycle, it delivers its lock charge instead:

    I_out = I_dn*[DN alone] - I_up*[UP alone] + I_dn*(t_lock/t_reset)*[both]

`t_lock` is the net charge of one cycle in lock, written as the time that the DN current would take to deliver it,
and `t_reset` is `pfd_reset_ps`. The lock charge comes from the unsteered proportional drains, which dump their
charge into `vbp` at every pulse, and from the integral switches' charge. It is 1.6 fC into `vbp` and 0.17 fC into
`vctrl` at ff, and the latter is what sets the loop's static phase offset of about 4 ps.

The currents that a pulse delivers are not the DC currents. The proportional DN source delivers 10% more at ff,
because its drain falls at each pulse and pulls its gate, which sits behind a pass and 100 fF, down with it. The
integral pump delivers 6% less. The proportional currents and `t_lock` of both pumps come from the kick run, and the
integral current of every code is scaled by the kick run's share of the DC current at the loop's own code.

In standby nothing drives `vctrl` but the leakage of the blocks on it. The model draws `vctrl_leak` from it while
`isolate` is high, which is the total that the standby run measures with the pump isolated. A positive value
discharges C1, so `vctrl` falls.

In the bias, `vbn` is the static map of a lagged `vctrl`, and `vbp` is the static map of `vctrl` behind `bias_rgm`
into `bias_cvbp`, the node that the proportional pump kicks. The lag `bias_tau` is timed at the ring's own tail gates,
which see `vbn` through the ring's run switches. Both maps are tables on a 20 mV grid from 0.04 to 0.60 V.

## Ports

| Port | Direction | Function |
|---|---|---|
| `ref`, `fb` | in, out | reference and divided output at the PFD |
| `early` | out | lock window verdict |
| `band0`..`band2`, `ratio0`..`ratio2`, `code0`..`code2` | in | band, divider ratio (N = 2*(ratio + 4), at most 16) and integral pump code |
| `preset` | in | connects `vctrl` to the tap |
| `isolate`, `run`, `hold`, `divrst` | in | as on the transistor top |
| `vdd`, `vss` | supply | |

## Parameters

A deck sets each of these with `.param` ahead of `pll_model.sp`. The corner header must also give `vdd`, `rscale`
and `cscale`. `baize.fits.Fits.parameters()` gives the whole set from a fit.

| Parameter | Unit | Measured by |
|---|---|---|
| `vco_f0_B`, `vco_vbp0_B`, `vco_vbn0_B` (B = 0 to 7) | Hz, V | ring run of band B, settled at the preset `vctrl`; for the band that 6.4 GHz uses, the kick run at its own `vctrl` |
| `vco_kp_B`, `vco_kn_B`, `vco_kq_B` | Hz/V, Hz/V² | the same run, least squares over all its parts; for the band that 6.4 GHz uses, `kp` and `kq` from the kick run and `kn` moved with `kp` |
| `vco_fmin_B`, `vco_fmax_B` | Hz | the same run at `vctrl` of 0.35 and 0.10 V |
| `vco_vbp_per_vbn`, `vco_bend_limit` | | slopes of the bias maps at the preset, and 100 mV |
| `vco_latency` | s | dividers from a 6.4 GHz source, out edge to the first `fb` edge |
| `vco_restart`, `vco_restart_drift`, `vco_restart_tau` | s, share, s | restart run, from `run` rising to the ring's first crossing, and the drift of its frequency after the start-up (0, 0 and 1 ns when no restart run was made) |
| `vco_running_step` | s | set by the relock run only, the largest step while `run` is high (0 leaves the step to the transient) |
| `vctrl_leak` | A | standby run, the sum of its probes on `vctrl` (0 when no standby run was made) |
| `pump_int_up_C`, `pump_int_dn_C` (C = 0 to 7) | A | DC sweeps of the pump output with the bias at the preset, scaled by the kick run's share at the loop's code |
| `pump_prop_up`, `pump_prop_dn` | A | kick run, charge against lead over its cycles |
| `pump_prop_lock`, `pump_int_lock` | s | kick run, charge of a cycle in lock over the DN current |
| `pump_int_sink_half`, `pump_int_sink_width`, and the same for `int_source`, `prop_sink` and `prop_source`; `pump_vpreset` | V | the same sweeps at the highest code, from the 25, 50 and 75% points |
| `bias_vbp_MMM`, `bias_vbn_MMM` (MMM = 040 to 600 mV) | V | DC sweep of the bias |
| `bias_rgm`, `bias_cvbp` | ohm, F | `.ac` of the bias with the ring as load, at the preset |
| `bias_tau` | s | median over the ring runs of the 63% time of the ring's tail gates after a `vctrl` step |
| `pfd_reset_ps` | ps | transistor PFD with aligned inputs |
| `lockwin_up_ps`, `lockwin_dn_ps` | ps | transistor PFD and lock window, `fb` walking 2 ps a cycle across the window |
| `c1_farad` | F | the value in the `c1` netlist |
| `tap_v`, `tap_ohm` | V, ohm | the preset voltage from the tap block's own operating point, and its divider's Thevenin resistance |

The logic bench can put its own band table over the fitted one by setting `vco_f0_B`, `vco_fmin_B` and
`vco_fmax_B` after the fitted set, since ngspice keeps the last definition of a parameter.

## Fits

Each ring run has the bias, the ring and the ring's real loads (output buffer, `div2`, a kit BUFx4 input and 5 fF of
wire) with `vctrl` from a source. After 3 ns to settle, the run pulls 40 uA from `vbp` and then pushes 40 uA into
it, which moves `vbp` alone, since the bias amplifier senses only its own replica. It then steps `vctrl` 15 mV up and
down, which moves `vbp` and `vbn` together, and last visits both ends of the control window. Every whole period of
the ring, one starting at each differential crossing, is a sample, with the mean `vbp` and the mean voltage of the
ring's tail gates over it. One least-squares fit takes all of them, with a decaying drift beside the gains, because
the band bank's off plates recover through their keepers for several ns after the ring starts (2.8% of the
frequency with a 2 ns time constant in band 4 at ss). A fit that finds `kq` below zero is redone without the bend.
A band fails the bench when the fit leaves more than 1% rms of the frequency unexplained, or when the ring stops.
The window ends are counted 2.5 ns after each step, when `vbp` has come within 5% of its final value.

At ss the ring's answer to a step has a slow part that the law leaves out. There the fit leaves 0.1 to 0.7% rms,
against under 0.1% at tt, and in bands 1 to 7 it finds no bend, where a slow ramp of the injected current shows
a weak one (about 30 GHz/V² in band 4 at ss, against 90 to 130 GHz/V² in the fast bands at tt).

Every fit prints what it measured (`f0_b2_ghz`, `kp_b2_ghz_per_v`, `pump_int_up_code3_ua`, `bias_rgm_ohm` and so on),
and `fits.json` in the run folder keeps the whole set.

### Standby and restart

The pump parks whenever `isolate` is high. Its reference leg loses its gate, so every bias branch stops and `vnb`,
`vpb` and `vpr` go to their rails. The servo's trim gate keeps its value behind a pass, and `vctrl_copy` is tied to
`vbp`, which sits at `vctrl` while the bias runs on. When `isolate` falls, a boost branch beside each of `vnb` and
`vpb` lands them in a few ns, and the servo's pass closes after that. The model takes the pump as ready at once, and
the pump wake run checks that it is.

The pump wake run is `bench/pump_wake.sp`: the pump, C1, the bias and the preset tap at the lock `vctrl` and code,
with the PFD's outputs as `hold` leaves them. It starts running, parks the pump at 20 ns and wakes it at 120 ns,
with steps of 10 ps. `pump_wake_ns` runs from `isolate` falling to the last moment at which `vnb`, `vpb`, their
proportional copies or the trim gate lies more than 3 mV (7% of the current at 125 °C) from its value before the
park. The run fails when that is later than the first comparison after a wake, 5 ns after `isolate` falls, and
`pump_wake_worst_mv` gives the largest departure after it. The trim gate's value before the park sets the standby
run's start.

The standby run is `bench/standby.sp`. It holds the pump (isolated, with the PFD's outputs as `hold` leaves them),
C1, the bias, the preset tap with its switch off, the PFD, the lock window and its matched load, which are every
block on `vctrl` in the top. Each block reaches `vctrl` through a zero-volt probe, so the leakage of each path is
measured, and each has a supply of its own. The run starts from the operating point at the lock `vctrl` of 6.4 GHz
with the loop's code and the trim gate's running value, and lasts 5 us. Every input is static, so it takes steps of
up to 50 ns and costs a few seconds. The run fails when the probes' sum and C1's droop differ by more than 10%
above 0.1 nA, which would mean a path on `vctrl` that no probe sees. By hand,
`python3 -m baize bench/standby.sp --corner ss` runs it at a corner's own temperature.

The restart run has the bias, the ring in the band that 6.4 GHz uses, the output buffer and both dividers (held in
reset), with `vctrl` at the lock value. It starts from the stopped ring's operating point, which is the state after
a long standby, and `run` rises at 0.5 ns through a kit inverter. Every whole period after that is a sample. While
the ring's swing builds up, for about 0.7 ns, its periods run up to half again as fast. The dividers are released
two reference cycles after `run`, so the model leaves that part out. The drift is fitted from the largest departure
after it on, with its time constant from a grid, and a law that leaves more than 0.2% rms fails the run. The ring,
the buffer and the dividers each have a supply of their own, so the run gives each stopped block's current too.

The standby power sums every block's supply current from the two runs: the bias, the pump, the PFD with the lock
window and its load, the preset tap and C1 from the standby run, and the stopped ring with its band banks, the
output buffer and the dividers from the restart run. `pll_ctrl` is not simulated and is left out. A block that
returns more than 0.1 uA to its supply fails the bench, since only leakage can flow that way.

| Figure | Meaning |
|---|---|
| `pump_running_supply_ua`, `pump_idle_supply_ua` | the pump's supply current before the park and while parked |
| `pump_wake_ns` | `isolate` falling to the last moment a pump bias lies more than 3 mV from its running value |
| `pump_wake_worst_mv` | the largest such departure from 5 ns after `isolate` falls |
| `standby_droop_mv` | fall of `vctrl` over 5 us (negative when it rises) |
| `standby_leak_pump_na`, `standby_leak_bias_na`, `standby_leak_tap_na`, `standby_leak_na` | current out of `vctrl` into each block, and their sum |
| `standby_leak_from_droop_na` | the current that C1's droop needs |
| `standby_vbn_move_mv`, `standby_vbp_move_mv`, `standby_trim_move_mv` | the bias outputs' and the held trim gate's move over 5 us |
| `standby_supply_bias_ua`, `_pump_ua`, `_ring_ua`, `_outbuf_ua`, `_dividers_ua`, `_pfd_lockwin_ua`, `_tap_ua`, `_c1_ua` | each block's supply current in standby |
| `standby_supply_ua` | their sum |
| `standby_bias_power_mw`, `standby_power_mw` | the bias alone and the whole IP in standby, times VDD |
| `restart_ps` | `run` rising to the ring's first differential crossing |
| `restart_drift_pct`, `restart_tau_ns` | the drift law after the start-up |
| `restart_settle_ns` | `run` rising to the end of the last period more than 1% from the final frequency |
| `restart_final_ghz`, `restart_model_ghz` | the ring's frequency at the end of the run, and the model's law at the same `vctrl` |

### Relock

The relock run closes `pll_ctrl` through d_cosim around the model as the cold lock does, at the corner's supply,
`rscale` and `cscale`. The loop locks from reset, the `standby` pin rises at 2101.25 ns (100 ns past the cold lock's
2 us limit, on a falling reference edge) and falls 5 us later, 100 ps after a rising reference edge, which is the
latest moment for the input synchronizer. `relock_ns` runs from that fall to `locked` rising, so the synchronizer,
the wake sequence, the ring's restart and the 8-cycle lock count are all in it. The run fails when the loop was not
locked before standby, when `pll_ctrl` did not stop the ring, when band or code changed, or when the model's droop
of `vctrl` does not follow `vctrl_leak`. The leakage's sign follows the balance of its paths, so the run is made with
the measured leakage and with it reversed (`relock_measured_ns`, `relock_reversed_ns`), and `relock_ns` is the
slower. `relock_c1_pf` is the C1 that the run used (24 pF at ff, where `cscale` is 0.8). Each run also prints its
first lock (`relock_measured_first_lock_ns`), which is a cold lock at the corner's own supply and passives.

The relock has a bench of its own, `relock` (`python3 -m baize.relock`), which fits the blocks as the model bench
does, runs the standby and restart runs on transistors, and then the two relock runs. The specification sets the
relock at 125 C, so sign-off runs that bench only there, and the model bench runs once a corner at the corner's own
temperature with the restart run alone, which the cold lock's start takes. Each relock run takes about 50 s, with
`running_step` at the cold lock's 10 ps and steps of up to 100 ps while the ring is stopped. At tt and 125 C a
largest step of 25 ps or more gave a relock one reference cycle later than 2, 5 and 10 ps did.

## Known limits

The held run sees the ring's answer averaged over about 1 ns after each move of `vbp`, while a proportional kick is
over in a few hundred ps. Fitted to held currents alone, a 200 ps kick of 170 uA into `vbp` at tt in band 2 moved the
transistor ring's phase by 0.83 of what the model gave when it raised `vbp`, and by 1.09 when it lowered it (a
development kick run at tt, schematic against model). Only the
band that 6.4 GHz uses takes the kick run's law, so the other bands, which the `.ac` figures use at N = 8 to 14, keep
the held law. In the model bench at ff the kick run's `kp` in band 4 is 13% below the held run's (-8.05 against
-9.3 GHz/V), so the `.ac` damping at those N is likely overstated by about as much.

The model's first `fb` edge after the dividers' release comes N ring periods and the latency later, as if a ring
edge fell on the release. In the transistors it can come up to one ring period later, depending on the ring's phase
at the release, so the model's relock leaves out up to 156 ps of starting phase error at 6.4 GHz. At ff and 125 C,
with the latency one ring period longer, the relock took 54.9 ns against 47.4 ns (development run of the relock
run, then in `baize.model`, on the model bench's fits).

The measured leakage is far below the architecture's budget of 17 nA, and the relock hardly depends on it. With
17 nA in its place at ff and 125 C, where C1 is 24 pF, the relock took 134.9 ns with the current drawn from `vctrl`
and 149.9 ns with it pushed in, and 159.9 ns drawn with the latency one ring period longer (development runs as
above). The budget therefore leaves no margin for the relock row.

The standby run holds the reference low, while in standby the reference keeps running into the held PFD. The
restart run's ring sees `vctrl` from a source, so it leaves out the small kick that the restart gives `vbp` and
`vbn`.

With the kick law, the loop bench's `model_error_pct` on the 200 ps step at N = 16 came out 1.4% at tt, 2.6% at ss and
2.4% at ff (loop bench runs at each corner, schematic against model).

## Phase-domain loop

`phase_loop.sp` is the loop linearised about lock. The phase error drives I_int/2π into C1 and I_prop/2π into
`bias_rgm` and `bias_cvbp`. `vbn` and the drive of `vbp` follow `vctrl` through the slopes of the bias maps, `vbn`
behind `bias_tau`, and the ring's phase is 2π(kp·vbp + kn·vbn)/s, divided by N. For each N the band is the one the
band search finds (`baize/band_search.py` runs `pll_ctrl`'s search on the fitted preset frequencies), the code comes from
`pump_table.toml`, and the lock `vctrl` is where the fitted band gives the target. The bench prints the closed
loop's -3 dB bandwidth and peaking for each N, and their extremes as `bw_min_mhz`, `bw_max_mhz` and `peaking_db`.
It also prints ζ and fn of the two-pole loop,

    ωn² = I_int·|Kc|/(N·C1),  ζ·ωn = I_prop·R·|kp|/(2N),  Kc = kp·dvbp/dvctrl + kn·dvbn/dvctrl

which leaves out the `vbp` pole and the lag.

## Area

`area_um2` counts fins and capacitors through every instance under `pll`. A fin is taken at 0.00304 um², the area of
the kit's INVx8 (0.54 by 0.27 um) over its 48 fins, which is the densest the kit's own layout reaches, so the figure
is a floor for analog blocks that will need guard rings and spacing. Capacitors are taken at 10 fF/um², as C1.
Wire loads are estimates, not devices, and are left out. Resistors are left out as well, because the kit has no
resistor device to size them by.

## Running it

`python3 -m baize.model` runs at the corner in `BAIZE_CORNER` (tt by default), or at sign-off's corner through
`$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`. It fits every block, prints the loop figures and the area, and exits
non-zero when any run or fit fails. A corner took 12.4 CPU minutes at tt, 11.5 at ss and 14.7 at ff with `--step`
(`cpu_minutes`, before the standby run moved to the relock bench), most of it in the eight ring runs, the kick run and
the noise runs. The restart run adds under half a CPU minute. `python3 -m baize.relock` (bench `relock`) takes the
fits, the standby and restart runs and two relock runs of 46 to 53 s each. `--step` adds the 200 ps phase step at N = 16 from the model's own preset, and
`--fits build/model/tt/fits.json` takes the fits of an earlier run instead of fitting again, which runs the `.ac`
and the step by hand in seconds. A record that holds the restart run keeps it, and one that does not gets it made. The loop bench calls `baize.model.step(where, fits, start)` with its transistor
preset, which places the reference from the model's own first `fb` edge as the transistor run does and returns the
phase error of each of the 60 reference cycles. The step needs the ring in one band only, and
`baize.fits.fit(where, bands=[band])` fits just that band, which saves most of the bench's time.
