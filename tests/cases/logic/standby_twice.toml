# Three standbys from lock in a row at N = 16 on the tt table. The first is by the pin. The second
# is requested through CONTROL, the pin also rises while it lasts, and clearing the request does
# not wake the loop until the pin falls too. The third is requested again right after the relock.
# Each wake relocks within 50 ns with the band, the code and N kept.
source = "Frequencies at the preset vctrl (21/68 of VDD, 0.216 V at tt) from the schematic ring bench, tt development run. Gain taken as 4.3 times the frequency per volt and tuning as +50% and -45% of each preset frequency over the control window, as the same development runs give them."
n = 16
stop_ns = 2400

[bands]
f0_ghz = [9.4, 7.83, 6.43, 5.21, 4.27, 3.45, 2.8, 2.27]
gain_ghz_per_v = [40.42, 33.67, 27.65, 22.4, 18.36, 14.84, 12.04, 9.761]
fmin_ghz = [5.17, 4.307, 3.537, 2.866, 2.349, 1.898, 1.54, 1.249]
fmax_ghz = [14.1, 11.75, 9.645, 7.815, 6.405, 5.175, 4.2, 3.405]

[[standby]]
at_ns = 1200
level = 1

[[standby]]
at_ns = 1350
level = 0

[[write]]
at_ns = 1600
register = "CONTROL"
data = 1

[[standby]]
at_ns = 1700
level = 1

[[write]]
at_ns = 1800
register = "CONTROL"
data = 0

[[standby]]
at_ns = 2000
level = 0

[[write]]
at_ns = 2100
register = "CONTROL"
data = 1

[[write]]
at_ns = 2200
register = "CONTROL"
data = 0

# CONTROL: pin [1] and request [0], then the pin alone
[[read]]
at_ns = 1750
register = "CONTROL"
expect = 0x03

[[read]]
at_ns = 1900
register = "CONTROL"
expect = 0x02

# first: the pin changes at 1201.25 and 1351.25 ns
[[check]]
from_ns = 1213
to_ns = 1357
run = 0
locked = 0

[[check]]
at_ns = 1363
hold = 0
divrst = 0

[[check]]
from_ns = 1402
to_ns = 1600
locked = 1

# second: the request is seen at 1605 ns
[[check]]
at_ns = 1606
hold = 1
isolate = 0
run = 1

[[check]]
from_ns = 1611
to_ns = 2007
run = 0
hold = 1
isolate = 1
divrst = 1
locked = 0

# the pin falls at 2001.25 ns
[[check]]
at_ns = 2013
hold = 0
divrst = 0

[[check]]
from_ns = 2052
to_ns = 2100
locked = 1

# third: the request is seen at 2105 ns and cleared at 2205 ns
[[check]]
from_ns = 2111
to_ns = 2204
run = 0

[[check]]
at_ns = 2211
hold = 0
divrst = 0

[[check]]
from_ns = 2255
to_ns = 2400
locked = 1

[[check]]
from_ns = 1000
to_ns = 2400
n = 16
band = 2
code = "table"
preset = 0
cal_fail = 0

[[slips]]
from_ns = 1000
to_ns = 2400
slips = 0
locks = 3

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
