* baize-clock top: self-biased ring PLL

.subckt pll ref out fb early band0 band1 band2 ratio0 ratio1 ratio2 code0 code1 code2 preset isolate run hold divrst vdd vss

* phase detector and lock window
xpfd ref fb up up_b dn dn_b hold vdd vss pfd
xlockwin up dn early vdd vss lockwin
xlockwin_load up_b dn_b vdd vss lockwin_load

* pumps, C1 and self-bias
xpump up up_b dn dn_b vbn code0 code1 code2 vctrl vbp isolate vdd vss pump
xc1 vctrl vdd c1
xbias vctrl vbp vbn vdd vss bias

* ring and output
xring ring_p ring_n vbp vbn band0 band1 band2 run vdd vss ring
xoutbuf ring_p ring_n run out vdd vss outbuf

* feedback divider
xdiv2 out divrst half vdd vss div2
xdivm half divrst ratio0 ratio1 ratio2 fb vdd vss divm

* preset tap
xtap vctrl preset vdd vss preset_tap

* wire loads
Cw_up up vss {cwire}
Cw_up_b up_b vss {cwire}
Cw_dn dn vss {cwire}
Cw_dn_b dn_b vss {cwire}
Cw_vctrl vctrl vss {cwire}
Cw_vbp vbp vss {cwire}
Cw_vbn vbn vss {cwire}
Cw_ring_p ring_p vss {cwire}
Cw_ring_n ring_n vss {cwire}
Cw_half half vss {cwire}
.ends pll
