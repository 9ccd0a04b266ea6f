# The fastest band at 0.86 of the target and no band can tune up to it: the search ends on band 0,
# lock never comes and the 1 us time-out raises cal_fail instead of a hang
source = "The tt table of the schematic ring bench (tt development run, frequencies at the preset vctrl of 0.216 V), scaled so that band 0 sits at 0.86 of the 6.4 GHz target. Gain 4.3 times the frequency per volt, tuning +10% and -45% of each preset frequency."
n = 16
stop_ns = 2400

[bands]
f0_ghz = [5.504, 4.585, 3.765, 3.051, 2.5, 2.02, 1.639, 1.329]
gain_ghz_per_v = [23.67, 19.71, 16.19, 13.12, 10.75, 8.686, 7.05, 5.715]
fmin_ghz = [3.027, 2.522, 2.071, 1.678, 1.375, 1.111, 0.9017, 0.731]
fmax_ghz = [6.054, 5.043, 4.141, 3.356, 2.75, 2.222, 1.803, 1.462]

# the release comes at 937.5 ns and the time-out 400 cycles later
[[check]]
at_ns = 1900
cal_fail = 0
hold = 0
band = 0
code = "table"

[[check]]
at_ns = 2000
cal_fail = 1
band = 0

[[check]]
from_ns = 0
to_ns = 2400
locked = 0

[[check]]
from_ns = 2000
to_ns = 2400
cal_fail = 1
