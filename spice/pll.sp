* baize-clock top: self-biased ring PLL
.subckt pll ref out fb early band0 band1 band2 ratio0 ratio1 ratio2 code0 code1 preset isolate run hold divrst vdd vss

* phase detector and lock window
xpfd ref fb up up_b dn dn_b hold vdd vss pfd
xlockwin up dn early vdd vss lockwin

* pumps, C1 and self-bias
xpump up up_b dn dn_b vbn code0 code1 vctrl vbp isolate vdd vss pump
xc1 vctrl vss c1
xbias vctrl vbp vbn vdd vss bias

* ring and output
xring ring_p ring_n vbp vbn band0 band1 band2 run vdd vss ring
xoutbuf ring_p ring_n run out vdd vss outbuf

* feedback divider
xdiv2 out divrst half vdd vss div2
xdivm half divrst ratio0 ratio1 ratio2 fb vdd vss divm

* preset tap
* The tap only draws current while preset is asserted, so its divider is footed by the preset switch.
Rtap_top vdd tap {47k*rscale}
Rtap_bottom tap tap_foot {21k*rscale}
Nfoot tap_foot preset vss vss nmos_lvt l=20n nfin=2
Npreset_n vctrl preset tap vss nmos_lvt l=20n nfin=2 $ passes the low tap voltage well
Npreset_p vctrl preset_b tap vdd pmos_lvt l=20n nfin=2
Ninv_n preset_b preset vss vss nmos_lvt l=20n nfin=1
Ninv_p preset_b preset vdd vdd pmos_lvt l=20n nfin=1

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
Cw_tap tap vss {cwire}
Cw_tap_foot tap_foot vss {cwire}
Cw_preset_b preset_b vss {cwire}
.ends pll
