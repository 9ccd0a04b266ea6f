# Logic bench cases

Each TOML file here is one case of the logic bench. The bench builds `pll_ctrl` through d_cosim, closes it around
the behavioural loop `pll_model` (or, in clock mode, around an `fb` clock that the case describes), plays the case's
register accesses, and judges the run from the logic's digital outputs. `make logic CASES=DIR` runs every `*.toml`
in DIR and prints a line a case (`pass`, or `miss` with the reasons) and then `failures`. A case that cannot be read
or run counts as a failure.

## Format

```toml
source = "where the band table comes from"   # required, also in clock mode
n = 12                  # N; other than 16, it is written to RATIO as the first access after reset
stop_ns = 2400
release_ns = 10         # rst_n rises at the first falling reference edge after this (default 10)
max_step_ps = 10        # largest time step (default 10)

[bands]                 # band 0 first; needed unless fb is a clock
f0_ghz = [...]          # frequency at the preset vctrl, in any order from band to band
gain_ghz_per_v = [...]  # size of df/dvctrl
fmin_ghz = [...]        # tuning range over the control window, around f0
fmax_ghz = [...]

[fb]                    # optional; without it fb and early come from pll_model
mode = "clock"
early_window_ps = 40    # early is high beyond this offset, or while the period differs from the reference
segments = [{ from_ns = 0, offset_ps = 0, period_ps = 2500 }, { from_ns = 1500, stopped = true }]

[[write]]               # one reference cycle from a falling edge; accesses never overlap
at_ns = 2000
register = "RATIO"      # name or address
data = 16

[[read]]
at_ns = 2100
register = "STATUS"
expect = 0x02
mask = 0x0f             # default 0xff

[[check]]               # values at a time
at_ns = 2000
locked = 1
band = 2
code = "table"          # the entry of model/pump_table.toml at the check's n (or the case's) and band

[[check]]               # values held over a window, such as no loss of lock
from_ns = 2000
to_ns = 2400
locked = 1

[[check]]               # values held whenever a one-bit output is high
while = "preset"
hold = 1

[[standby]]             # the standby pin, from the first falling reference edge at or after at_ns
at_ns = 2000
level = 1

[[standby]]             # or a train of high pulses
at_ns = 1200
width_ns = 150
count = 100             # default 1
period_ns = 300         # needed when count > 1

[[slips]]               # cycle slips counted while locked is high inside the window
from_ns = 1000
to_ns = 2600
slips = 0
locks = 1               # optional: locked must rise exactly this often inside the window
```

Adjacent bands may cross, since mismatch or a slice too small for its switch can make a band faster than the one
before it. Each running band must hold f0 strictly inside fmin..fmax with a gain above zero. A band in which the ring
never starts has all four fields 0 (`pll_model` then gives no `fb` edge in it), and a band with some fields 0 and
others not is refused, as is a negative value or a row without exactly eight values.

A check can name `band`, `ratio`, `n`, `code`, `preset`, `isolate`, `run`, `hold`, `divrst`, `locked` and
`cal_fail`. An unknown output never matches. The pin (low until its first change) moves on falling edges, like the
bus, so that the synchronizer never samples it on the edge at which it changes. Two pin changes on the same cycle are
refused.

A slip check records the digital `ref_clk` and `fb_clk` after their bridges. For every span of the window where
`locked` is high, it counts `fb` rising edges less reference rising edges since the span opened, reads that count on
every falling reference edge, and takes each step of it as one slip. In lock the falling edge lies half a cycle from
both rising edges, so `fb` jitter either side of the reference is never counted, while an extra or a missing `fb`
edge is exactly one slip. A window with no locked cycle is a miss.

In model mode `pll_model` takes the fitted parameters in `loop_tt.json`, which `python3 -m baize.logic record` writes
from a model bench's `fits.json` at tt. The case's band table is written after them as `vco_f0_B`, `vco_fmin_B` and
`vco_fmax_B` (Hz), and each band keeps its fitted split of gain between `vbp` and `vbn`, scaled to the case's gain to
`vctrl`. The reference is a 400 MHz pulse with its crossings on multiples of
2.5 ns. In clock mode an `fb` segment starts on the first reference edge at or after `from_ns`. A segment with
`stopped = true` (and no offset or period) has no `fb` edge at all, as from a dead ring, and holds `early` high. An `fb` clock keeps running
while the logic stops the ring, but `divrst` clears the edge count, so the logic sees no `fb` edge until the release.

## Cases

| Case | What it shows | Needs pll_model |
|---|---|---|
| `cold_n{8,12,16}_{tt,ss,ff}` | cold lock with the band tables of the schematic ring bench | yes |
| `centre_100`, `centre_104`, `centre_106`, `centre_126` | band 2 at 1.00, 1.04, 1.06 and 1.26 of 6.4 GHz: bands 2, 2, 2 and 3 are found | yes |
| `fastest_086` | band 0 at 0.86 of the target and out of reach: `cal_fail` from the 1 us time-out | yes |
| `band_080_held` | band 3 at 0.80 of 3.2 GHz with the PFD held during the counts: band 2 is found | yes |
| `ratio_8_16_8` | N = 8, 16 and 8 again through RATIO | yes |
| `fb_sweep` | `fb` from -40 to +40 ps of the reference in 5 ps steps without loss of lock | no |
| `failed_rewrite` | the failed state after a time-out, left by writing the same N | no |
| `count_low` | a final count under CAL_LOW: `cal_fail` at the end of the search | no |
| `cal_bounds_written` | CAL_HIGH written down fails a good count, written back it passes | no |
| `refused_ratio` | odd and out-of-range N refused without a restart | no |
| `loss_relock` | `early` high for 100 ns drops lock, and lock comes back | no |
| `lockwin_ff` | the lock window at ff's 35 ps: `fb` 30 ps late keeps lock, 45 ps late drops it | no |
| `standby_wake` | standby by the pin from lock and a wake: each step one cycle apart, codes kept, relock on 8 cycles, no slip | yes |
| `standby_search` | standby requested during the band search: the search ends on band 2 as in `cold_n16_tt`, standby follows from the release, and the wake acquires on 16 cycles | yes |
| `standby_relock` | exact lock counts after a wake: 8 from lock, 16 for standby requested during a relock, then 8 again | no |
| `standby_twice` | three standbys in a row, by the pin, by CONTROL overlapping the pin, and by CONTROL right after a relock | yes |
| `standby_abort` | wakes one, two and three cycles into the stop sequence, and a new request during a wake | yes |
| `standby_failed` | standby in the failed state after a lock time-out, then the way out through RATIO | no |
| `standby_parked` | standby in the failed state after a count under CAL_LOW: `preset` falls and the loop stays parked | no |
| `standby_ratio` | RATIO written while stopped: codes kept in standby, then a search for N = 8 after the wake | yes |
| `standby_100` | 100 standbys of 150 ns, every 300 ns: 100 relocks and no slip in 4519 locked cycles (the model's `vctrl` has no leakage) | yes |
| `crossed_34` | band 4 faster than band 3: the search keeps band 4, tries bands 6 and 5, and locks on band 4 | yes |
| `crossed_56_n8` | N = 8 with band 6 faster than band 5: the search locks on band 6 with band 6's pump code | yes |
| `centre_106_n8` | the `centre_106` table at N = 8: band 7 refused on the last step, lock on band 6 with band 6's pump code | yes |
| `crossed_12_gap` | band 2 faster than band 1 at 15% tuning, so 6.4 GHz lies in a gap: the search ends on band 2 and `cal_fail` rises from the 1 us time-out | yes |
| `dead_ring` | every band of `pll_model` stopped: `cal_fail` at the end of the search, with `vctrl` on the tap | yes |
| `dead_fb` | `fb` stopped from the start: `cal_fail` at the end of the search | no |
| `ring_stops` | `fb` stops after lock: lock drops within a few cycles and `cal_fail` rises 1 us later | no |
