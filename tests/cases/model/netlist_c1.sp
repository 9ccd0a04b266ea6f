* loop capacitor and a tap, as the design netlists write them
.subckt c1 vctrl vdd
C1 vctrl vdd {30p*cscale} $ fn 7.3 MHz at N = 16
.ends c1

.subckt preset_tap vctrl preset vdd vss
Rtap_top head tap {1.41k*rscale}
Rtap_bottom tap foot {0.63k*rscale}
.ends preset_tap
