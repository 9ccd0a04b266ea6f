* baize-clock behavioural loop
* Decks load the compiled va/vco.va with pre_osdi and set every parameter that model/README.md lists.
.include blocks/pfd.sp
.include blocks/lockwin.sp
.include blocks/pump.sp
.include blocks/c1.sp
.include blocks/bias.sp

.subckt pll_model ref fb early band0 band1 band2 ratio0 ratio1 ratio2 code0 code1 code2 preset isolate run hold divrst vdd vss

* phase detector and lock window
xpfd ref fb up up_b dn dn_b hold vdd vss pfd
xlockwin up dn early vdd vss lockwin

* pumps, C1 and self-bias
xpump up up_b dn dn_b vbn code0 code1 code2 vctrl vbp isolate vdd vss pump
xc1 vctrl vdd c1
xbias vctrl vbp vbn vdd vss bias

* ring, output buffer and dividers
.model vco_fitted vco latency={vco_latency} vbp_per_vbn={vco_vbp_per_vbn} bend_limit={vco_bend_limit}
+ restart={vco_restart} restart_drift={vco_restart_drift} restart_tau={vco_restart_tau} running_step={vco_running_step}
+ f0_0={vco_f0_0} f0_1={vco_f0_1} f0_2={vco_f0_2} f0_3={vco_f0_3} f0_4={vco_f0_4} f0_5={vco_f0_5} f0_6={vco_f0_6} f0_7={vco_f0_7}
+ kp_0={vco_kp_0} kp_1={vco_kp_1} kp_2={vco_kp_2} kp_3={vco_kp_3} kp_4={vco_kp_4} kp_5={vco_kp_5} kp_6={vco_kp_6} kp_7={vco_kp_7}
+ kn_0={vco_kn_0} kn_1={vco_kn_1} kn_2={vco_kn_2} kn_3={vco_kn_3} kn_4={vco_kn_4} kn_5={vco_kn_5} kn_6={vco_kn_6} kn_7={vco_kn_7}
+ kq_0={vco_kq_0} kq_1={vco_kq_1} kq_2={vco_kq_2} kq_3={vco_kq_3} kq_4={vco_kq_4} kq_5={vco_kq_5} kq_6={vco_kq_6} kq_7={vco_kq_7}
+ vbp0_0={vco_vbp0_0} vbp0_1={vco_vbp0_1} vbp0_2={vco_vbp0_2} vbp0_3={vco_vbp0_3} vbp0_4={vco_vbp0_4} vbp0_5={vco_vbp0_5} vbp0_6={vco_vbp0_6} vbp0_7={vco_vbp0_7}
+ vbn0_0={vco_vbn0_0} vbn0_1={vco_vbn0_1} vbn0_2={vco_vbn0_2} vbn0_3={vco_vbn0_3} vbn0_4={vco_vbn0_4} vbn0_5={vco_vbn0_5} vbn0_6={vco_vbn0_6} vbn0_7={vco_vbn0_7}
+ fmin_0={vco_fmin_0} fmin_1={vco_fmin_1} fmin_2={vco_fmin_2} fmin_3={vco_fmin_3} fmin_4={vco_fmin_4} fmin_5={vco_fmin_5} fmin_6={vco_fmin_6} fmin_7={vco_fmin_7}
+ fmax_0={vco_fmax_0} fmax_1={vco_fmax_1} fmax_2={vco_fmax_2} fmax_3={vco_fmax_3} fmax_4={vco_fmax_4} fmax_5={vco_fmax_5} fmax_6={vco_fmax_6} fmax_7={vco_fmax_7}
Nvco vbp vbn band0 band1 band2 ratio0 ratio1 ratio2 run divrst fb vdd vss vco_fitted

* standby leakage
* The standby run's measured leakage, drawn from vctrl while isolate is high and the pump is cut off.
Bleak vctrl vss I = {vctrl_leak}*0.5*(1+tanh((v(isolate,vss)-0.5*v(vdd,vss))/20m))

* preset tap
* The tap's own voltage, as its transistor block gives it loaded by C1 and the bias, behind the divider's
* Thevenin resistance. It draws current only while preset is high, as the transistor tap does.
.model tap_switch sw vt={0.5*vdd} vh=0 ron=10 roff=1e15
Vtap tap_source vss {tap_v}
Rtap tap_source tap {tap_ohm*rscale}
Spass vctrl tap preset vss tap_switch

.ends pll_model
