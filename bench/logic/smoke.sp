* pll_ctrl through d_cosim: 400 MHz reference, fb at the same frequency 40 ps behind
* cosim.sp and bus.sp are written into the run folder by python3 -m baize.logic smoke
.param vdd=0.7
.include "cosim.sp"
.include "bus.sp"

* clocks with 20 ps edges, crossings on multiples of 2.5 ns
Vref ref 0 PULSE(0 {vdd} 2490p 20p 20p 1230p 2500p)
Vfb fb 0 PULSE(0 {vdd} 2530p 20p 20p 1230p 2500p)
Vearly early 0 0

.options method=trap chgtol=1e-18
.tran 1p 1.2u 0 10p

.control
run
let run_end_ns = time[length(time) - 1] * 1e9
print run_end_ns
meas tran preset_fall_ns when v(preset)=0.35 fall=1
meas tran hold_fall_ns when v(hold)=0.35 fall=1
meas tran locked_ns when v(locked)=0.35 rise=1
let preset_fall_ns = preset_fall_ns * 1e9
let hold_fall_ns = hold_fall_ns * 1e9
let locked_ns = locked_ns * 1e9
print preset_fall_ns hold_fall_ns locked_ns
eprvcd d_band2 d_band1 d_band0 d_ratio2 d_ratio1 d_ratio0 d_code2 d_code1 d_code0 d_preset d_isolate d_run d_hold d_divrst d_locked d_cal_fail d_reg_rdata7 d_reg_rdata6 d_reg_rdata5 d_reg_rdata4 d_reg_rdata3 d_reg_rdata2 d_reg_rdata1 d_reg_rdata0 > outputs.vcd
rusage time
.endc
.end
