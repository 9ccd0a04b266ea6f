* baize-clock phase-domain loop, linear about the lock point
* Phases are in radians, one volt to the radian. The error is ref minus fb, so UP is a positive error.
.param two_pi=6.283185307179586

.subckt phase_loop theta_ref theta_fb vctrl vbp theta_out

* detector and integral pump into C1
Eerror error 0 theta_ref theta_fb 1
Gint vctrl 0 error 0 {loop_i_int/two_pi}
C1 vctrl 0 {loop_c1}

* replica loop, vbn and the drive of vbp behind one lag
Elag_drive lag_drive 0 vctrl 0 1
Rlag lag_drive lag 1
Clag lag 0 {loop_tau}
Evbn vbn 0 lag 0 {loop_dvbn}
Evbp_drive vbp_drive 0 lag 0 {loop_dvbp}

* proportional pump into the 1/gm and capacitance of vbp
Rgm vbp_drive vbp {loop_rgm}
Cvbp vbp 0 {loop_cvbp}
Gprop vbp 0 error 0 {loop_i_prop/two_pi}

* ring phase from vbp and vbn, divided by N
Gring_vbp 0 theta_out vbp 0 {two_pi*loop_kp}
Gring_vbn 0 theta_out vbn 0 {two_pi*loop_kn}
Cring theta_out 0 1
Efb theta_fb 0 theta_out 0 {1/loop_n}

* The integrators have no DC path of their own. These shunts put their poles below 1e-12 Hz.
Rshunt_vctrl vctrl 0 1e15
Rshunt_ring theta_out 0 1e15

.ends phase_loop
