# The table of centre_106 at N = 8: band 6 is kept and band 7 refused on the last step, so the search ends
# on band 6, whose pump code (2) differs from band 7's (1)
source = "The tt table of the schematic ring bench (tt development run, frequencies at the preset vctrl of 0.216 V), scaled so that band 2 sits at 1.06 of the 6.4 GHz target, as in centre_106. Gain 4.3 times the frequency per volt, tuning +50% and -45% of each preset frequency."
n = 8
stop_ns = 2400

[bands]
f0_ghz = [9.918, 8.261, 6.784, 5.497, 4.505, 3.64, 2.954, 2.395]
gain_ghz_per_v = [42.65, 35.52, 29.17, 23.64, 19.37, 15.65, 12.7, 10.3]
fmin_ghz = [5.455, 4.544, 3.731, 3.023, 2.478, 2.002, 1.625, 1.317]
fmax_ghz = [14.88, 12.39, 10.18, 8.245, 6.758, 5.46, 4.431, 3.592]

[[check]]
at_ns = 2000
locked = 1
cal_fail = 0
band = 6
code = "table"

[[check]]
from_ns = 2000
to_ns = 2400
locked = 1
