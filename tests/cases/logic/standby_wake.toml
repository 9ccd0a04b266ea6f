# Standby by the pin from lock at N = 16 on the tt table, and a wake 200 ns later. The pin is
# synchronized in two cycles, then hold, isolate and run move one cycle apart, and on wake run,
# isolate, and hold with divrst. The wake relocks on the 8-cycle count: the first two fb edges come
# 57 and 45 ps late from the ring's restart, outside the 40 ps window, so locked rises 35 ns after
# the release (a 16-cycle count would take until 2267.5 ns).
source = "Frequencies at the preset vctrl (21/68 of VDD, 0.216 V at tt) from the schematic ring bench, tt development run. Gain taken as 4.3 times the frequency per volt and tuning as +50% and -45% of each preset frequency over the control window, as the same development runs give them."
n = 16
stop_ns = 2600

[bands]
f0_ghz = [9.4, 7.83, 6.43, 5.21, 4.27, 3.45, 2.8, 2.27]
gain_ghz_per_v = [40.42, 33.67, 27.65, 22.4, 18.36, 14.84, 12.04, 9.761]
fmin_ghz = [5.17, 4.307, 3.537, 2.866, 2.349, 1.898, 1.54, 1.249]
fmax_ghz = [14.1, 11.75, 9.645, 7.815, 6.405, 5.175, 4.2, 3.405]

[[standby]]
at_ns = 2000
level = 1

[[standby]]
at_ns = 2200
level = 0

# STATUS in standby: standby [7], band 2, not locked
[[read]]
at_ns = 2100
register = "STATUS"
expect = 0xa0

# CONTROL: the pin [1] and no request [0]
[[read]]
at_ns = 2150
register = "CONTROL"
expect = 0x02

[[read]]
at_ns = 2400
register = "STATUS"
expect = 0x21

[[check]]
at_ns = 2006
locked = 1
hold = 0
isolate = 0
run = 1
band = 2
code = "table"

# the pin changes at 2001.25 ns
[[check]]
at_ns = 2008
locked = 0
hold = 1
isolate = 0
run = 1
divrst = 0

[[check]]
at_ns = 2010.5
hold = 1
isolate = 1
run = 1
divrst = 0

[[check]]
from_ns = 2013
to_ns = 2207
hold = 1
isolate = 1
run = 0
divrst = 1
preset = 0
locked = 0
n = 16
band = 2
code = "table"

# the wake at 2201.25 ns
[[check]]
at_ns = 2208
run = 1
isolate = 1
hold = 1
divrst = 1

[[check]]
at_ns = 2210.5
isolate = 0
hold = 1
divrst = 1

[[check]]
at_ns = 2213
hold = 0
divrst = 0
locked = 0

[[check]]
from_ns = 2250
to_ns = 2600
locked = 1
n = 16
band = 2
code = "table"

[[check]]
from_ns = 0
to_ns = 2600
cal_fail = 0

[[slips]]
from_ns = 1000
to_ns = 2600
slips = 0
locks = 1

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
