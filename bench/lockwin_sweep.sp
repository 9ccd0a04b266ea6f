* Lock window threshold at 400 MHz, fb swept across both window edges in 2 ps steps
.include ../spice/pfd_dff.sp
.include ../spice/pfd.sp
.include ../spice/lockwin.sp
.include ../spice/lockwin_load.sp

vdd vdd 0 {vdd}
vhold hold 0 pwl(0 {vdd} 100p {vdd} 120p 0)

* fb runs 2 ps slower than ref, so each comparison is 2 ps later than the one before
* lead: fb early by 52 ps at cycle 0 down to 28 ps at cycle 12
* lag: fb late by 28 ps at cycle 0 up to 52 ps at cycle 12
vref_lead ref_lead_src 0 pulse({vdd} 0 200p 20p 20p 1230p 2500p)
vfb_lead fb_lead_src 0 pulse({vdd} 0 148p 20p 20p 1231p 2502p)
vref_lag ref_lag_src 0 pulse({vdd} 0 200p 20p 20p 1230p 2500p)
vfb_lag fb_lag_src 0 pulse({vdd} 0 228p 20p 20p 1231p 2502p)
vref_zero ref_zero_src 0 pulse({vdd} 0 200p 20p 20p 1230p 2500p)
vfb_zero fb_zero_src 0 pulse({vdd} 0 200p 20p 20p 1230p 2500p)

* fb leading
xref_lead_buf 0 vdd ref_lead_src ref_lead INVx2_ASAP7_75t_R
xfb_lead_buf 0 vdd fb_lead_src fb_lead INVx2_ASAP7_75t_R
xpfd_lead ref_lead fb_lead up_lead up_b_lead dn_lead dn_b_lead hold vdd 0 pfd
xlockwin_lead up_lead dn_lead early_lead vdd 0 lockwin
xlockwin_load_lead up_b_lead dn_b_lead vdd 0 lockwin_load
Cl_up_lead up_lead 0 1f
Cl_up_b_lead up_b_lead 0 1f
Cl_dn_lead dn_lead 0 1f
Cl_dn_b_lead dn_b_lead 0 1f
Cl_early_lead early_lead 0 0.5f

* fb lagging
xref_lag_buf 0 vdd ref_lag_src ref_lag INVx2_ASAP7_75t_R
xfb_lag_buf 0 vdd fb_lag_src fb_lag INVx2_ASAP7_75t_R
xpfd_lag ref_lag fb_lag up_lag up_b_lag dn_lag dn_b_lag hold vdd 0 pfd
xlockwin_lag up_lag dn_lag early_lag vdd 0 lockwin
xlockwin_load_lag up_b_lag dn_b_lag vdd 0 lockwin_load
Cl_up_lag up_lag 0 1f
Cl_up_b_lag up_b_lag 0 1f
Cl_dn_lag dn_lag 0 1f
Cl_dn_b_lag dn_b_lag 0 1f
Cl_early_lag early_lag 0 0.5f

* aligned
xref_zero_buf 0 vdd ref_zero_src ref_zero INVx2_ASAP7_75t_R
xfb_zero_buf 0 vdd fb_zero_src fb_zero INVx2_ASAP7_75t_R
xpfd_zero ref_zero fb_zero up_zero up_b_zero dn_zero dn_b_zero hold vdd 0 pfd
xlockwin_zero up_zero dn_zero early_zero vdd 0 lockwin
xlockwin_load_zero up_b_zero dn_b_zero vdd 0 lockwin_load
Cl_up_zero up_zero 0 1f
Cl_up_b_zero up_b_zero 0 1f
Cl_dn_zero dn_zero 0 1f
Cl_dn_b_zero dn_b_zero 0 1f
Cl_early_zero early_zero 0 0.5f

.options method=trap maxstep=1p chgtol=1e-18
.tran 1p 32.7n uic

* window edges
.meas tran lead_fall when v(early_lead)={vdd/2} fall=1 td=1n
.meas tran lag_rise when v(early_lag)={vdd/2} rise=1 td=1n
.meas tran threshold_lead_ps param='53 - 2*floor((lead_fall - 200p)/2500p)'
.meas tran threshold_lag_ps param='27 + 2*floor((lag_rise - 200p)/2500p)'

* verdicts late in the cycle, where the lock detector samples
.meas tran lead50_v find v(early_lead) at=4.7n
.meas tran lead30_v find v(early_lead) at=29.7n
.meas tran lag30_v find v(early_lag) at=4.7n
.meas tran lag50_v find v(early_lag) at=29.7n
.meas tran aligned_max_v max v(early_zero) from=3n to=32.7n
.meas tran early_lead50 param='lead50_v > 0.5*vdd'
.meas tran early_lead30 param='lead30_v > 0.5*vdd'
.meas tran early_lag30 param='lag30_v > 0.5*vdd'
.meas tran early_lag50 param='lag50_v > 0.5*vdd'
.meas tran early_aligned param='aligned_max_v > 0.5*vdd'
.end
