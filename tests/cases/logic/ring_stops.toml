# fb stops at 1500 ns, after lock: the missing edges drop lock within a few cycles, lock cannot come back,
# and cal_fail rises 1 us after the loss
source = "No band table: fb is a clock at the reference frequency until it stops at 1500 ns."
n = 16
stop_ns = 3000

[fb]
mode = "clock"
early_window_ps = 40
segments = [
  { from_ns = 0 },
  { from_ns = 1500, stopped = true },
]

[[check]]
from_ns = 1000
to_ns = 1500
locked = 1

[[check]]
from_ns = 1530
to_ns = 3000
locked = 0

[[check]]
from_ns = 0
to_ns = 2450
cal_fail = 0

[[check]]
from_ns = 2560
to_ns = 3000
cal_fail = 1
