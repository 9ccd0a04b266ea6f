# Wakes in the middle of the stop sequence, from lock at N = 16 on the tt table. A pin pulse of one
# cycle raises hold for one cycle. Two cycles raise hold and isolate and lower them again in
# reverse. Three cycles stop the ring for one cycle. A pin low for one cycle in a standby brings run
# up for one cycle and stops it again. Every step moves one cycle apart and the loop relocks each time.
source = "Frequencies at the preset vctrl (21/68 of VDD, 0.216 V at tt) from the schematic ring bench, tt development run. Gain taken as 4.3 times the frequency per volt and tuning as +50% and -45% of each preset frequency over the control window, as the same development runs give them."
n = 16
stop_ns = 2100

[bands]
f0_ghz = [9.4, 7.83, 6.43, 5.21, 4.27, 3.45, 2.8, 2.27]
gain_ghz_per_v = [40.42, 33.67, 27.65, 22.4, 18.36, 14.84, 12.04, 9.761]
fmin_ghz = [5.17, 4.307, 3.537, 2.866, 2.349, 1.898, 1.54, 1.249]
fmax_ghz = [14.1, 11.75, 9.645, 7.815, 6.405, 5.175, 4.2, 3.405]

[[standby]]
at_ns = 1200
level = 1

[[standby]]
at_ns = 1202.5
level = 0

[[standby]]
at_ns = 1400
level = 1

[[standby]]
at_ns = 1405
level = 0

[[standby]]
at_ns = 1600
level = 1

[[standby]]
at_ns = 1607.5
level = 0

[[standby]]
at_ns = 1800
level = 1

[[standby]]
at_ns = 1850
level = 0

[[standby]]
at_ns = 1852.5
level = 1

[[standby]]
at_ns = 1950
level = 0

# one cycle: the sequencer sees the pin at 1207.5 ns only
[[check]]
at_ns = 1206
hold = 0
locked = 1

[[check]]
at_ns = 1208
hold = 1
locked = 0

[[check]]
at_ns = 1211
hold = 0

[[check]]
from_ns = 1195
to_ns = 1300
isolate = 0
run = 1
divrst = 0

# two cycles: seen at 1407.5 and 1410 ns
[[check]]
at_ns = 1408
hold = 1
isolate = 0

[[check]]
at_ns = 1410.5
hold = 1
isolate = 1

[[check]]
at_ns = 1413
hold = 1
isolate = 0

[[check]]
at_ns = 1416
hold = 0

[[check]]
from_ns = 1395
to_ns = 1500
run = 1
divrst = 0

# three cycles: seen from 1607.5 to 1612.5 ns
[[check]]
at_ns = 1608
hold = 1
isolate = 0
run = 1

[[check]]
at_ns = 1610.5
isolate = 1
run = 1

[[check]]
at_ns = 1613
run = 0
divrst = 1

[[check]]
at_ns = 1615.5
run = 1
isolate = 1
divrst = 1

[[check]]
at_ns = 1618
isolate = 0
hold = 1
divrst = 1

[[check]]
at_ns = 1620.5
hold = 0
divrst = 0

# a gap of one cycle, seen at 1857.5 ns
[[check]]
from_ns = 1813
to_ns = 1857
run = 0

[[check]]
at_ns = 1858
run = 1
isolate = 1
hold = 1
divrst = 1

[[check]]
from_ns = 1860.5
to_ns = 1957
run = 0
isolate = 1

# the wake at 1951.25 ns
[[check]]
at_ns = 1958
run = 1

[[check]]
at_ns = 1960.5
isolate = 0

[[check]]
at_ns = 1963
hold = 0
divrst = 0

[[check]]
at_ns = 1390
locked = 1

[[check]]
at_ns = 1590
locked = 1

[[check]]
at_ns = 1790
locked = 1

[[check]]
from_ns = 2050
to_ns = 2100
locked = 1

[[check]]
from_ns = 1000
to_ns = 2100
n = 16
band = 2
code = "table"
preset = 0
cal_fail = 0

[[slips]]
from_ns = 1000
to_ns = 2100
slips = 0
locks = 4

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
