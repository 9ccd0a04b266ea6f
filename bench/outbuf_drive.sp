* outbuf from a ring-like source
.include ../spice/outbuf.sp
.include ../spice/div2.sp
.param freq=6.4g vlow=0.25
.options method=trap maxstep=0.5p chgtol=1e-18

vsup vdd 0 {vdd}
vbuf vdd_buf 0 {vdd}
vrun run 0 pwl(0 0 0.6n 0 0.62n {vdd})

* ring outputs, a sine from vdd down to vlow behind about 1 kOhm
vsrc_p src_p 0 sin({(vdd+vlow)/2} {(vdd-vlow)/2} {freq} 0 0 0)
vsrc_n src_n 0 sin({(vdd+vlow)/2} {(vdd-vlow)/2} {freq} 0 0 180)
Rsrc_p src_p in_p 1k
Rsrc_n src_n in_n 1k
Cring_p in_p 0 3f
Cring_n in_n 0 3f

xbuf in_p in_n run out vdd_buf 0 outbuf

* div2, a kit BUFx4 input and 5 fF of wire as load
xdiv out 0 divided vdd 0 div2
xnext 0 vdd out next BUFx4_ASAP7_75t_R
Cwire out 0 5f

.control
let vmid = @vsup[dc]/2
foreach ftag 64 32
  foreach vtag 25 10 35
    let freq = $ftag*1e8
    let offset = vmid + $vtag/200
    let amplitude = vmid - $vtag/200
    alter @vsrc_p[sin] = [ $&offset $&amplitude $&freq 0 0 0 ]
    alter @vsrc_n[sin] = [ $&offset $&amplitude $&freq 0 0 180 ]
    let t_end = 1n + 16/freq
    let t_begin = t_end - 8/freq
    tran 0.5p $&t_end uic
    let vdiff = v(in_p) - v(in_n)
    meas tran stopped max out from=0.3n to=0.6n
    meas tran out_rise when out=$&vmid rise=1 from=$&t_begin
    meas tran out_fall when out=$&vmid fall=1 from=$&out_rise
    meas tran out_rise5 when out=$&vmid rise=5 from=$&t_begin
    meas tran in_cross when vdiff=0 rise=1 from=$&t_begin
    meas tran out_cross when out=$&vmid rise=1 from=$&in_cross
    meas tran in_low min in_p from=$&t_begin
    meas tran idd avg i(vbuf) from=$&t_begin
    let duty_pct = 400*(out_fall - out_rise)/(out_rise5 - out_rise)
    let delay_ps = (out_cross - in_cross)*1e12
    let power_uw = -idd*2*vmid*1e6
    let stopped_mv = stopped*1000
    let in_low_mv = in_low*1000
    echo "duty_pct_f{$ftag}_v{$vtag} = $&duty_pct"
    echo "delay_ps_f{$ftag}_v{$vtag} = $&delay_ps"
    echo "power_uw_f{$ftag}_v{$vtag} = $&power_uw"
    echo "in_low_mv_f{$ftag}_v{$vtag} = $&in_low_mv"
    echo "stopped_mv_f{$ftag}_v{$vtag} = $&stopped_mv"
  end
end
quit
.endc
.end
