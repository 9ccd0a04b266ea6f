* baize-clock loop capacitor C1
.subckt c1 vctrl vss
C1 vctrl vss {30p*cscale} $ fn 7.3 MHz at N = 16 for 28 uA and 36 GHz/V
.ends c1
