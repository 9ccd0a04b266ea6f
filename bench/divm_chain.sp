* outbuf, div2 and divm in a chain from a ring-like source
.include ../spice/outbuf.sp
.include ../spice/div2.sp
.include ../spice/divm.sp
.options method=trap chgtol=1e-18

vsup vdd 0 {vdd}
vbuf vdd_buf 0 {vdd}
vhalf vdd_half 0 {vdd}
vcount vdd_count 0 {vdd}
vrun run 0 pwl(0 0 0.3n 0 0.32n {vdd})
vreset reset 0 pwl(0 {vdd} 0.99n {vdd} 1.01n 0)
vratio2 ratio2 0 {vdd}

* ring outputs, vdd down to 0.25 V behind about 1 kOhm
vsrc_p src_p 0 sin({(vdd+0.25)/2} {(vdd-0.25)/2} 6.4g 0 0 0)
vsrc_n src_n 0 sin({(vdd+0.25)/2} {(vdd-0.25)/2} 6.4g 0 0 180)
Rsrc_p src_p in_p 1k
Rsrc_n src_n in_n 1k
Cring_p in_p 0 3f
Cring_n in_n 0 3f

xbuf in_p in_n run out vdd_buf 0 outbuf
xnext 0 vdd out next BUFx4_ASAP7_75t_R
Cwire_out out 0 5f
xhalf out reset half vdd_half 0 div2
Cwire_half half 0 1f
xcount half reset 0 0 ratio2 fb vdd_count 0 divm
Cfb fb 0 1f

.control
let vmid = @vsup[dc]/2
let vsup = 2*vmid
let offset = vmid + 0.125
let amplitude = vmid - 0.125
foreach ftag 64 32
  let freq = $ftag*1e8
  let ratio = 16
  if $ftag = 32
    alter vratio2 dc = 0
    let ratio = 8
  end
  alter @vsrc_p[sin] = [ $&offset $&amplitude $&freq 0 0 0 ]
  alter @vsrc_n[sin] = [ $&offset $&amplitude $&freq 0 0 180 ]

* release at two phases of the VCO, half a cycle apart
  foreach shift 0 50
    let release = 1n + $shift/100/freq
    let ramp_start = release - 10p
    let ramp_end = release + 10p
    alter @vreset[pwl] = [ 0 $&vsup $&ramp_start $&vsup $&ramp_end 0 ]
    tran 0.5p 8.6n uic
    meas tran first when fb=$&vmid rise=1 from=$&release
    meas tran second when fb=$&vmid rise=2 from=$&release
    meas tran third when fb=$&vmid rise=3 from=$&release
    let first_error_ps = (first - release - ratio/freq)*1e12
    echo "first_error_ps_f{$ftag}_s{$shift} = $&first_error_ps"
  end

  meas tran i_buf avg i(vbuf) from=$&second to=$&third
  meas tran i_half avg i(vhalf) from=$&second to=$&third
  meas tran i_count avg i(vcount) from=$&second to=$&third
  let fb_mhz = 1e-6/(third - second)
  let n_measured = freq*(third - second)
  let power_buf_uw = -i_buf*vsup*1e6
  let power_div2_uw = -i_half*vsup*1e6
  let power_divm_uw = -i_count*vsup*1e6
  let power_total_uw = power_buf_uw + power_div2_uw + power_divm_uw
  echo "fb_mhz_f{$ftag} = $&fb_mhz"
  echo "n_f{$ftag} = $&n_measured"
  echo "power_outbuf_uw_f{$ftag} = $&power_buf_uw"
  echo "power_div2_uw_f{$ftag} = $&power_div2_uw"
  echo "power_divm_uw_f{$ftag} = $&power_divm_uw"
  echo "power_total_uw_f{$ftag} = $&power_total_uw"
end
quit
.endc
.end
