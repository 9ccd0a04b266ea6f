# fb never toggles, as with a dead ring or a stuck divider: cal_fail at the end of the search, as in dead_ring
source = "No band table: fb is stopped from the start."
n = 16
stop_ns = 1500

[fb]
mode = "clock"
early_window_ps = 40
segments = [{ from_ns = 0, stopped = true }]

[[check]]
at_ns = 930
cal_fail = 0
band = 0

[[check]]
from_ns = 940
to_ns = 1500
cal_fail = 1
preset = 1
isolate = 1
hold = 1
band = 0

[[check]]
from_ns = 0
to_ns = 1500
locked = 0
