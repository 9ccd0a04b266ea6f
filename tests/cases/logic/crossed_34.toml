# Band 4 runs faster than band 3, as a lossy slice 4 would make it: the first step keeps band 4, the
# search goes on to bands 6 and 5 and ends on band 4, where the loop still locks 7% above the preset
source = "The tt table of the schematic ring bench (tt development run, frequencies at the preset vctrl of 0.216 V) with band 3 set to 5.5 GHz and band 4 to 6.0 GHz by hand, so that bands 3 and 4 cross. Gain 4.3 times the frequency per volt, tuning +50% and -45% of each preset frequency."
n = 16
stop_ns = 2400

[bands]
f0_ghz = [9.4, 7.83, 6.43, 5.5, 6.0, 3.45, 2.8, 2.27]
gain_ghz_per_v = [40.42, 33.67, 27.65, 23.65, 25.8, 14.84, 12.04, 9.761]
fmin_ghz = [5.17, 4.307, 3.537, 3.025, 3.3, 1.898, 1.54, 1.249]
fmax_ghz = [14.1, 11.75, 9.645, 8.25, 9.0, 5.175, 4.2, 3.405]

# the three counts start at 185, 357.5 and 550 ns
[[check]]
at_ns = 300
band = 4

[[check]]
at_ns = 500
band = 6

[[check]]
at_ns = 700
band = 5

[[check]]
at_ns = 2000
locked = 1
cal_fail = 0
band = 4
code = "table"

[[check]]
from_ns = 2000
to_ns = 2400
locked = 1

[[check]]
while = "preset"
hold = 1
isolate = 1
