# Band 2 at 1.26 of the 6.4 GHz target: the search keeps band 3, within half a step of the target
source = "The tt table of the schematic ring bench (tt development run, frequencies at the preset vctrl of 0.216 V), scaled so that band 2 sits at 1.26 of the 6.4 GHz target. Gain 4.3 times the frequency per volt, tuning +50% and -45% of each preset frequency."
n = 16
stop_ns = 2400

[bands]
f0_ghz = [11.79, 9.82, 8.064, 6.534, 5.355, 4.327, 3.512, 2.847]
gain_ghz_per_v = [50.69, 42.23, 34.68, 28.1, 23.03, 18.6, 15.1, 12.24]
fmin_ghz = [6.484, 5.401, 4.435, 3.594, 2.945, 2.38, 1.931, 1.566]
fmax_ghz = [17.68, 14.73, 12.1, 9.801, 8.033, 6.49, 5.267, 4.27]

[[check]]
at_ns = 2000
locked = 1
cal_fail = 0
band = 3
code = "table"

[[check]]
from_ns = 2000
to_ns = 2400
locked = 1
