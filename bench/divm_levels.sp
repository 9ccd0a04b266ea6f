* divm at every ratio, each behind its own outbuf and div2 at its lock frequency
.include ../spice/outbuf.sp
.include ../spice/div2.sp
.include ../spice/divm.sp
.include ../spice/pfd_dff.sp
.options method=trap chgtol=1e-18

vsup vdd 0 {vdd}
vrun run 0 pwl(0 0 0.3n 0 0.32n {vdd})
vreset reset 0 pwl(0 {vdd} 0.99n {vdd} 1.01n 0)
vlow low 0 0
vhigh high 0 {vdd}

* ring outputs, vdd down to 0.25 V behind about 1 kOhm, then the output buffer with its kit load, div2 and divm;
* fb drives a PFD flip-flop's clock and its wire

* N = 8, 3.2 GHz
vsrc_p8 src_p8 0 sin({(vdd+0.25)/2} {(vdd-0.25)/2} 3.2g 0 0 0)
vsrc_n8 src_n8 0 sin({(vdd+0.25)/2} {(vdd-0.25)/2} 3.2g 0 0 180)
Rsrc_p8 src_p8 in_p8 1k
Rsrc_n8 src_n8 in_n8 1k
Cring_p8 in_p8 0 3f
Cring_n8 in_n8 0 3f
xbuf8 in_p8 in_n8 run out8 vdd 0 outbuf
xnext8 0 vdd out8 next8 BUFx4_ASAP7_75t_R
Cwire_out8 out8 0 5f
xhalf8 out8 reset half8 vdd 0 div2
Cw_half8 half8 0 {cwire}
xdivm8 half8 reset low low low fb8 vdd 0 divm
xpfd8 fb8 low q8 vdd 0 pfd_dff
Cw_fb8 fb8 0 {cwire}

* N = 10, 4 GHz
vsrc_p10 src_p10 0 sin({(vdd+0.25)/2} {(vdd-0.25)/2} 4g 0 0 0)
vsrc_n10 src_n10 0 sin({(vdd+0.25)/2} {(vdd-0.25)/2} 4g 0 0 180)
Rsrc_p10 src_p10 in_p10 1k
Rsrc_n10 src_n10 in_n10 1k
Cring_p10 in_p10 0 3f
Cring_n10 in_n10 0 3f
xbuf10 in_p10 in_n10 run out10 vdd 0 outbuf
xnext10 0 vdd out10 next10 BUFx4_ASAP7_75t_R
Cwire_out10 out10 0 5f
xhalf10 out10 reset half10 vdd 0 div2
Cw_half10 half10 0 {cwire}
xdivm10 half10 reset high low low fb10 vdd 0 divm
xpfd10 fb10 low q10 vdd 0 pfd_dff
Cw_fb10 fb10 0 {cwire}

* N = 12, 4.8 GHz
vsrc_p12 src_p12 0 sin({(vdd+0.25)/2} {(vdd-0.25)/2} 4.8g 0 0 0)
vsrc_n12 src_n12 0 sin({(vdd+0.25)/2} {(vdd-0.25)/2} 4.8g 0 0 180)
Rsrc_p12 src_p12 in_p12 1k
Rsrc_n12 src_n12 in_n12 1k
Cring_p12 in_p12 0 3f
Cring_n12 in_n12 0 3f
xbuf12 in_p12 in_n12 run out12 vdd 0 outbuf
xnext12 0 vdd out12 next12 BUFx4_ASAP7_75t_R
Cwire_out12 out12 0 5f
xhalf12 out12 reset half12 vdd 0 div2
Cw_half12 half12 0 {cwire}
xdivm12 half12 reset low high low fb12 vdd 0 divm
xpfd12 fb12 low q12 vdd 0 pfd_dff
Cw_fb12 fb12 0 {cwire}

* N = 14, 5.6 GHz
vsrc_p14 src_p14 0 sin({(vdd+0.25)/2} {(vdd-0.25)/2} 5.6g 0 0 0)
vsrc_n14 src_n14 0 sin({(vdd+0.25)/2} {(vdd-0.25)/2} 5.6g 0 0 180)
Rsrc_p14 src_p14 in_p14 1k
Rsrc_n14 src_n14 in_n14 1k
Cring_p14 in_p14 0 3f
Cring_n14 in_n14 0 3f
xbuf14 in_p14 in_n14 run out14 vdd 0 outbuf
xnext14 0 vdd out14 next14 BUFx4_ASAP7_75t_R
Cwire_out14 out14 0 5f
xhalf14 out14 reset half14 vdd 0 div2
Cw_half14 half14 0 {cwire}
xdivm14 half14 reset high high low fb14 vdd 0 divm
xpfd14 fb14 low q14 vdd 0 pfd_dff
Cw_fb14 fb14 0 {cwire}

* N = 16, 6.4 GHz
vsrc_p16 src_p16 0 sin({(vdd+0.25)/2} {(vdd-0.25)/2} 6.4g 0 0 0)
vsrc_n16 src_n16 0 sin({(vdd+0.25)/2} {(vdd-0.25)/2} 6.4g 0 0 180)
Rsrc_p16 src_p16 in_p16 1k
Rsrc_n16 src_n16 in_n16 1k
Cring_p16 in_p16 0 3f
Cring_n16 in_n16 0 3f
xbuf16 in_p16 in_n16 run out16 vdd 0 outbuf
xnext16 0 vdd out16 next16 BUFx4_ASAP7_75t_R
Cwire_out16 out16 0 5f
xhalf16 out16 reset half16 vdd 0 div2
Cw_half16 half16 0 {cwire}
xdivm16 half16 reset low low high fb16 vdd 0 divm
xpfd16 fb16 low q16 vdd 0 pfd_dff
Cw_fb16 fb16 0 {cwire}

.control
* the clock, fb and divm's register nodes, one file a ratio
save v(half8) v(fb8) v(xdivm8.master0) v(xdivm8.eval0) v(xdivm8.count0_b) v(xdivm8.count0) v(xdivm8.master1) v(xdivm8.eval1) v(xdivm8.count1_b) v(xdivm8.count1) v(xdivm8.master2) v(xdivm8.eval2) v(xdivm8.count2_b) v(xdivm8.count2) v(xdivm8.end_b) v(xdivm8.end) v(xdivm8.master3) v(xdivm8.master3_b) v(xdivm8.eval3) v(xdivm8.fb_b)
save v(half10) v(fb10) v(xdivm10.master0) v(xdivm10.eval0) v(xdivm10.count0_b) v(xdivm10.count0) v(xdivm10.master1) v(xdivm10.eval1) v(xdivm10.count1_b) v(xdivm10.count1) v(xdivm10.master2) v(xdivm10.eval2) v(xdivm10.count2_b) v(xdivm10.count2) v(xdivm10.end_b) v(xdivm10.end) v(xdivm10.master3) v(xdivm10.master3_b) v(xdivm10.eval3) v(xdivm10.fb_b)
save v(half12) v(fb12) v(xdivm12.master0) v(xdivm12.eval0) v(xdivm12.count0_b) v(xdivm12.count0) v(xdivm12.master1) v(xdivm12.eval1) v(xdivm12.count1_b) v(xdivm12.count1) v(xdivm12.master2) v(xdivm12.eval2) v(xdivm12.count2_b) v(xdivm12.count2) v(xdivm12.end_b) v(xdivm12.end) v(xdivm12.master3) v(xdivm12.master3_b) v(xdivm12.eval3) v(xdivm12.fb_b)
save v(half14) v(fb14) v(xdivm14.master0) v(xdivm14.eval0) v(xdivm14.count0_b) v(xdivm14.count0) v(xdivm14.master1) v(xdivm14.eval1) v(xdivm14.count1_b) v(xdivm14.count1) v(xdivm14.master2) v(xdivm14.eval2) v(xdivm14.count2_b) v(xdivm14.count2) v(xdivm14.end_b) v(xdivm14.end) v(xdivm14.master3) v(xdivm14.master3_b) v(xdivm14.eval3) v(xdivm14.fb_b)
save v(half16) v(fb16) v(xdivm16.master0) v(xdivm16.eval0) v(xdivm16.count0_b) v(xdivm16.count0) v(xdivm16.master1) v(xdivm16.eval1) v(xdivm16.count1_b) v(xdivm16.count1) v(xdivm16.master2) v(xdivm16.eval2) v(xdivm16.count2_b) v(xdivm16.count2) v(xdivm16.end_b) v(xdivm16.end) v(xdivm16.master3) v(xdivm16.master3_b) v(xdivm16.eval3) v(xdivm16.fb_b)
tran 0.5p 9n 0 1p uic
set wr_vecnames
set wr_singlescale
wrdata waves_n8.txt v(half8) v(fb8) v(xdivm8.master0) v(xdivm8.eval0) v(xdivm8.count0_b) v(xdivm8.count0) v(xdivm8.master1) v(xdivm8.eval1) v(xdivm8.count1_b) v(xdivm8.count1) v(xdivm8.master2) v(xdivm8.eval2) v(xdivm8.count2_b) v(xdivm8.count2) v(xdivm8.end_b) v(xdivm8.end) v(xdivm8.master3) v(xdivm8.master3_b) v(xdivm8.eval3) v(xdivm8.fb_b)
wrdata waves_n10.txt v(half10) v(fb10) v(xdivm10.master0) v(xdivm10.eval0) v(xdivm10.count0_b) v(xdivm10.count0) v(xdivm10.master1) v(xdivm10.eval1) v(xdivm10.count1_b) v(xdivm10.count1) v(xdivm10.master2) v(xdivm10.eval2) v(xdivm10.count2_b) v(xdivm10.count2) v(xdivm10.end_b) v(xdivm10.end) v(xdivm10.master3) v(xdivm10.master3_b) v(xdivm10.eval3) v(xdivm10.fb_b)
wrdata waves_n12.txt v(half12) v(fb12) v(xdivm12.master0) v(xdivm12.eval0) v(xdivm12.count0_b) v(xdivm12.count0) v(xdivm12.master1) v(xdivm12.eval1) v(xdivm12.count1_b) v(xdivm12.count1) v(xdivm12.master2) v(xdivm12.eval2) v(xdivm12.count2_b) v(xdivm12.count2) v(xdivm12.end_b) v(xdivm12.end) v(xdivm12.master3) v(xdivm12.master3_b) v(xdivm12.eval3) v(xdivm12.fb_b)
wrdata waves_n14.txt v(half14) v(fb14) v(xdivm14.master0) v(xdivm14.eval0) v(xdivm14.count0_b) v(xdivm14.count0) v(xdivm14.master1) v(xdivm14.eval1) v(xdivm14.count1_b) v(xdivm14.count1) v(xdivm14.master2) v(xdivm14.eval2) v(xdivm14.count2_b) v(xdivm14.count2) v(xdivm14.end_b) v(xdivm14.end) v(xdivm14.master3) v(xdivm14.master3_b) v(xdivm14.eval3) v(xdivm14.fb_b)
wrdata waves_n16.txt v(half16) v(fb16) v(xdivm16.master0) v(xdivm16.eval0) v(xdivm16.count0_b) v(xdivm16.count0) v(xdivm16.master1) v(xdivm16.eval1) v(xdivm16.count1_b) v(xdivm16.count1) v(xdivm16.master2) v(xdivm16.eval2) v(xdivm16.count2_b) v(xdivm16.count2) v(xdivm16.end_b) v(xdivm16.end) v(xdivm16.master3) v(xdivm16.master3_b) v(xdivm16.eval3) v(xdivm16.fb_b)
quit
.endc
.end
