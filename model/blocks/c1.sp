* c1, behavioural: ideal loop capacitor
.subckt c1 vctrl vdd
C1 vctrl vdd {c1_farad*cscale}
.ends c1
