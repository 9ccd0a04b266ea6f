* pump, behavioural: integral and proportional charge pumps
.param idrain=0.45m
.param pump_x_unit=0.1
.param pump_y=5.6
.param pump_vbn_ref=0.43
.param pump_vth=0.25
.param pump_headroom=60m

.subckt pump up up_b dn dn_b vbn code0 code1 vctrl vbp isolate vdd vss

* switch states
Bup_on up_on vss V = 0.5*(1+tanh((v(up,vss)-0.5*v(vdd,vss))/20m))
Bdn_on dn_on vss V = 0.5*(1+tanh((v(dn,vss)-0.5*v(vdd,vss))/20m))
Biso_on iso_on vss V = 0.5*(1+tanh((v(isolate,vss)-0.5*v(vdd,vss))/20m))

* x from the code (0.5, 0.75, 1.0, 1.25 of the unit)
Bx x vss V = {pump_x_unit}*(0.5+0.25*(u(v(code0,vss)-0.5*v(vdd,vss))+2*u(v(code1,vss)-0.5*v(vdd,vss))))

* I_D follows the ring tails, square law in vbn, held in volts for one ampere
Bid id vss V = {idrain}*pow(max(v(vbn,vss)-{pump_vth},0)/({pump_vbn_ref}-{pump_vth}),2)

* Each source fades out within pump_headroom of its rail, as the transistor pump leaves saturation.
Bint vss vctrl I = (1-v(iso_on))*v(x)*v(id)*(v(dn_on)*0.5*(1+tanh((v(vdd,vctrl)-{pump_headroom})/10m))
+ - v(up_on)*0.5*(1+tanh((v(vctrl,vss)-{pump_headroom})/10m)))
Bprop vss vbp I = {pump_y}*v(x)*v(id)*(v(dn_on)*0.5*(1+tanh((v(vdd,vbp)-{pump_headroom})/10m))
+ - v(up_on)*0.5*(1+tanh((v(vbp,vss)-{pump_headroom})/10m)))

.ends pump
