* pump, behavioural: integral and proportional charge pumps

.subckt pump up up_b dn dn_b vbn code0 code1 code2 vctrl vbp isolate vdd vss

* switch states and code
Bup_on up_on vss V = 0.5*(1+tanh((v(up,vss)-0.5*v(vdd,vss))/20m))
Bdn_on dn_on vss V = 0.5*(1+tanh((v(dn,vss)-0.5*v(vdd,vss))/20m))
Biso_on iso_on vss V = 0.5*(1+tanh((v(isolate,vss)-0.5*v(vdd,vss))/20m))
Bcode code vss V = u(v(code0,vss)-0.5*v(vdd,vss))+2*u(v(code1,vss)-0.5*v(vdd,vss))+4*u(v(code2,vss)-0.5*v(vdd,vss))

* UP or DN alone, and both together as in lock
Bdn_only dn_only vss V = v(dn_on)*(1-v(up_on))
Bup_only up_only vss V = v(up_on)*(1-v(dn_on))
Bboth both vss V = v(up_on)*v(dn_on)

* integral currents at the preset vctrl, one pair for each code
Bint_up int_up vss V = v(code) < 0.5 ? {pump_int_up_0} : v(code) < 1.5 ? {pump_int_up_1} : v(code) < 2.5 ? {pump_int_up_2} : v(code) < 3.5 ? {pump_int_up_3} : v(code) < 4.5 ? {pump_int_up_4} : v(code) < 5.5 ? {pump_int_up_5} : v(code) < 6.5 ? {pump_int_up_6} : {pump_int_up_7}
Bint_dn int_dn vss V = v(code) < 0.5 ? {pump_int_dn_0} : v(code) < 1.5 ? {pump_int_dn_1} : v(code) < 2.5 ? {pump_int_dn_2} : v(code) < 3.5 ? {pump_int_dn_3} : v(code) < 4.5 ? {pump_int_dn_4} : v(code) < 5.5 ? {pump_int_dn_5} : v(code) < 6.5 ? {pump_int_dn_6} : {pump_int_dn_7}

* Each source fades as 0.5*(1 + tanh((headroom - half)/width)), normalised to 1 at the preset vctrl, where its
* current was measured. UP sinks and DN sources, because the ring slows as vctrl and vbp rise.
Bint_source int_source vss V = v(int_dn)*(1+tanh((v(vdd,vctrl)-{pump_int_source_half})/{pump_int_source_width}))/(1+tanh(((v(vdd,vss)-{pump_vpreset})-{pump_int_source_half})/{pump_int_source_width}))
Bint_sink int_sink vss V = v(int_up)*(1+tanh((v(vctrl,vss)-{pump_int_sink_half})/{pump_int_sink_width}))/(1+tanh(({pump_vpreset}-{pump_int_sink_half})/{pump_int_sink_width}))
Bprop_source prop_source vss V = {pump_prop_dn}*(1+tanh((v(vdd,vbp)-{pump_prop_source_half})/{pump_prop_source_width}))/(1+tanh(((v(vdd,vss)-{pump_vpreset})-{pump_prop_source_half})/{pump_prop_source_width}))
Bprop_sink prop_sink vss V = {pump_prop_up}*(1+tanh((v(vbp,vss)-{pump_prop_sink_half})/{pump_prop_sink_width}))/(1+tanh(({pump_vpreset}-{pump_prop_sink_half})/{pump_prop_sink_width}))

* While both switches are on, each output takes its lock charge, written as the time that the DN current would
* need to deliver it, spread over the reset pulse.
Bint vss vctrl I = (1-v(iso_on))*(v(dn_only)*v(int_source) - v(up_only)*v(int_sink) + v(both)*v(int_source)*{pump_int_lock/(pfd_reset_ps*1e-12)})
Bprop vss vbp I = v(dn_only)*v(prop_source) - v(up_only)*v(prop_sink) + v(both)*v(prop_source)*{pump_prop_lock/(pfd_reset_ps*1e-12)}

.ends pump
