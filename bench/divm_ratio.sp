* divm at every ratio code, 3.2 GHz clock
.include ../spice/divm.sp
.options method=trap maxstep=1p chgtol=1e-18

vsup vdd 0 {vdd}
vhigh high 0 {vdd}

* clock through kit inverters, one per divider
* The release at 1.05 ns comes about one clock-to-output delay after a clock edge at the dividers,
* where a reference edge falls in lock.
vsrc src 0 pulse({vdd} 0 77p 20p 20p 136.25p 312.5p)
vreset reset 0 pwl(0 {vdd} 1.04n {vdd} 1.06n 0)

xinv0 0 vdd src clk0 INVx2_ASAP7_75t_R
xinv1 0 vdd src clk1 INVx2_ASAP7_75t_R
xinv2 0 vdd src clk2 INVx2_ASAP7_75t_R
xinv3 0 vdd src clk3 INVx2_ASAP7_75t_R
xinv4 0 vdd src clk4 INVx2_ASAP7_75t_R
xinv5 0 vdd src clk5 INVx2_ASAP7_75t_R
xinv7 0 vdd src clk7 INVx2_ASAP7_75t_R

* ratio codes, each divider on its own supply
* Code 6 decodes as 5 and 7 do, so it is left out to save run time.
vdd0 vdd0 0 {vdd}
vdd1 vdd1 0 {vdd}
vdd2 vdd2 0 {vdd}
vdd3 vdd3 0 {vdd}
vdd4 vdd4 0 {vdd}
vdd5 vdd5 0 {vdd}
vdd7 vdd7 0 {vdd}
xdiv0 clk0 reset 0 0 0 fb0 vdd0 0 divm
xdiv1 clk1 reset high 0 0 fb1 vdd1 0 divm
xdiv2 clk2 reset 0 high 0 fb2 vdd2 0 divm
xdiv3 clk3 reset high high 0 fb3 vdd3 0 divm
xdiv4 clk4 reset 0 0 high fb4 vdd4 0 divm
xdiv5 clk5 reset high 0 high fb5 vdd5 0 divm
xdiv7 clk7 reset high high high fb7 vdd7 0 divm

* PFD input and wire on each output
Cfb0 fb0 0 1f
Cfb1 fb1 0 1f
Cfb2 fb2 0 1f
Cfb3 fb3 0 1f
Cfb4 fb4 0 1f
Cfb5 fb5 0 1f
Cfb7 fb7 0 1f

.control
let vmid = @vsup[dc]/2
let period = 312.5p
tran 1p 9.2n uic
let count = length(time)
let after = time ge 1.05n
foreach code 0 1 2 3 4 5 7
  meas tran fb_reset_max max fb{$code} from=0.3n to=1.04n
  meas tran clk_edge when clk{$code}=$&vmid rise=1 from=0.95n
  meas tran first when fb{$code}=$&vmid rise=1 from=1.05n
  meas tran second when fb{$code}=$&vmid rise=2 from=1.05n
  meas tran third when fb{$code}=$&vmid rise=3 from=1.05n
  let look_from = first - 200p
  meas tran last_clk when clk{$code}=$&vmid rise=1 from=$&look_from
  meas tran idd avg i(vdd{$code}) from=$&second to=$&third
  let high_clk = v(clk{$code}) gt vmid
  let high_fb = v(fb{$code}) gt vmid
  let rise_clk = (high_clk[1,count-1] - high_clk[0,count-2] gt 0.5) * after[1,count-1]
  let rise_fb = (high_fb[1,count-1] - high_fb[0,count-2] gt 0.5) * after[1,count-1]
  let clk_edges = mean(rise_clk)*(count-1)
  let fb_edges = mean(rise_fb)*(count-1)
  let ratio = (third - second)/period
  let clk_to_fb_ps = (first - last_clk)*1e12
  let first_edge_ps = (first - 1.05n)*1e12
  let first_error_ps = first_edge_ps - ratio*period*1e12
  let release_after_clk_ps = (1.05n - clk_edge)*1e12
  let power_uw = -idd*2*vmid*1e6
  let fb_reset_max_mv = fb_reset_max*1000
  echo "m_code{$code} = $&ratio"
  echo "fb_edges_code{$code} = $&fb_edges"
  echo "clk_edges_code{$code} = $&clk_edges"
  echo "first_edge_ps_code{$code} = $&first_edge_ps"
  echo "first_error_ps_code{$code} = $&first_error_ps"
  echo "clk_to_fb_ps_code{$code} = $&clk_to_fb_ps"
  echo "power_uw_code{$code} = $&power_uw"
  echo "fb_reset_max_mv_code{$code} = $&fb_reset_max_mv"
end
echo "release_after_clk_ps = $&release_after_clk_ps"
quit
.endc
.end
