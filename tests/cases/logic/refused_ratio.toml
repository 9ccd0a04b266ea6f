# Odd and out-of-range N are refused with ratio_refused set and no restart. A legal N clears the
# flag and restarts.
source = "No band table: fb is a clock at the reference frequency and early is high only beyond the 40 ps window."
n = 16
stop_ns = 2300

[fb]
mode = "clock"
early_window_ps = 40
segments = [{ from_ns = 0 }]

[[write]]
at_ns = 500
register = "RATIO"
data = 9

[[read]]
at_ns = 520
register = "STATUS"
expect = 0x0c
mask = 0x0c

[[write]]
at_ns = 600
register = "RATIO"
data = 18

[[read]]
at_ns = 620
register = "RATIO"
expect = 16

[[check]]
at_ns = 1100
locked = 1
n = 16

[[write]]
at_ns = 1200
register = "RATIO"
data = 12

[[read]]
at_ns = 1300
register = "STATUS"
expect = 0x08
mask = 0x0c

[[check]]
at_ns = 1210
locked = 0
n = 12

[[check]]
at_ns = 2200
locked = 1
n = 12
band = 7
code = "table"
