* c1, behavioural: ideal loop capacitor
.param c1_farad=35p

.subckt c1 vctrl vss
C1 vctrl vss {c1_farad*cscale}
.ends c1
