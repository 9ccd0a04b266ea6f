# Standby by the pin at 300 ns, in the middle of the band search, held to 1400 ns. The request waits:
# the search runs its three counts and ends on band 2 at 742.5 ns as a cold lock does, and standby
# is taken from the release with hold still high, so the PFD is never released before the wake.
# The loop was not locked when standby came, so the wake acquires on the 16-cycle count.
source = "Frequencies at the preset vctrl (21/68 of VDD, 0.216 V at tt) from the schematic ring bench, tt development run. Gain taken as 4.3 times the frequency per volt and tuning as +50% and -45% of each preset frequency over the control window, as the same development runs give them."
n = 16
stop_ns = 1800

[bands]
f0_ghz = [9.4, 7.83, 6.43, 5.21, 4.27, 3.45, 2.8, 2.27]
gain_ghz_per_v = [40.42, 33.67, 27.65, 22.4, 18.36, 14.84, 12.04, 9.761]
fmin_ghz = [5.17, 4.307, 3.537, 2.866, 2.349, 1.898, 1.54, 1.249]
fmax_ghz = [14.1, 11.75, 9.645, 7.815, 6.405, 5.175, 4.2, 3.405]

[[standby]]
at_ns = 300
level = 1

[[standby]]
at_ns = 1400
level = 0

# STATUS: searching [3], not yet in standby
[[read]]
at_ns = 500
register = "STATUS"
expect = 0x08
mask = 0x8f

[[read]]
at_ns = 1000
register = "STATUS"
expect = 0xa0

# the search as in cold_n16_tt
[[check]]
from_ns = 5
to_ns = 742
run = 1
preset = 1

[[check]]
at_ns = 360
band = 2

[[check]]
at_ns = 560
band = 3

[[check]]
at_ns = 744
preset = 0
isolate = 0
hold = 1
divrst = 1
band = 2
code = "table"

[[check]]
at_ns = 746
preset = 0
isolate = 0
hold = 1
divrst = 1
run = 1

[[check]]
at_ns = 748.5
isolate = 1
run = 1

[[check]]
from_ns = 751
to_ns = 1407
run = 0
isolate = 1
hold = 1
divrst = 1
preset = 0
band = 2
code = "table"

[[check]]
from_ns = 5
to_ns = 1412
hold = 1

# the wake at 1401.25 ns
[[check]]
at_ns = 1408
run = 1
isolate = 1

[[check]]
at_ns = 1410.5
isolate = 0
hold = 1

[[check]]
at_ns = 1413
hold = 0
divrst = 0

[[check]]
from_ns = 0
to_ns = 1460
locked = 0

[[check]]
from_ns = 1700
to_ns = 1800
locked = 1
band = 2
code = "table"
n = 16

[[check]]
from_ns = 0
to_ns = 1800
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
