# fb held at each offset from -40 to +40 ps of the reference in 5 ps steps, 20 cycles each: with
# early low throughout, the fb count sampled on the falling edge must never drop lock
source = "No band table: fb is a clock at the reference frequency and early is high only beyond the 40 ps window."
n = 16
stop_ns = 2000

[fb]
mode = "clock"
early_window_ps = 40
segments = [
  { from_ns = 0 },
  { from_ns = 1100, offset_ps = -40 },
  { from_ns = 1150, offset_ps = -35 },
  { from_ns = 1200, offset_ps = -30 },
  { from_ns = 1250, offset_ps = -25 },
  { from_ns = 1300, offset_ps = -20 },
  { from_ns = 1350, offset_ps = -15 },
  { from_ns = 1400, offset_ps = -10 },
  { from_ns = 1450, offset_ps = -5 },
  { from_ns = 1500, offset_ps = 0 },
  { from_ns = 1550, offset_ps = 5 },
  { from_ns = 1600, offset_ps = 10 },
  { from_ns = 1650, offset_ps = 15 },
  { from_ns = 1700, offset_ps = 20 },
  { from_ns = 1750, offset_ps = 25 },
  { from_ns = 1800, offset_ps = 30 },
  { from_ns = 1850, offset_ps = 35 },
  { from_ns = 1900, offset_ps = 40 },
]

[[check]]
at_ns = 1050
locked = 1
band = 7
code = "table"

[[check]]
from_ns = 1050
to_ns = 2000
locked = 1

[[check]]
from_ns = 0
to_ns = 2000
cal_fail = 0
