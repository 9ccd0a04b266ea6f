# fb 100 ps late keeps early high, so the search passes but lock never comes and the time-out parks
# the sequencer with cal_fail. Once fb is back in the window nothing happens until RATIO is written
# again with the same N, which restarts the whole sequence and locks.
source = "No band table: fb is a clock at the reference frequency and early is high only beyond the 40 ps window."
n = 16
stop_ns = 3400

[fb]
mode = "clock"
early_window_ps = 40
segments = [
  { from_ns = 0, offset_ps = 100 },
  { from_ns = 2000, offset_ps = 0 },
]

[[write]]
at_ns = 2200
register = "RATIO"
data = 16

# STATUS: cal_fail set, not locked, not searching
[[read]]
at_ns = 2100
register = "STATUS"
expect = 0x02
mask = 0x0f

[[read]]
at_ns = 3300
register = "STATUS"
expect = 0x01
mask = 0x0f

# Band 7 is the last band kept, so its count stands as the check: the release comes at 745 ns
# and the time-out 400 cycles later, at 1745 ns.
[[check]]
at_ns = 1700
cal_fail = 0
hold = 0
band = 7

[[check]]
from_ns = 1800
to_ns = 2200
cal_fail = 1
locked = 0

[[check]]
at_ns = 2215
cal_fail = 0
preset = 1
hold = 1

[[check]]
at_ns = 3300
locked = 1
cal_fail = 0
band = 7

# the restart from the write takes the preset wait, three counts and the lock count
[[check]]
from_ns = 0
to_ns = 2900
locked = 0
