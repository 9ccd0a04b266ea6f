# N = 8, then 16, then 8 again through RATIO: each write searches again with locked low
source = "Frequencies at the preset vctrl (21/68 of VDD, 0.216 V at tt) from the schematic ring bench, tt development run. Gain taken as 4.3 times the frequency per volt and tuning as +50% and -45% of each preset frequency over the control window, as the same development runs give them."
n = 8
stop_ns = 6000

[bands]
f0_ghz = [9.4, 7.83, 6.43, 5.21, 4.27, 3.45, 2.8, 2.27]
gain_ghz_per_v = [40.42, 33.67, 27.65, 22.4, 18.36, 14.84, 12.04, 9.761]
fmin_ghz = [5.17, 4.307, 3.537, 2.866, 2.349, 1.898, 1.54, 1.249]
fmax_ghz = [14.1, 11.75, 9.645, 7.815, 6.405, 5.175, 4.2, 3.405]

[[write]]
at_ns = 2000
register = "RATIO"
data = 16

[[write]]
at_ns = 4000
register = "RATIO"
data = 8

[[check]]
at_ns = 1900
locked = 1
n = 8
band = 5
code = "table"

[[check]]
at_ns = 2010
locked = 0
preset = 1
hold = 1
n = 16

[[check]]
at_ns = 3900
locked = 1
n = 16
band = 2
code = "table"

[[check]]
at_ns = 4010
locked = 0
preset = 1
n = 8

[[check]]
at_ns = 5900
locked = 1
n = 8
band = 5
code = "table"

[[check]]
from_ns = 0
to_ns = 6000
cal_fail = 0

# the PFD stays reset for as long as vctrl sits on the tap
[[check]]
while = "preset"
hold = 1
isolate = 1
