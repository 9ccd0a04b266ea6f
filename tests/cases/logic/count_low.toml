# fb at 0.7 of the reference: every band bit is refused and the final count of about 45 falls
# under CAL_LOW, so cal_fail rises at the end of the search with vctrl left on the tap
source = "No band table: fb is a clock at 0.7 of the reference frequency."
n = 16
stop_ns = 1500

[fb]
mode = "clock"
early_window_ps = 40
segments = [{ from_ns = 0, period_ps = 3571.4 }]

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
