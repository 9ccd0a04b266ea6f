* ring, behavioural: phase integrator with band and vbp tuning
.param f_center=6.4g
.param v_center=0.225
.param kv_hz_per_v=20g
.param q_band=1.2
.param ring_shape=3
.param ring_stop_rate=5g
.param ring_stop_phase=0.25

.subckt ring out_p out_n vbp vbn band0 band1 band2 run vdd vss

* band code and run
Bband band vss V = u(v(band0,vss)-0.5*v(vdd,vss))+2*u(v(band1,vss)-0.5*v(vdd,vss))+4*u(v(band2,vss)-0.5*v(vdd,vss))
Brun run_on vss V = 0.5*(1+tanh((v(run,vss)-0.5*v(vdd,vss))/20m))

* Frequency in GHz. The gain scales with the band, because a symmetric-load ring has K_V near f/(VDD - vctrl - |Vtp|).
Bfreq freq vss V = 1e-9*{f_center}*pow({q_band},-v(band))*max(1+{kv_hz_per_v/f_center}*({v_center}-v(vbp,vss)),0)

* Phase in cycles. The source is held at zero in the operating point to avoid a floating node.
* With run low the phase is pulled to ring_stop_phase, so the ring restarts from a known state.
Bphase vss phase I = 1e-12*(time > 0 ? 1 : 0)*(v(run_on)*1e9*v(freq)
+ - (1-v(run_on))*{ring_stop_rate}*sin(2*pi*(v(phase)-{ring_stop_phase}))/(2*pi))
Cphase phase vss 1p
Rphase phase vss 1t

* outputs from VDD down to vbp
Bshape shape vss V = tanh({ring_shape}*sin(2*pi*v(phase)))/tanh({ring_shape})
Bout_p out_p vss V = v(vdd,vss)-v(vdd,vbp)*0.5*(1-v(shape))
Bout_n out_n vss V = v(vdd,vss)-v(vdd,vbp)*0.5*(1+v(shape))

.ends ring
