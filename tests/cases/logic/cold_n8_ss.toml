# Cold lock at N = 8 on the ss band table: band 3 is the slowest that still counts 58
source = "Frequencies at the preset vctrl (21/68 of VDD, 0.216 V at tt) from the schematic ring bench, ss development run (bands 5 to 7 approximate). Gain taken as 4.3 times the frequency per volt and tuning as +50% and -45% of each preset frequency over the control window, as the same development runs give them."
n = 8
stop_ns = 2400

[bands]
f0_ghz = [6.08, 5.01, 4.08, 3.28, 2.66, 2.2, 1.8, 1.5]
gain_ghz_per_v = [26.14, 21.54, 17.54, 14.1, 11.44, 9.46, 7.74, 6.45]
fmin_ghz = [3.344, 2.756, 2.244, 1.804, 1.463, 1.21, 0.99, 0.825]
fmax_ghz = [9.12, 7.515, 6.12, 4.92, 3.99, 3.3, 2.7, 2.25]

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

# the PFD stays reset for as long as vctrl sits on the tap
[[check]]
while = "preset"
hold = 1
isolate = 1
