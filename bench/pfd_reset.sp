* PFD reset pulse and output crossing, aligned inputs at 400 MHz
.include ../spice/pfd_dff.sp
.include ../spice/pfd.sp
.include ../spice/lockwin.sp
.include ../spice/lockwin_load.sp

vdd vdd 0 {vdd}
vdd_pfd vdd_pfd 0 {vdd}
vdd_lockwin vdd_lockwin 0 {vdd}
vhold hold 0 pwl(0 {vdd} 100p {vdd} 120p 0)

* clocks through kit inverters
vref ref_src 0 pulse({vdd} 0 200p 20p 20p 1230p 2500p)
vfb fb_src 0 pulse({vdd} 0 200p 20p 20p 1230p 2500p)
xref_buf 0 vdd ref_src ref INVx2_ASAP7_75t_R
xfb_buf 0 vdd fb_src fb INVx2_ASAP7_75t_R

xpfd ref fb up up_b dn dn_b hold vdd_pfd 0 pfd
xlockwin up dn early vdd_lockwin 0 lockwin
xlockwin_load up_b dn_b vdd_lockwin 0 lockwin_load
Cl_early early 0 0.5f

* pump switches
Cl_up up 0 1f
Cl_up_b up_b 0 1f
Cl_dn dn 0 1f
Cl_dn_b dn_b 0 1f

.options method=trap maxstep=0.5p chgtol=1e-18
.tran 0.5p 7.8n uic

* one cycle after settling
.meas tran up_width trig v(up) val={vdd/2} rise=1 td=5n targ v(up) val={vdd/2} fall=1 td=5n
.meas tran dn_width trig v(dn) val={vdd/2} rise=1 td=5n targ v(dn) val={vdd/2} fall=1 td=5n
.meas tran up_rise when v(up)={vdd/2} rise=1 td=5n
.meas tran up_fall when v(up)={vdd/2} fall=1 td=5n
.meas tran up_b_rise when v(up_b)={vdd/2} rise=1 td=5n
.meas tran up_b_fall when v(up_b)={vdd/2} fall=1 td=5n
.meas tran dn_rise when v(dn)={vdd/2} rise=1 td=5n
.meas tran dn_fall when v(dn)={vdd/2} fall=1 td=5n
.meas tran dn_b_rise when v(dn_b)={vdd/2} rise=1 td=5n
.meas tran dn_b_fall when v(dn_b)={vdd/2} fall=1 td=5n
.meas tran reset_ps param='0.5e12*(up_width+dn_width)'
.meas tran up_dn_ps param='1e12*(up_width-dn_width)'
.meas tran up_cross_skew_ps param='1e12*max(abs(up_rise-up_b_fall),abs(up_fall-up_b_rise))'
.meas tran dn_cross_skew_ps param='1e12*max(abs(dn_rise-dn_b_fall),abs(dn_fall-dn_b_rise))'
.meas tran pfd_current avg i(vdd_pfd) from=2.7n to=7.7n
.meas tran lockwin_current avg i(vdd_lockwin) from=2.7n to=7.7n
.meas tran pfd_uw param='-1e6*vdd*pfd_current'
.meas tran lockwin_uw param='-1e6*vdd*lockwin_current'
.end
