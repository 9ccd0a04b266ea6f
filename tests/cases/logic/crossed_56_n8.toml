# N = 8 with band 6 a little faster than band 5, as a slice 6 too small for its switch's mismatch would
# make it: both bits are kept, band 7 is refused, and the loop locks on band 6 at 5% above the preset
source = "The tt table of the schematic ring bench (tt development run, frequencies at the preset vctrl of 0.216 V) with band 5 set to 2.95 GHz and band 6 to 3.05 GHz by hand, so that bands 5 and 6 cross. Gain 4.3 times the frequency per volt, tuning +50% and -45% of each preset frequency."
n = 8
stop_ns = 2400

[bands]
f0_ghz = [9.4, 7.83, 6.43, 5.21, 4.27, 2.95, 3.05, 2.27]
gain_ghz_per_v = [40.42, 33.67, 27.65, 22.4, 18.36, 12.69, 13.11, 9.761]
fmin_ghz = [5.17, 4.307, 3.537, 2.866, 2.349, 1.623, 1.677, 1.249]
fmax_ghz = [14.1, 11.75, 9.645, 7.815, 6.405, 4.425, 4.575, 3.405]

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

[[check]]
while = "preset"
hold = 1
isolate = 1
