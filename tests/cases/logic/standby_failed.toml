# Standby in the failed state after a lock time-out, where the loop was left running. fb 100 ps
# late keeps early high, so the time-out at 1745 ns sets cal_fail (as in failed_rewrite). Standby
# stops the ring, and the wake runs the loop again as it was, still failed, with cal_fail high
# throughout. fb then comes back into the window and a RATIO write leaves the failed state as usual.
source = "No band table: fb is a clock at the reference frequency and early is high only beyond the 40 ps window."
n = 16
stop_ns = 3500

[fb]
mode = "clock"
early_window_ps = 40
segments = [
  { from_ns = 0, offset_ps = 100 },
  { from_ns = 2200, offset_ps = 0 },
]

[[standby]]
at_ns = 1900
level = 1

[[standby]]
at_ns = 2100
level = 0

[[write]]
at_ns = 2300
register = "RATIO"
data = 16

# STATUS in standby: standby [7], band 7, cal_fail [1]
[[read]]
at_ns = 2000
register = "STATUS"
expect = 0xf2

[[read]]
at_ns = 2200
register = "STATUS"
expect = 0x72

[[check]]
at_ns = 1800
cal_fail = 1
hold = 0
isolate = 0
run = 1
band = 7

# the pin changes at 1901.25 ns
[[check]]
at_ns = 1908
hold = 1
isolate = 0
run = 1

[[check]]
at_ns = 1910.5
isolate = 1
run = 1

[[check]]
from_ns = 1913
to_ns = 2107
run = 0
divrst = 1
hold = 1
isolate = 1
preset = 0

# the wake at 2101.25 ns
[[check]]
at_ns = 2108
run = 1
isolate = 1

[[check]]
at_ns = 2110.5
isolate = 0
hold = 1

[[check]]
at_ns = 2113
hold = 0
divrst = 0

[[check]]
from_ns = 1750
to_ns = 2300
cal_fail = 1
locked = 0
band = 7
n = 16

[[check]]
at_ns = 3400
locked = 1
cal_fail = 0
band = 7

# isolate, divrst and preset never move while the PFD runs, and preset never meets a stopped ring
[[check]]
while = "isolate"
hold = 1

[[check]]
while = "divrst"
hold = 1

[[check]]
while = "preset"
hold = 1
isolate = 1
run = 1
