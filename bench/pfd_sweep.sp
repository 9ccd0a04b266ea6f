* PFD transfer and hold at 400 MHz, UP minus DN width against fb delay
.include ../spice/pfd_dff.sp
.include ../spice/pfd.sp
.include ../spice/lockwin.sp

vdd vdd 0 {vdd}
vhold hold 0 pwl(0 {vdd} 100p {vdd} 120p 0)
* hold asserted again from 3 ns on the last copy
vhold_late hold_late 0 pwl(0 {vdd} 100p {vdd} 120p 0 3n 0 3.02n {vdd})

* fb early100
vref_early100 ref_early100_src 0 pulse({vdd} 0 200p 20p 20p 1230p 2500p)
vfb_early100 fb_early100_src 0 pulse({vdd} 0 100p 20p 20p 1230p 2500p)
xref_early100_buf 0 vdd ref_early100_src ref_early100 INVx2_ASAP7_75t_R
xfb_early100_buf 0 vdd fb_early100_src fb_early100 INVx2_ASAP7_75t_R
xpfd_early100 ref_early100 fb_early100 up_early100 up_b_early100 dn_early100 dn_b_early100 hold vdd 0 pfd
xlockwin_early100 up_early100 dn_early100 early_early100 vdd 0 lockwin
Cl_up_early100 up_early100 0 1f
Cl_up_b_early100 up_b_early100 0 1f
Cl_dn_early100 dn_early100 0 1f
Cl_dn_b_early100 dn_b_early100 0 1f
Cl_early_early100 early_early100 0 0.5f

* fb early30
vref_early30 ref_early30_src 0 pulse({vdd} 0 200p 20p 20p 1230p 2500p)
vfb_early30 fb_early30_src 0 pulse({vdd} 0 170p 20p 20p 1230p 2500p)
xref_early30_buf 0 vdd ref_early30_src ref_early30 INVx2_ASAP7_75t_R
xfb_early30_buf 0 vdd fb_early30_src fb_early30 INVx2_ASAP7_75t_R
xpfd_early30 ref_early30 fb_early30 up_early30 up_b_early30 dn_early30 dn_b_early30 hold vdd 0 pfd
xlockwin_early30 up_early30 dn_early30 early_early30 vdd 0 lockwin
Cl_up_early30 up_early30 0 1f
Cl_up_b_early30 up_b_early30 0 1f
Cl_dn_early30 dn_early30 0 1f
Cl_dn_b_early30 dn_b_early30 0 1f
Cl_early_early30 early_early30 0 0.5f

* fb early5
vref_early5 ref_early5_src 0 pulse({vdd} 0 200p 20p 20p 1230p 2500p)
vfb_early5 fb_early5_src 0 pulse({vdd} 0 195p 20p 20p 1230p 2500p)
xref_early5_buf 0 vdd ref_early5_src ref_early5 INVx2_ASAP7_75t_R
xfb_early5_buf 0 vdd fb_early5_src fb_early5 INVx2_ASAP7_75t_R
xpfd_early5 ref_early5 fb_early5 up_early5 up_b_early5 dn_early5 dn_b_early5 hold vdd 0 pfd
xlockwin_early5 up_early5 dn_early5 early_early5 vdd 0 lockwin
Cl_up_early5 up_early5 0 1f
Cl_up_b_early5 up_b_early5 0 1f
Cl_dn_early5 dn_early5 0 1f
Cl_dn_b_early5 dn_b_early5 0 1f
Cl_early_early5 early_early5 0 0.5f

* fb early2
vref_early2 ref_early2_src 0 pulse({vdd} 0 200p 20p 20p 1230p 2500p)
vfb_early2 fb_early2_src 0 pulse({vdd} 0 198p 20p 20p 1230p 2500p)
xref_early2_buf 0 vdd ref_early2_src ref_early2 INVx2_ASAP7_75t_R
xfb_early2_buf 0 vdd fb_early2_src fb_early2 INVx2_ASAP7_75t_R
xpfd_early2 ref_early2 fb_early2 up_early2 up_b_early2 dn_early2 dn_b_early2 hold vdd 0 pfd
xlockwin_early2 up_early2 dn_early2 early_early2 vdd 0 lockwin
Cl_up_early2 up_early2 0 1f
Cl_up_b_early2 up_b_early2 0 1f
Cl_dn_early2 dn_early2 0 1f
Cl_dn_b_early2 dn_b_early2 0 1f
Cl_early_early2 early_early2 0 0.5f

* fb late2
vref_late2 ref_late2_src 0 pulse({vdd} 0 200p 20p 20p 1230p 2500p)
vfb_late2 fb_late2_src 0 pulse({vdd} 0 202p 20p 20p 1230p 2500p)
xref_late2_buf 0 vdd ref_late2_src ref_late2 INVx2_ASAP7_75t_R
xfb_late2_buf 0 vdd fb_late2_src fb_late2 INVx2_ASAP7_75t_R
xpfd_late2 ref_late2 fb_late2 up_late2 up_b_late2 dn_late2 dn_b_late2 hold vdd 0 pfd
xlockwin_late2 up_late2 dn_late2 early_late2 vdd 0 lockwin
Cl_up_late2 up_late2 0 1f
Cl_up_b_late2 up_b_late2 0 1f
Cl_dn_late2 dn_late2 0 1f
Cl_dn_b_late2 dn_b_late2 0 1f
Cl_early_late2 early_late2 0 0.5f

* fb late5
vref_late5 ref_late5_src 0 pulse({vdd} 0 200p 20p 20p 1230p 2500p)
vfb_late5 fb_late5_src 0 pulse({vdd} 0 205p 20p 20p 1230p 2500p)
xref_late5_buf 0 vdd ref_late5_src ref_late5 INVx2_ASAP7_75t_R
xfb_late5_buf 0 vdd fb_late5_src fb_late5 INVx2_ASAP7_75t_R
xpfd_late5 ref_late5 fb_late5 up_late5 up_b_late5 dn_late5 dn_b_late5 hold vdd 0 pfd
xlockwin_late5 up_late5 dn_late5 early_late5 vdd 0 lockwin
Cl_up_late5 up_late5 0 1f
Cl_up_b_late5 up_b_late5 0 1f
Cl_dn_late5 dn_late5 0 1f
Cl_dn_b_late5 dn_b_late5 0 1f
Cl_early_late5 early_late5 0 0.5f

* fb late30
vref_late30 ref_late30_src 0 pulse({vdd} 0 200p 20p 20p 1230p 2500p)
vfb_late30 fb_late30_src 0 pulse({vdd} 0 230p 20p 20p 1230p 2500p)
xref_late30_buf 0 vdd ref_late30_src ref_late30 INVx2_ASAP7_75t_R
xfb_late30_buf 0 vdd fb_late30_src fb_late30 INVx2_ASAP7_75t_R
xpfd_late30 ref_late30 fb_late30 up_late30 up_b_late30 dn_late30 dn_b_late30 hold vdd 0 pfd
xlockwin_late30 up_late30 dn_late30 early_late30 vdd 0 lockwin
Cl_up_late30 up_late30 0 1f
Cl_up_b_late30 up_b_late30 0 1f
Cl_dn_late30 dn_late30 0 1f
Cl_dn_b_late30 dn_b_late30 0 1f
Cl_early_late30 early_late30 0 0.5f

* fb late100
vref_late100 ref_late100_src 0 pulse({vdd} 0 200p 20p 20p 1230p 2500p)
vfb_late100 fb_late100_src 0 pulse({vdd} 0 300p 20p 20p 1230p 2500p)
xref_late100_buf 0 vdd ref_late100_src ref_late100 INVx2_ASAP7_75t_R
xfb_late100_buf 0 vdd fb_late100_src fb_late100 INVx2_ASAP7_75t_R
xpfd_late100 ref_late100 fb_late100 up_late100 up_b_late100 dn_late100 dn_b_late100 hold vdd 0 pfd
xlockwin_late100 up_late100 dn_late100 early_late100 vdd 0 lockwin
Cl_up_late100 up_late100 0 1f
Cl_up_b_late100 up_b_late100 0 1f
Cl_dn_late100 dn_late100 0 1f
Cl_dn_b_late100 dn_b_late100 0 1f
Cl_early_late100 early_late100 0 0.5f

* fb held
vref_held ref_held_src 0 pulse({vdd} 0 200p 20p 20p 1230p 2500p)
vfb_held fb_held_src 0 pulse({vdd} 0 300p 20p 20p 1230p 2500p)
xref_held_buf 0 vdd ref_held_src ref_held INVx2_ASAP7_75t_R
xfb_held_buf 0 vdd fb_held_src fb_held INVx2_ASAP7_75t_R
xpfd_held ref_held fb_held up_held up_b_held dn_held dn_b_held hold_late vdd 0 pfd
xlockwin_held up_held dn_held early_held vdd 0 lockwin
Cl_up_held up_held 0 1f
Cl_up_b_held up_b_held 0 1f
Cl_dn_held dn_held 0 1f
Cl_dn_b_held dn_b_held 0 1f
Cl_early_held early_held 0 0.5f

.options method=trap maxstep=0.5p chgtol=1e-18
.tran 0.5p 7.8n uic

* widths in the third cycle
.meas tran up_early100 trig v(up_early100) val={vdd/2} rise=1 td=5n targ v(up_early100) val={vdd/2} fall=1 td=5n
.meas tran dn_early100 trig v(dn_early100) val={vdd/2} rise=1 td=5n targ v(dn_early100) val={vdd/2} fall=1 td=5n
.meas tran transfer_early100_ps param='1e12*(up_early100-dn_early100)'
.meas tran up_early30 trig v(up_early30) val={vdd/2} rise=1 td=5n targ v(up_early30) val={vdd/2} fall=1 td=5n
.meas tran dn_early30 trig v(dn_early30) val={vdd/2} rise=1 td=5n targ v(dn_early30) val={vdd/2} fall=1 td=5n
.meas tran transfer_early30_ps param='1e12*(up_early30-dn_early30)'
.meas tran up_early5 trig v(up_early5) val={vdd/2} rise=1 td=5n targ v(up_early5) val={vdd/2} fall=1 td=5n
.meas tran dn_early5 trig v(dn_early5) val={vdd/2} rise=1 td=5n targ v(dn_early5) val={vdd/2} fall=1 td=5n
.meas tran transfer_early5_ps param='1e12*(up_early5-dn_early5)'
.meas tran up_early2 trig v(up_early2) val={vdd/2} rise=1 td=5n targ v(up_early2) val={vdd/2} fall=1 td=5n
.meas tran dn_early2 trig v(dn_early2) val={vdd/2} rise=1 td=5n targ v(dn_early2) val={vdd/2} fall=1 td=5n
.meas tran transfer_early2_ps param='1e12*(up_early2-dn_early2)'
.meas tran up_late2 trig v(up_late2) val={vdd/2} rise=1 td=5n targ v(up_late2) val={vdd/2} fall=1 td=5n
.meas tran dn_late2 trig v(dn_late2) val={vdd/2} rise=1 td=5n targ v(dn_late2) val={vdd/2} fall=1 td=5n
.meas tran transfer_late2_ps param='1e12*(up_late2-dn_late2)'
.meas tran up_late5 trig v(up_late5) val={vdd/2} rise=1 td=5n targ v(up_late5) val={vdd/2} fall=1 td=5n
.meas tran dn_late5 trig v(dn_late5) val={vdd/2} rise=1 td=5n targ v(dn_late5) val={vdd/2} fall=1 td=5n
.meas tran transfer_late5_ps param='1e12*(up_late5-dn_late5)'
.meas tran up_late30 trig v(up_late30) val={vdd/2} rise=1 td=5n targ v(up_late30) val={vdd/2} fall=1 td=5n
.meas tran dn_late30 trig v(dn_late30) val={vdd/2} rise=1 td=5n targ v(dn_late30) val={vdd/2} fall=1 td=5n
.meas tran transfer_late30_ps param='1e12*(up_late30-dn_late30)'
.meas tran up_late100 trig v(up_late100) val={vdd/2} rise=1 td=5n targ v(up_late100) val={vdd/2} fall=1 td=5n
.meas tran dn_late100 trig v(dn_late100) val={vdd/2} rise=1 td=5n targ v(dn_late100) val={vdd/2} fall=1 td=5n
.meas tran transfer_late100_ps param='1e12*(up_late100-dn_late100)'

* nothing gets through while held
.meas tran held_up_max_v max v(up_held) from=3.2n to=7.8n
.meas tran held_dn_max_v max v(dn_held) from=3.2n to=7.8n
.meas tran held_up_width trig v(up_held) val={vdd/2} rise=1 targ v(up_held) val={vdd/2} fall=1
.meas tran held_transfer_ps param='1e12*held_up_width'
.end
