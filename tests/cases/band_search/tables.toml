# Band tables with the band that pll_ctrl's search ends on and whether it raises cal_fail. A table gives each
# band's count over the 64-cycle window, or its frequency at the preset (GHz) and N, band 0 first. A count or a
# frequency of 0 is a band whose ring stops.

[[table]]
name = "tt"
source = "tt band table of the logic cases (schematic ring bench, preset vctrl 0.216 V)"
n = 16
f0_ghz = [9.4, 7.83, 6.43, 5.21, 4.27, 3.45, 2.8, 2.27]
band = 2
count = 64
cal_fail = false

[[table]]
name = "ss_cold"
source = "band 0 at 5.61 GHz, as the loop bench's oscillator gave it with ss devices at 0.665 V and -40 C, the other bands 1.2 times slower each"
n = 16
f0_ghz = [5.61, 4.675, 3.896, 3.247, 2.706, 2.255, 1.879, 1.566]
band = 0
count = 56
cal_fail = false

[[table]]
name = "crossed_12"
source = "tt table with band 2 at 7.9 GHz, faster than band 1 (logic case crossed_12_gap)"
n = 16
f0_ghz = [9.4, 7.83, 7.9, 5.21, 4.27, 3.45, 2.8, 2.27]
band = 2
count = 79
cal_fail = false

[[table]]
name = "crossed_56_n8"
source = "tt table at N = 8 with band 6 at 3.05 GHz, faster than band 5 at 2.95 GHz (logic case crossed_56_n8)"
n = 8
f0_ghz = [9.4, 7.83, 6.43, 5.21, 4.27, 2.95, 3.05, 2.27]
band = 6
count = 61
cal_fail = false

[[table]]
name = "all_slow"
source = "fb at 0.7 of the target in band 0 (logic case count_low), the other bands 1.2 times slower each"
counts = [44, 37, 30, 25, 21, 17, 14, 12]
band = 0
count = 44
cal_fail = true

[[table]]
name = "all_fast"
source = "every band too fast, band 7 counting 110"
counts = [255, 255, 230, 190, 160, 135, 120, 110]
band = 7
count = 110
cal_fail = true

[[table]]
name = "keep_at_58"
source = "band 2 exactly at the keep count and band 3 one under it"
counts = [80, 70, 58, 57, 40, 30, 20, 10]
band = 2
count = 58
cal_fail = false

[[table]]
name = "refuse_at_57"
source = "band 2 one under the keep count"
counts = [80, 70, 57, 56, 40, 30, 20, 10]
band = 1
count = 70
cal_fail = false

[[table]]
name = "low_bound"
source = "band 0 alone at the lowest count accepted"
counts = [48, 40, 30, 25, 20, 17, 14, 11]
band = 0
count = 48
cal_fail = false

[[table]]
name = "under_low_bound"
source = "band 0 alone one under the lowest count accepted"
counts = [47, 40, 30, 25, 20, 17, 14, 11]
band = 0
count = 47
cal_fail = true

[[table]]
name = "high_bound"
source = "band 3 found at the highest count accepted"
counts = [130, 120, 110, 102, 50, 40, 30, 20]
band = 3
count = 102
cal_fail = false

[[table]]
name = "over_high_bound"
source = "band 3 found one over the highest count accepted"
counts = [130, 120, 110, 103, 50, 40, 30, 20]
band = 3
count = 103
cal_fail = true

[[table]]
name = "dead_bands"
source = "tt counts with the rings of bands 2 and 4 stopped"
counts = [94, 78, 0, 52, 0, 34, 28, 22]
band = 1
count = 78
cal_fail = false
