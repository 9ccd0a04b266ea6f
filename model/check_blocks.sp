* baize-clock behavioural blocks, standalone checks
.include blocks/pfd_dff.sp
.include blocks/pfd.sp
.include blocks/lockwin.sp
.include blocks/div2.sp
.include blocks/divm.sp
.include blocks/delay_cell.sp
.include blocks/band_bank.sp

Vdd vdd 0 {vdd}
Vlow low 0 0
Vref ref 0 pulse(0 {vdd} 1n 20p 20p 1.23n 2.5n)

* PFD and lock window, fb 50 ps and 30 ps late
Vfb_late fb_late 0 pulse(0 {vdd} 1.05n 20p 20p 1.23n 2.5n)
Vfb_near fb_near 0 pulse(0 {vdd} 1.03n 20p 20p 1.23n 2.5n)
xpfd_late ref fb_late up_late up_b_late dn_late dn_b_late low vdd 0 pfd
xpfd_near ref fb_near up_near up_b_near dn_near dn_b_near low vdd 0 pfd
xwin_late up_late dn_late early_late vdd 0 lockwin
xwin_near up_near dn_near early_near vdd 0 lockwin

* flip-flop, reset pulse at 4 ns
Vreset reset 0 pwl(0 0 4n 0 4.02n {vdd} 4.2n {vdd} 4.22n 0)
xflop ref reset q vdd 0 pfd_dff

* dividers at 3.2 GHz, M = 5, released at 2 ns
Vclock clock 0 pulse(0 {vdd} 0.1n 20p 20p 136.25p 312.5p)
Vdivrst divrst 0 pwl(0 {vdd} 2n {vdd} 2.02n 0)
Vratio0 ratio0 0 {vdd}
xdiv2 clock divrst half vdd 0 div2
xdivm clock divrst ratio0 low low fb vdd 0 divm

* three-stage ring, band 0 and band 3
Vvbp vbp 0 0.225
Vvbn vbn 0 0.43
xcell1 a_p a_n b_p b_n vbp vbn vdd 0 delay_cell
xcell2 b_p b_n c_p c_n vbp vbn vdd 0 delay_cell
xcell3 c_p c_n a_n a_p vbp vbn vdd 0 delay_cell
xbank_a_p a_p low low low vdd 0 band_bank
xbank_a_n a_n low low low vdd 0 band_bank
xbank_b_p b_p low low low vdd 0 band_bank
xbank_b_n b_n low low low vdd 0 band_bank
xbank_c_p c_p low low low vdd 0 band_bank
xbank_c_n c_n low low low vdd 0 band_bank
xslow1 d_p d_n e_p e_n vbp vbn vdd 0 delay_cell
xslow2 e_p e_n g_p g_n vbp vbn vdd 0 delay_cell
xslow3 g_p g_n d_n d_p vbp vbn vdd 0 delay_cell
xbank_d_p d_p vdd vdd low vdd 0 band_bank
xbank_d_n d_n vdd vdd low vdd 0 band_bank
xbank_e_p e_p vdd vdd low vdd 0 band_bank
xbank_e_n e_n vdd vdd low vdd 0 band_bank
xbank_g_p g_p vdd vdd low vdd 0 band_bank
xbank_g_n g_n vdd vdd low vdd 0 band_bank
.ic v(a_p)=0.7 v(a_n)=0.3 v(d_p)=0.7 v(d_n)=0.3

.options method=trap minbreak=1f
.tran 0.5p 12n 0 0.5p

* reset pulse and lock window
.meas tran reset_s trig v(dn_late) val={vdd/2} rise=2 targ v(dn_late) val={vdd/2} fall=2
.meas tran reset_ps param='1e12*reset_s'
.meas tran up_late_s trig v(up_late) val={vdd/2} rise=2 targ v(up_late) val={vdd/2} fall=2
.meas tran up_minus_dn_ps param='1e12*(up_late_s-reset_s)'
.meas tran early_at_50ps find v(early_late) at=9n
.meas tran early_at_30ps find v(early_near) at=9n
.meas tran flop_q_before find v(q) at=3.9n
.meas tran flop_q_after find v(q) at=4.5n

* dividers
.meas tran half_period trig v(half) val={vdd/2} rise=2 targ v(half) val={vdd/2} rise=3
.meas tran fb_period trig v(fb) val={vdd/2} rise=2 targ v(fb) val={vdd/2} rise=3
.meas tran first_fb_after_release trig v(divrst) val={vdd/2} fall=1 targ v(fb) val={vdd/2} rise=1

* ring
.meas tran ring_b0_period trig v(a_p) val=0.4625 rise=10 targ v(a_p) val=0.4625 rise=11
.meas tran ring_b3_period trig v(d_p) val=0.4625 rise=5 targ v(d_p) val=0.4625 rise=6
.meas tran ring_b0_ghz param='1e-9/ring_b0_period'
.meas tran ring_b3_ghz param='1e-9/ring_b3_period'
.meas tran band_ratio param='ring_b0_ghz/ring_b3_ghz'
.end
