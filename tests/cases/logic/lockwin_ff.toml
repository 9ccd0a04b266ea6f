# The lock window at ff: early turns at 35 ps there (37 to 41 ps at tt and ss). fb 30 ps late stays inside it and
# lock holds; fb 45 ps late is outside it, early stays high, and lock drops after 4 cycles.
source = "No band table: fb is a clock at the reference frequency, and early is high beyond 35 ps, the lock window's DN-first threshold that the model bench fits at ff (schematic lock window)."
n = 16
stop_ns = 1600

[fb]
mode = "clock"
early_window_ps = 35
segments = [
  { from_ns = 0 },
  { from_ns = 1100, offset_ps = 30 },
  { from_ns = 1300, offset_ps = 45 },
]

[[check]]
at_ns = 1050
locked = 1

[[check]]
from_ns = 1050
to_ns = 1300
locked = 1

[[check]]
from_ns = 1330
to_ns = 1600
locked = 0

[[check]]
from_ns = 0
to_ns = 1600
cal_fail = 0
