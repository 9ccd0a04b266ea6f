# fb moved 60 ps late for 100 ns: early high for four cycles drops lock, and lock comes back once fb
# returns, well inside the 1 us bound
source = "No band table: fb is a clock at the reference frequency and early is high only beyond the 40 ps window."
n = 16
stop_ns = 1600

[fb]
mode = "clock"
early_window_ps = 40
segments = [
  { from_ns = 0 },
  { from_ns = 1200, offset_ps = 60 },
  { from_ns = 1300 },
]

[[check]]
from_ns = 1000
to_ns = 1200
locked = 1

[[check]]
from_ns = 1230
to_ns = 1300
locked = 0

[[check]]
at_ns = 1400
locked = 1

[[check]]
from_ns = 0
to_ns = 1600
cal_fail = 0
