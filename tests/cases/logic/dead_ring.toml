# A ring that never starts in any band: every count is 0, the search ends on band 0 and its fourth count
# falls under CAL_LOW, so cal_fail rises at the end of the search with vctrl left on the tap
source = "No ring: every band's frequency, gain and tuning set to zero, in which pll_model's ring stops."
n = 16
stop_ns = 1200

[bands]
f0_ghz = [0, 0, 0, 0, 0, 0, 0, 0]
gain_ghz_per_v = [0, 0, 0, 0, 0, 0, 0, 0]
fmin_ghz = [0, 0, 0, 0, 0, 0, 0, 0]
fmax_ghz = [0, 0, 0, 0, 0, 0, 0, 0]

[[check]]
at_ns = 930
cal_fail = 0
band = 0

[[check]]
from_ns = 940
to_ns = 1200
cal_fail = 1
preset = 1
isolate = 1
hold = 1
band = 0

[[check]]
from_ns = 0
to_ns = 1200
locked = 0
