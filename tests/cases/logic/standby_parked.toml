# Standby in the failed state after a count under CAL_LOW, where the loop is parked on the tap with
# fb at 0.7 of the reference (as in count_low). Standby drops preset with hold, isolates and stops
# the ring. The wake restarts the ring only: hold, isolate and divrst stay high, preset stays low and
# cal_fail stays set, so the loop is still parked.
source = "No band table: fb is a clock at the reference frequency and early is high only beyond the 40 ps window."
n = 16
stop_ns = 1400

[fb]
mode = "clock"
early_window_ps = 40
segments = [{ from_ns = 0, period_ps = 3571.4 }]

[[standby]]
at_ns = 1000
level = 1

[[standby]]
at_ns = 1100
level = 0

# STATUS: standby [7], band 0, cal_fail [1]
[[read]]
at_ns = 1050
register = "STATUS"
expect = 0x82

[[read]]
at_ns = 1200
register = "STATUS"
expect = 0x02

[[check]]
from_ns = 940
to_ns = 1007
cal_fail = 1
preset = 1
isolate = 1
hold = 1
divrst = 1
run = 1
band = 0

# the pin changes at 1001.25 ns
[[check]]
at_ns = 1008
preset = 0
run = 1

[[check]]
from_ns = 1013
to_ns = 1107
run = 0

# the wake at 1101.25 ns
[[check]]
from_ns = 1108
to_ns = 1400
run = 1

[[check]]
from_ns = 1008
to_ns = 1400
cal_fail = 1
preset = 0
isolate = 1
hold = 1
divrst = 1
band = 0

[[check]]
from_ns = 0
to_ns = 1400
locked = 0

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
