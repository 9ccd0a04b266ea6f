# Behavioural blocks and loop

Every analog block of the PLL has a behavioural twin in `blocks/`, with the same subcircuit name and the same ports as its transistor version in `spice/`. A deck can therefore include `spice/pll.sp` and take any mix of `model/blocks/X.sp` and `spice/X.sp`, one block at a time. The digital blocks are XSPICE flip-flops and gates between ADC and DAC bridges. The analog blocks are B-sources. Every XSPICE gate and bridge has its delay set in picoseconds, because the default is 1 ns.

The ring is a phase integrator. A B-source current equal to the ring frequency charges a 1 pF capacitor, so the node voltage is the phase in cycles, and the outputs are smooth functions of that phase. There is no XSPICE oscillator and no `cross` or `timer`. The ring tunes by `vbp` alone (which the bias holds at `vctrl`), and each band step divides the frequency by `q_band`. The gain is scaled with the band, since a symmetric-load ring has K_V close to f/(VDD - vctrl - |Vtp|). For example, band 4 near 3.2 GHz has 20/1.2^4 = 9.6 GHz/V.

## Blocks and parameters

Each parameter is a global `.param` in its block file. A deck can change one by writing its own `.param` after the includes, because ngspice keeps the last definition.

| Block | What it models | Parameters (default) |
|---|---|---|
| `pfd` | Two D flip-flops with D high, reset by AND of UP and DN or by `hold`. The reset pulse is the UP and DN width for aligned inputs. | `pfd_reset_ps` (50), `pfd_edge` (20 ps output edges) |
| `pfd_dff` | One D flip-flop with D high and asynchronous reset | `pfd_dff_clk_to_q` (10 ps), `pfd_dff_reset_to_q` (10 ps) |
| `lockwin` | `early` is high when UP rose more than the window before DN, or DN before UP. Two flops clocked by UP and DN hold the verdict until the next comparison. | `lockwin_window` (40 ps) |
| `pump` | Integral current x·I_D into `vctrl` and proportional current y·x·I_D into `vbp`. UP sinks and DN sources. The code gives x = 0.5, 0.75, 1.0 or 1.25 of the unit, I_D is square law in `vbn`, and each source fades within the headroom of its rail. `isolate` opens the path to `vctrl`. | `idrain` (0.45 mA at `pump_vbn_ref`), `pump_x_unit` (0.1), `pump_y` (5.6), `pump_vbn_ref` (0.43 V), `pump_vth` (0.25 V), `pump_headroom` (60 mV) |
| `c1` | Ideal capacitor, scaled by `cscale` | `c1_farad` (35 pF placeholder, the loop decks set 21.6 pF) |
| `bias` | `vbp` follows `vctrl` through 1/gm into a node capacitance. `vbn` is a square-law replica of `vctrl`. No current is drawn from `vctrl`. | `bias_rout` (356 ohm, not scaled by `rscale`), `bias_cvbp` (2.2 pF), `bias_vtn` (0.25 V), `bias_vtp` (0.25 V), `bias_kratio` (0.8) |
| `ring` | f = f_center/q^b · (1 + kv_hz_per_v/f_center · (v_center - v(vbp))), outputs from VDD down to `vbp`. With `run` low the phase is pulled to a fixed state, so a restart begins from a known phase. | `f_center` (6.4 GHz, band 0), `v_center` (0.225 V), `kv_hz_per_v` (20 GHz/V in band 0), `q_band` (1.2), `ring_shape` (3), `ring_stop_rate` (5 GHz), `ring_stop_phase` (0.25 cycle) |
| `delay_cell` | Differential pair with a square-law tail in `vbn` and linear loads that pass the whole tail at a swing of VDD - `vbp` | `cell_idrain` (0.45 mA), `cell_vbn_ref` (0.43 V), `cell_vth` (0.25 V), `cell_vsoft` (60 mV), `cell_cnode` (48 fF) |
| `band_bank` | bank_cnode·(q^b - 1) of extra node capacitance for band code b, scaled by `cscale` | `bank_cnode` (48 fF), `bank_q` (1.2) |
| `outbuf` | Comparator on `in_p - in_n` to a CMOS level, low when `run` is low | `outbuf_vsoft` (20 mV), `outbuf_rout` (1 kohm), `outbuf_cout` (10 fF) |
| `div2` | Toggle flop, reset high holds `q` low | `div2_clk_to_q` (15 ps) |
| `divm` | One-hot ring of eight flops, the loop length M = ratio + 4 (codes 5 to 7 give 8). Reset high holds `fb` low, and the first `fb` edge comes M clocks after release. | `divm_clk_to_q` (15 ps) |

Only the supply and `cscale` follow the corner, since none of these values is fitted yet. They are to be fitted to the transistor benches at each corner.

## Loop sizing

We size the loop at N = 16 with ζ·fn = x·y·f_ref/8π and ωn² = I_cp·K_V/(N·C1), with K_V in Hz/V. Note that the second form is the one that gives C1 near 35 pF with the figures of the architecture, and that fn² = I_cp·K_V/(2π·N·C1) gives a C1 larger by 2π. The 1/gm of `vbp` follows from the self-biased relation I_D·K_V·(1/gm) = f_out/2, which is 356 ohm at 6.4 GHz. Together with 2.2 pF on `vbp` it puts the third pole at 203 MHz.

| N | Band | vctrl (V) | K_V (GHz/V) | I_D (mA) | Code | x | y | x·y | I_cp (uA) | C1 (pF) | fn (MHz) | ζ |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 16 | 0 | 0.225 | 20.0 | 0.450 | 1 | 0.075 | 5.6 | 0.42 | 33.8 | 21.6 | 7.03 | 0.95 |
| 8 | 4 | 0.2132 | 9.65 | 0.498 | 3 | 0.125 | 6.0 | 0.75 | 62.3 | 21.6 | 9.38 | 1.36 |

With y fixed at 5.6, no code gives x·y = 0.75 at N = 8 (code 3 gives 0.70). The N = 8 deck therefore sets `pump_y` to 6 to run the loop table's N = 8 point.

## Phase-step decks

`loop_behavioural.sp` (N = 16) and `loop_behavioural_n8.sp` (N = 8) run the top `spice/pll.sp` on the behavioural blocks. The reference enters through a kit inverter (INVx2_ASAP7_75t_R), so the decks need the device models and run by hand with `python3 -m baize model/loop_behavioural.sp --corner tt`. The ring starts from phase 0 at the preset `vctrl`, and the divider reset is released so that its first `fb` edge falls at 5.0 ns. `hold` is released after the stepped reference edge before it. The reference is then 200 ps late. `ref_align` (56.2 ps) cancels the divider latency against the reference inverter, which was found with `ref_step` set to zero.

Each deck prints the phase error of every comparison (`errorNN`, fb minus ref, in seconds), `initial_error_ps`, `final_error_ps` (the largest error over the last 10 of 58 comparisons) and `settle_cycles` (the first comparison after which the error stays under 20 ps, counting the stepped one as 0).

| Deck | Corner | initial_error_ps | Peak overshoot (ps) | settle_cycles | final_error_ps | CPU (s) |
|---|---|---|---|---|---|---|
| `loop_behavioural.sp` | tt | -199.5 | 31.5 | 28 | 3.7 | 94 |
| `loop_behavioural_n8.sp` | tt | -199.8 | 19.5 | 4 | 2.2 | 93 |
| `loop_behavioural.sp` | ss | -200.2 | 34.8 | 39 | 11.1 | 91 |
| `loop_behavioural.sp` | ff | -198.8 | 30.7 | 21 | 1.0 | 110 |

These figures come from the behavioural model, not from transistors. At N = 8 the overshoot stays just under 20 ps, so the count stops early. The ss and ff rows use the tt parameters, so only the supply and `cscale` move. At ss the lower supply lowers `vbn` at fixed thresholds, which cuts I_D by 29% while K_V and 1/gm stay put, and C1 is 20% high. That breaks the self-biased tracking that a fitted model would keep, so these two rows show the loop's sensitivity and are no corner figures. `check_blocks.sp` checks the blocks on their own (reset pulse, lock window at 30 and 50 ps, divider ratios, a ring of `delay_cell` and `band_bank`) and runs in about 3 CPU seconds.

## Simulator notes

With a pulse source and XSPICE bridges in one deck, ngspice stopped with "Timestep too small" at 6.24 ns, on a pulse corner, with a step of 6e-25 s. This looks like rounding at a breakpoint. The decks set `.options minbreak=1f`, which merges such breakpoints, and the run then goes through. An ADC bridge places an edge on a time step, so the measured errors move in steps of about 0.5 ps.
