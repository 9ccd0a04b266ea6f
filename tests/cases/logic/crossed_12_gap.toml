# Slice 2 too small: band 2 runs a little faster than band 1, and 6.4 GHz falls in the gap between band 2
# and band 3 that no band tunes across at the architecture's least tuning of 15% either side. The search
# ends on band 2 (a count of 79, inside CAL_LOW and CAL_HIGH), lock never comes, and the time-out raises
# cal_fail 1 us after the release at 742.5 ns
source = "The tt table of the schematic ring bench (tt development run, frequencies at the preset vctrl of 0.216 V) with band 2 set to 7.9 GHz by hand, so that bands 1 and 2 cross. Gain 4.3 times the frequency per volt, tuning 15% either side of each preset frequency."
n = 16
stop_ns = 2400

[bands]
f0_ghz = [9.4, 7.83, 7.9, 5.21, 4.27, 3.45, 2.8, 2.27]
gain_ghz_per_v = [40.42, 33.67, 33.97, 22.4, 18.36, 14.84, 12.04, 9.761]
fmin_ghz = [7.99, 6.655, 6.715, 4.428, 3.629, 2.933, 2.38, 1.929]
fmax_ghz = [10.81, 9.005, 9.085, 5.991, 4.91, 3.967, 3.22, 2.61]

[[check]]
at_ns = 1700
cal_fail = 0
hold = 0
band = 2
code = "table"

[[check]]
from_ns = 1800
to_ns = 2400
cal_fail = 1
band = 2

[[check]]
from_ns = 0
to_ns = 2400
locked = 0
