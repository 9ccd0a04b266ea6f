# Cold lock at N = 12 on the ff band table: band 6 is the slowest that still counts 58
source = "Frequencies at the preset vctrl (21/68 of VDD, 0.216 V at tt) from the schematic ring bench, ff development run. Gain taken as 4.3 times the frequency per volt and tuning as +50% and -45% of each preset frequency over the control window, as the same development runs give them."
n = 12
stop_ns = 2400

[bands]
f0_ghz = [15.8, 13.4, 11.2, 9.27, 7.69, 6.29, 5.15, 4.19]
gain_ghz_per_v = [67.94, 57.62, 48.16, 39.86, 33.07, 27.05, 22.14, 18.02]
fmin_ghz = [8.69, 7.37, 6.16, 5.099, 4.23, 3.46, 2.833, 2.305]
fmax_ghz = [23.7, 20.1, 16.8, 13.9, 11.54, 9.435, 7.725, 6.285]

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

# the PFD stays reset for as long as vctrl sits on the tap
[[check]]
while = "preset"
hold = 1
isolate = 1
