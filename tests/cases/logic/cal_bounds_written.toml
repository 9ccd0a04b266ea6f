# CAL_HIGH written down to 60 fails a count of 64. Written back to 102, with RATIO written again,
# the same fb passes and locks.
source = "No band table: fb is a clock at the reference frequency and early is high only beyond the 40 ps window."
n = 16
stop_ns = 2200

[fb]
mode = "clock"
early_window_ps = 40
segments = [{ from_ns = 0 }]

[[write]]
at_ns = 100
register = "CAL_HIGH"
data = 60

[[read]]
at_ns = 150
register = "CAL_HIGH"
expect = 60

[[read]]
at_ns = 150
register = "CAL_LOW"
expect = 48

[[check]]
from_ns = 940
to_ns = 1100
cal_fail = 1
preset = 1
band = 7

[[write]]
at_ns = 1100
register = "CAL_HIGH"
data = 102

[[write]]
at_ns = 1100
register = "RATIO"
data = 16

[[check]]
at_ns = 2100
locked = 1
cal_fail = 0
band = 7
