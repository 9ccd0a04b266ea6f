# The lock counts after a wake, with fb an ideal clock 20 ps late so that every cycle is good. A
# wake from lock starts the 8-cycle relock, and standby requested through CONTROL during it, 12.5 ns
# before locked would rise, was not entered in lock, so its wake takes the full 16 cycles. A third
# standby from lock is back on 8. Each count starts three cycles after hold and divrst fall, the
# depth of the fb sampler.
source = "No band table: fb is a clock at the reference frequency and early is high only beyond the 40 ps window."
n = 16
stop_ns = 1600

[fb]
mode = "clock"
early_window_ps = 40
segments = [{ from_ns = 0, offset_ps = 20 }]

[[standby]]
at_ns = 1000
level = 1

[[standby]]
at_ns = 1100
level = 0

[[write]]
at_ns = 1120
register = "CONTROL"
data = 1

[[write]]
at_ns = 1200
register = "CONTROL"
data = 0

[[standby]]
at_ns = 1400
level = 1

[[standby]]
at_ns = 1500
level = 0

[[read]]
at_ns = 1050
register = "STATUS"
expect = 0xf0

# standby [7] and band 7, with the request [0] in CONTROL
[[read]]
at_ns = 1150
register = "STATUS"
expect = 0xf0

[[read]]
at_ns = 1160
register = "CONTROL"
expect = 0x01

[[check]]
at_ns = 990
locked = 1
band = 7
code = "table"

# first wake: hold falls at 1112.5 ns
[[check]]
at_ns = 1113
hold = 0
divrst = 0

# standby from the relock, taken at 1125 ns
[[check]]
at_ns = 1126
locked = 0
hold = 1
isolate = 0

[[check]]
from_ns = 1131
to_ns = 1204
run = 0
divrst = 1
locked = 0

# second wake: hold falls at 1210 ns, and 3 + 16 cycles later locked rises
[[check]]
at_ns = 1211
hold = 0
divrst = 0

[[check]]
from_ns = 1113
to_ns = 1257
locked = 0

[[check]]
at_ns = 1258
locked = 1

# third standby from lock: hold falls at 1512.5 ns
[[check]]
at_ns = 1513
hold = 0
divrst = 0

[[check]]
at_ns = 1539
locked = 0

[[check]]
at_ns = 1541
locked = 1
band = 7
code = "table"
n = 16

[[check]]
from_ns = 0
to_ns = 1600
cal_fail = 0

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
