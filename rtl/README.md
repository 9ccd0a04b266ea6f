# pll_ctrl

`pll_ctrl` is the control logic of baize-clock. It runs on the 400 MHz reference, starts the bias, finds the ring's band
by counting `fb` against the reference, loads the integral pump code for N and the band found, and then watches lock.
In standby it stops the ring and the dividers with the band, the code and `vctrl` kept, and relocks on a shorter count
when it wakes. Every wait in it is bounded, so it either locks or raises `cal_fail`. It is synthesisable SystemVerilog
with one module a file.

| Module | File | Function |
|---|---|---|
| `pll_ctrl` | `pll_ctrl.sv` | Top, reset synchronizer and input synchronizers |
| `ctrl_sequencer` | `ctrl_sequencer.sv` | Start-up sequence, band search, release, lock wait, failure and standby |
| `fb_counter` | `fb_counter.sv` | Gray-coded count of `fb` edges in the `fb` domain, cleared by `divrst` |
| `fb_sampler` | `fb_sampler.sv` | Samples the Gray count on the falling reference edge and gives `fb` edges per cycle |
| `lock_detector` | `lock_detector.sv` | Lock and loss of lock from `early` and the edge count |
| `ctrl_registers` | `ctrl_registers.sv` | Register block and the writable pump-code table |
| `sync2` | `sync2.sv` | Two-flop synchronizer |
| `pump_table` (package) | `pump_table.sv` | Reset values of the pump-code table, generated from `model/pump_table.toml` by `baize/table.py` |

## Ports

| Port | Direction | Function |
|---|---|---|
| `ref_clk` | in | 400 MHz reference, clocks everything but `fb_counter` |
| `rst_n` | in | Asserts at once, releases on the second rising reference edge |
| `fb_clk` | in | Divided output |
| `early` | in | Lock window: high when UP or DN outlasted the other by more than about 40 ps |
| `standby` | in | Standby request, asynchronous, taken together with the CONTROL register's request |
| `reg_addr[2:0]`, `reg_wdata[7:0]`, `reg_write` | in | Register bus, sampled on the rising reference edge |
| `reg_rdata[7:0]` | out | Read data, combinational from `reg_addr` |
| `band[2:0]` | out | Band code, 0 is fastest |
| `ratio[2:0]` | out | Divider code N/2 - 4, changed only while `divrst` is high |
| `code[2:0]` | out | Integral pump code, loaded at the release |
| `preset`, `isolate`, `run`, `hold`, `divrst` | out | Loop controls, each straight from a flop |
| `locked`, `cal_fail` | out | Status |

## Sequence

The sequence below runs from reset. All counts are reference cycles of 2.5 ns, and every length is a parameter of
`pll_ctrl` with the default shown.

| Step | Cycles | Outputs |
|---|---|---|
| Reset synchronizer | 2 | `preset`, `isolate`, `hold`, `divrst` and `run` high, `band` 0 |
| Bias wait | 20 | as in reset |
| Preset wait | 40 | as in reset, `vctrl` settles on the tap |
| Band bit 2, 1, 0, and a fourth count when the search ends on band 0 | 3 × 77, or 4 × 77 | `band` with the bit under test set, `divrst` high for 8 cycles while the ring settles, then low for 5 + 64 |
| Release | 1 | `preset` and `isolate` low, `divrst` high, `code` loaded from the table |
| Lock wait | up to 400 | `hold` and `divrst` low on the same edge, `locked` rises on lock |

A bit is kept when its count reaches 58, so on a band table that falls from band 0 to band 7 the band found is the
slowest band whose preset frequency is at least 58/64 of the target. For example, on the tt band table at N = 16 (6.43 GHz in band 2, 5.21 GHz in band 3) the counts
are about 43 for band 4 (refused), 64 for band 2 (kept) and 52 for band 3 (refused), so the search ends on band 2.
Where adjacent bands cross, the search can end elsewhere: with band 2 at 7.9 GHz, faster than band 1, it keeps band
2 and never counts band 1. The benches that choose a band run the same search in `baize/band_search.py`, whose
tests check it against this RTL in Icarus (`bench/logic/search_tb.sv`). The counter waits 5 cycles after each
release because the sampler is three flops deep and the window should open after the first `fb` edge. The band found
is the last band kept, with the lower bits clear, so the step that kept it has already counted it, and that count is
the one checked. Only band 0 is never counted by a step, so a search that keeps no bit counts band 0 a fourth time.
The count checked must lie in CAL_LOW..CAL_HIGH (48..102 at reset), or `cal_fail` rises at once and the loop stays
parked on the tap. Otherwise the loop is released, and `cal_fail` rises if lock has not come 400 cycles (1 us) later, with the loop
left running. The count saturates at 255, so a band far too fast can never wrap into range.

In the smoke run (`make logic-smoke`), where `fb` already tracks the reference and `rst_n` rises at 11.25 ns, the
search keeps every bit and ends on band 7, `preset` falls at 742.5 ns, `hold` at 745.0 ns, and `locked` rises at
792.5 ns. A cold lock therefore spends 50 ns on the bias, 100 ns on the preset and 577.5 ns on the search (770 ns
when it ends on band 0) before the loop's own settling, against the specification's 2 us.

Lock is 16 cycles in a row with `early` low and exactly one `fb` edge. Once locked, 4 cycles in a row with `early` high,
or a running slip of 2 edges between `fb` and the reference, drop `locked` and start the 400-cycle wait again. The
`fb` count crosses into the reference domain in Gray code, sampled on the falling edge, which in lock lies far from
any `fb` edge. A sample taken during a change reads the old or the new count, and the slip rule absorbs that.

Any legal write of RATIO restarts the sequence at the preset wait with `locked` and `cal_fail` low, even when it
writes the same N. This is the way out of the failed state without a reset. A write during the bias wait only sets N.

## Standby

Standby is requested by the `standby` pin or by bit 0 of CONTROL, and lasts while either is high. The pin goes through
a two-flop synchronizer, so the sequencer sees it on the third rising reference edge after it changes, and a CONTROL
write on the second. From a released loop the sequencer then walks these steps, one reference cycle apart:

| Step | Outputs |
|---|---|
| 1 | `hold` high, `locked` low |
| 2 | `isolate` high |
| 3 | `run` low and `divrst` high, so the ring and the dividers are stopped |

The wake takes the same steps back. `run` rises first so the ring can restart, `isolate` falls one cycle later, and
`hold` and `divrst` fall together on the next edge, as at the first release. The band, the pump code and the ratio in
use never change in standby, and `preset` is never raised, because `vctrl` must stay on C1 and the bias input together.
The loop then has to lock again. When standby was entered from lock, 8 good cycles are enough (RELOCK_CYCLES), and
otherwise the usual 16. The 1 us time-out applies as after the first release.

For example, with the pin rising at 2001.25 ns and falling at 2201.25 ns (the `standby_wake` case), `hold` rises at
2007.5 ns, `isolate` at 2010 ns and `run` falls at 2012.5 ns. On wake `run` rises at 2207.5 ns, `isolate` falls at
2210 ns, and `hold` and `divrst` fall at 2212.5 ns. The fb sampler is three flops deep, so an ideal loop would lock
again 11 cycles after that, at 2240 ns. The model's ring restarts 57 ps out of phase, which costs it three more cycles
(locked at 2247.5 ns, 46 ns after the pin fell).

Standby can come at any time, and these are the rules:

- A request during the bias wait or the band search waits until the search has ended. The loop is then not released.
  `hold` stays high from the search into standby, and the wake acquires on 16 cycles from the preset point.
- A request while the loop is acquiring, also during a relock after a wake, is taken at once. The loop was not locked,
  so the next wake uses 16 cycles.
- A wake in the middle of the steps retraces them from where they got to, one cycle a step, and a new request while
  waking goes back down the same way. A request of one cycle raises `hold` for one cycle and nothing else.
- In the failed state standby stops the ring as usual and `cal_fail` stays high. After a lock time-out the loop was
  left running, and the wake runs it again, still failed. After a count outside CAL_LOW..CAL_HIGH the loop is parked on
  the tap. Standby drops `preset` with `hold` so that it draws no tap current. The wake only restarts the ring, and the
  loop stays parked with `hold`, `isolate` and `divrst` high.
- A legal RATIO write in standby is stored and can be read back, but the ratio in use, the band and the code stay as
  they were. Once the request is gone and `run` is up again, the write restarts the sequence at the preset wait, out of
  standby.

## Registers

The register address is 3 bits and the data 8 bits.

| Address | Name | Access | Contents | Reset |
|---|---|---|---|---|
| 0 | STATUS | read | `locked` [0], `cal_fail` [1], `ratio_refused` [2], `searching` [3], `band` [6:4], standby [7] (from the first step in to the last step of the wake) | |
| 1 | RATIO | read/write | N. An odd N or one outside 8..16 is refused, N is kept and `ratio_refused` set until the next legal write | 16 |
| 2 | BAND | read | `band` [2:0] and `code` [6:4] in use | |
| 3 | CONTROL | read/write | standby request [0], `standby` pin after its synchronizer [1] (read only) | 0 |
| 4 | TABLE_INDEX | read/write | Ratio code [5:3] and band [2:0] of a pump-table entry | 0 |
| 5 | TABLE_DATA | read/write | Pump code [2:0] at TABLE_INDEX. Indices 40 to 63 read 0 and ignore writes | `model/pump_table.toml` |
| 6 | CAL_LOW | read/write | Lowest final count accepted | 48 |
| 7 | CAL_HIGH | read/write | Highest final count accepted | 102 |

A table entry is read at the release, so a write to TABLE_DATA acts at the next search.

## Checks

`make rtl` regenerates `pump_table.sv`, lints with `verilator --lint-only -Wall` and synthesises with yosys through
`read_slang`, failing on any latch. `make reset-test` runs `bench/logic/reset_tb.sv` in Icarus. It asserts `rst_n` with
every input driven, checks every output for x or z during and after reset (also in the middle of a count and in
standby), through standby by the pin and by CONTROL and after every register read, checks that the table reads back
its generated values, and prints `unknown_outputs`. It fails on any unknown bit.

In ngspice the logic runs through XSPICE `d_cosim`. `bench/logic/pll_ctrl_cosim.sv` packs the ports into one input
and one output vector, because vlnggen orders ports by itself, and `python3 -m baize.logic build FOLDER` builds the
library into FOLDER. `make logic-smoke` runs `bench/logic/smoke.sp` with `fb` at the reference frequency and prints
the search windows, the band found and the lock time. `make logic CASES=DIR` runs the logic bench on a folder of
cases (see `tests/cases/logic/README.md`) and prints one line a case and `failures`.
