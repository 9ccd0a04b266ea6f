* delay_cell, behavioural: differential pair into symmetric loads
.param cell_vbn_ref=0.43
.param cell_vth=0.25
.param cell_idrain=0.45m
.param cell_vsoft=60m
.param cell_cnode=48f

.subckt delay_cell in_p in_n out_p out_n vbp vbn vdd vss

* tail current, held in volts for one ampere
Btail tail vss V = {cell_idrain}*pow(max(v(vbn,vss)-{cell_vth},0)/({cell_vbn_ref}-{cell_vth}),2)

* pair, inverting
Bpair_p out_p vss I = v(tail)*0.5*(1+tanh(v(in_n,in_p)/{cell_vsoft}))
Bpair_n out_n vss I = v(tail)*0.5*(1+tanh(v(in_p,in_n)/{cell_vsoft}))

* Each load passes the whole tail current at a swing of VDD - vbp, as the replica bias sets it.
Bload_p vdd out_p I = v(tail)*v(vdd,out_p)/max(v(vdd,vbp),50m)
Bload_n vdd out_n I = v(tail)*v(vdd,out_n)/max(v(vdd,vbp),50m)
Cnode_p out_p vss {cell_cnode}
Cnode_n out_n vss {cell_cnode}

.ends delay_cell
