# RATIO written while stopped. The new N is readable at once, but the ratio, band and code in use
# stay as they were for as long as the ring is stopped. On wake run rises first, and one cycle
# later the write restarts the sequence at the preset wait, out of standby, with N = 8. The search
# then finds band 5 as in ratio_8_16_8.
source = "Frequencies at the preset vctrl (21/68 of VDD, 0.216 V at tt) from the schematic ring bench, tt development run. Gain taken as 4.3 times the frequency per volt and tuning as +50% and -45% of each preset frequency over the control window, as the same development runs give them."
n = 16
stop_ns = 3000

[bands]
f0_ghz = [9.4, 7.83, 6.43, 5.21, 4.27, 3.45, 2.8, 2.27]
gain_ghz_per_v = [40.42, 33.67, 27.65, 22.4, 18.36, 14.84, 12.04, 9.761]
fmin_ghz = [5.17, 4.307, 3.537, 2.866, 2.349, 1.898, 1.54, 1.249]
fmax_ghz = [14.1, 11.75, 9.645, 7.815, 6.405, 5.175, 4.2, 3.405]

[[standby]]
at_ns = 1200
level = 1

[[write]]
at_ns = 1300
register = "RATIO"
data = 8

[[standby]]
at_ns = 1500
level = 0

[[read]]
at_ns = 1350
register = "RATIO"
expect = 8

# STATUS: standby [7] and band 2
[[read]]
at_ns = 1360
register = "STATUS"
expect = 0xa0

# STATUS after the wake: searching [3], standby [7] clear
[[read]]
at_ns = 1600
register = "STATUS"
expect = 0x08
mask = 0x8f

[[check]]
at_ns = 1190
locked = 1
n = 16
band = 2
code = "table"

[[check]]
from_ns = 1213
to_ns = 1507
run = 0
preset = 0
n = 16
band = 2
code = "table"

# the wake at 1501.25 ns
[[check]]
at_ns = 1508
run = 1
preset = 0
hold = 1
isolate = 1
n = 16
band = 2

[[check]]
at_ns = 1511
preset = 1
hold = 1
isolate = 1
divrst = 1
locked = 0
n = 8
band = 0

[[check]]
from_ns = 2900
to_ns = 3000
locked = 1
n = 8
band = 5
code = "table"

[[check]]
from_ns = 0
to_ns = 3000
cal_fail = 0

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
