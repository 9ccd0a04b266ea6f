# Band 2 at 1.00 of the 6.4 GHz target: the search keeps band 2, within half a step of the target
source = "The tt table of the schematic ring bench (tt development run, frequencies at the preset vctrl of 0.216 V), scaled so that band 2 sits at 1.00 of the 6.4 GHz target. Gain 4.3 times the frequency per volt, tuning +50% and -45% of each preset frequency."
n = 16
stop_ns = 2400

[bands]
f0_ghz = [9.356, 7.793, 6.4, 5.186, 4.25, 3.434, 2.787, 2.259]
gain_ghz_per_v = [40.23, 33.51, 27.52, 22.3, 18.28, 14.77, 11.98, 9.715]
fmin_ghz = [5.146, 4.286, 3.52, 2.852, 2.338, 1.889, 1.533, 1.243]
fmax_ghz = [14.03, 11.69, 9.6, 7.779, 6.375, 5.151, 4.18, 3.389]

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
