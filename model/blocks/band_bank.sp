* band_bank, behavioural: geometric switched capacitance on one ring node
.param bank_cnode=48f
.param bank_q=1.2

.subckt band_bank node band0 band1 band2 vdd vss

Bcode code vss V = u(v(band0,vss)-0.5*v(vdd,vss))+2*u(v(band1,vss)-0.5*v(vdd,vss))+4*u(v(band2,vss)-0.5*v(vdd,vss))

* Band b adds bank_cnode*(q^b - 1), so the stage slows by q for each step of the code.
Bbank node vss I = {bank_cnode}*{cscale}*(pow({bank_q},v(code))-1)*ddt(v(node,vss))

.ends band_bank
