* c1, behavioural: ideal loop capacitor
.subckt c1 vctrl vss
C1 vctrl vss {c1_farad*cscale}
.ends c1
