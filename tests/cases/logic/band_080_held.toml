# Band 3 at 0.80 of the 3.2 GHz target with the PFD held during every count: band 3 must be
# refused, since the pump cannot pull the ring while the search counts
source = "The tt table of the schematic ring bench (tt development run, frequencies at the preset vctrl of 0.216 V), scaled so that band 3 sits at 0.80 of the 3.2 GHz target. Gain 4.3 times the frequency per volt, tuning +50% and -45% of each preset frequency."
n = 8
stop_ns = 2400

[bands]
f0_ghz = [4.619, 3.847, 3.159, 2.56, 2.098, 1.695, 1.376, 1.115]
gain_ghz_per_v = [19.86, 16.54, 13.59, 11.01, 9.022, 7.289, 5.916, 4.796]
fmin_ghz = [2.54, 2.116, 1.738, 1.408, 1.154, 0.9324, 0.7567, 0.6135]
fmax_ghz = [6.928, 5.771, 4.739, 3.84, 3.147, 2.543, 2.064, 1.673]

[[check]]
at_ns = 2000
locked = 1
cal_fail = 0
band = 2
code = "table"

# the PFD stays reset for as long as vctrl sits on the tap
[[check]]
while = "preset"
hold = 1
isolate = 1
