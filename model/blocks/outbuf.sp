* outbuf, behavioural: comparator to CMOS, low when run is low
.param outbuf_vsoft=20m
.param outbuf_rout=1k
.param outbuf_cout=10f

.subckt outbuf in_p in_n run out vdd vss
Bdrive drive vss V = v(vdd,vss)*0.5*(1+tanh((v(run,vss)-0.5*v(vdd,vss))/20m))*0.5*(1+tanh(v(in_p,in_n)/{outbuf_vsoft}))
Rout drive out {outbuf_rout}
Cout out vss {outbuf_cout}
.ends outbuf
