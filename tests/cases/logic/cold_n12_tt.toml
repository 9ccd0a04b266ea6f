# Cold lock at N = 12 on the tt band table: band 3 is the slowest that still counts 58
source = "Frequencies at the preset vctrl (21/68 of VDD, 0.216 V at tt) from the schematic ring bench, tt development run. Gain taken as 4.3 times the frequency per volt and tuning as +50% and -45% of each preset frequency over the control window, as the same development runs give them."
n = 12
stop_ns = 2400

[bands]
f0_ghz = [9.4, 7.83, 6.43, 5.21, 4.27, 3.45, 2.8, 2.27]
gain_ghz_per_v = [40.42, 33.67, 27.65, 22.4, 18.36, 14.84, 12.04, 9.761]
fmin_ghz = [5.17, 4.307, 3.537, 2.866, 2.349, 1.898, 1.54, 1.249]
fmax_ghz = [14.1, 11.75, 9.645, 7.815, 6.405, 5.175, 4.2, 3.405]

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
