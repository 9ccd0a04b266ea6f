# 100 standbys of 150 ns from lock, one every 300 ns, at N = 16 on the tt table. Every wake must
# relock before the next standby with no cycle slip while locked, and the band, code and N must be
# those of the cold lock at the end. The model's vctrl has no leakage here, so this shows the logic
# and the loop's restart, not the droop.
source = "Frequencies at the preset vctrl (21/68 of VDD, 0.216 V at tt) from the schematic ring bench, tt development run. Gain taken as 4.3 times the frequency per volt and tuning as +50% and -45% of each preset frequency over the control window, as the same development runs give them."
n = 16
stop_ns = 31300

[bands]
f0_ghz = [9.4, 7.83, 6.43, 5.21, 4.27, 3.45, 2.8, 2.27]
gain_ghz_per_v = [40.42, 33.67, 27.65, 22.4, 18.36, 14.84, 12.04, 9.761]
fmin_ghz = [5.17, 4.307, 3.537, 2.866, 2.349, 1.898, 1.54, 1.249]
fmax_ghz = [14.1, 11.75, 9.645, 7.815, 6.405, 5.175, 4.2, 3.405]

[[standby]]
at_ns = 1200
width_ns = 150
count = 100
period_ns = 300

[[check]]
at_ns = 1190
locked = 1
n = 16
band = 2
code = "table"

[[check]]
from_ns = 31200
to_ns = 31300
locked = 1
n = 16
band = 2
code = "table"

[[check]]
from_ns = 1000
to_ns = 31300
preset = 0
cal_fail = 0

[[slips]]
from_ns = 1000
to_ns = 31300
slips = 0
locks = 100

# isolate, divrst and preset never move while the PFD runs, and preset never meets a stopped ring
[[check]]
while = "isolate"
hold = 1

[[check]]
while = "divrst"
hold = 1

[[check]]
while = "preset"
hold = 1
isolate = 1
run = 1
