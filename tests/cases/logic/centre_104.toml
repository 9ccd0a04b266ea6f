# Band 2 at 1.04 of the 6.4 GHz target: the search keeps band 2, within half a step of the target
source = "The tt table of the schematic ring bench (tt development run, frequencies at the preset vctrl of 0.216 V), scaled so that band 2 sits at 1.04 of the 6.4 GHz target. Gain 4.3 times the frequency per volt, tuning +50% and -45% of each preset frequency."
n = 16
stop_ns = 2400

[bands]
f0_ghz = [9.73, 8.105, 6.656, 5.393, 4.42, 3.571, 2.898, 2.35]
gain_ghz_per_v = [41.84, 34.85, 28.62, 23.19, 19.01, 15.36, 12.46, 10.1]
fmin_ghz = [5.352, 4.458, 3.661, 2.966, 2.431, 1.964, 1.594, 1.292]
fmax_ghz = [14.6, 12.16, 9.984, 8.09, 6.63, 5.357, 4.348, 3.525]

[[check]]
at_ns = 2000
locked = 1
cal_fail = 0
band = 2
code = "table"

[[check]]
from_ns = 2000
to_ns = 2400
locked = 1
