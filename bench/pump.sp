* pump bench: reference spur of pfd, pump, c1 and bias in lock, with the ring's gain
.include "../spice/pfd_dff.sp"
.include "../spice/pfd.sp"
.include "../spice/pump.sp"
.include "../spice/c1.sp"
.include "../spice/bias.sp"
.include "../spice/delay_cell.sp"
.include "../spice/band_bank.sp"
.include "../spice/ring.sp"
.include "../spice/outbuf.sp"
* The initial operating point stalls in the kit inverters at ff without rshunt.
* Its 10 G to ground costs C1 about 22 pA, far below the pump's own leakage.
.options method=trap maxstep=1p rshunt=1e10 chgtol=1e-18

* operating point and run settings
* vc0 is the preset control voltage, vstep raises it, skew moves fb late, probe
* loads vbp alone, runon lets the ring start and held ties vctrl to vc0. The pump
* runs at its highest code, which gives the largest ripple.
.param vc0=0.225 vstep=0 skew=0 probe=1e12 runon=1 held=1e12 code0=1 code1=1 code2=1 band=0
.param fref=400e6 tref={1/fref}

* supply and static controls
* hold starts high so that the initial operating point finds the flip-flops reset.
* The ring starts 0.1 ns into every run: a running ring has no operating point that
* ngspice finds reliably at ff, while the stopped ring has a defined state.
Vsupply vdd 0 {vdd}
Vhold hold 0 pwl(0 {vdd} 0.5n {vdd} 0.52n 0)
Visolate isolate 0 0
Vrun run 0 pwl(0 0 0.1n 0 0.12n {vdd*runon})
Vcode0 code0 0 {vdd*code0}
Vcode1 code1 0 {vdd*code1}
Vcode2 code2 0 {vdd*code2}
Vband0 band0 0 {vdd*(band-2*floor(band/2))}
Vband1 band1 0 {vdd*(floor(band/2)-2*floor(band/4))}
Vband2 band2 0 {vdd*floor(band/4)}

* reference and feedback clocks
Vref_src ref_src 0 pulse({vdd} 0 1n 20p 20p {tref/2-20p} {tref})
Vfb_src fb_src 0 pulse({vdd} 0 {1n+skew} 20p 20p {tref/2-20p} {tref})
xref_inv 0 vdd ref_src ref INVx2_ASAP7_75t_R
xfb_inv 0 vdd fb_src fb INVx2_ASAP7_75t_R

* loop filter path
xpfd ref fb up up_b dn dn_b hold vdd 0 pfd
xpump up up_b dn dn_b vbn code0 code1 code2 vctrl vbp isolate vdd 0 pump
xc1 vctrl vdd c1
xbias vctrl vbp vbn vdd 0 bias
Rprobe vbp 0 {probe*rscale}

* vctrl hold for the static offset runs
Rheld vctrl held {held*rscale}
Vheld held 0 {vc0}

* ring with its output stage
xring ring_p ring_n vbp vbn band0 band1 band2 run vdd 0 ring
xoutbuf ring_p ring_n run out vdd 0 outbuf
Cout out 0 {5f*cscale}

* wire loads
Cw_ref ref 0 {cwire}
Cw_fb fb 0 {cwire}
Cw_up up 0 {cwire}
Cw_up_b up_b 0 {cwire}
Cw_dn dn 0 {cwire}
Cw_dn_b dn_b 0 {cwire}
Cw_vctrl vctrl 0 {cwire}
Cw_vbp vbp 0 {cwire}
Cw_vbn vbn 0 {cwire}
Cw_ring_p ring_p 0 {cwire}
Cw_ring_n ring_n 0 {cwire}
Cw_held held 0 {cwire}

* The PFD is reset at the operating point, so its outputs start at their idle levels.
.nodeset v(up)=0 v(dn)=0 v(up_b)={vdd} v(dn_b)={vdd}
.ic v(vctrl)={vc0+vstep}

.control
let tref = 2.5e-9
let pi2f = 2*3.14159265358979/tref

* Each ring run pauses at its shortest length, counts its rising crossings, and
* goes on a reference cycle at a time until it holds those it measures, so no
* run assumes the band's frequency. A ring without them by 40 ns has stopped.
* The counters are made in the const plot, since a run's own plot is new and a
* name it lacks is read from there.
let run_limit = 40e-9

* run 1, aligned clocks: ripple and ring frequency at the operating point
* The ripple window is four whole reference cycles after two of settling, and
* the drift of vctrl over it is taken out before the 400 MHz component is found.
let need = 51
let after = 5e-9
let t_check = 15e-9
let rises = 0
let t_reached = -1
delete all
stop when time > $&t_check
tran 1p $&run_limit
while rises < need
  let t_before = t_reached
  let t_reached = time[length(time)-1]
  if (t_reached <= t_before) or (t_reached >= run_limit)
    break
  end
  let difference = v(ring_p) - v(ring_n)
  let points = length(difference)
  let above = difference gt 0
  let later = time gt after
  let rising = ((above[1,points-1] - above[0,points-2]) gt 0)*later[0,points-2]
  let rises = floor(mean(rising)*length(rising) + 0.5)
  if rises < need
    let t_check = t_check + tref
    delete all
    stop when time > $&t_check
    resume
  end
end
if rises < need
  echo "no ring period at the operating point: under $&need rising crossings after 5 ns by 40 ns"
  quit
end
let half = v(vdd)[0]/2
let ring = v(ring_p) - v(ring_n)
meas tran vctrl_first avg v(vctrl) from=5n to=7.5n
meas tran vctrl_last avg v(vctrl) from=12.5n to=15n
meas tran vbp_first avg v(vbp) from=5n to=7.5n
meas tran vbp_last avg v(vbp) from=12.5n to=15n
let slope_ctrl = (vctrl_last - vctrl_first)/(3*tref)
let slope_vbp = (vbp_last - vbp_first)/(3*tref)
let ripple_ctrl = v(vctrl) - slope_ctrl*time
let ripple_vbp = v(vbp) - slope_vbp*time
let ctrl_cos = ripple_ctrl*cos(pi2f*time)
let ctrl_sin = ripple_ctrl*sin(pi2f*time)
let vbp_cos = ripple_vbp*cos(pi2f*time)
let vbp_sin = ripple_vbp*sin(pi2f*time)
meas tran ctrl_a integ ctrl_cos from=5n to=15n
meas tran ctrl_b integ ctrl_sin from=5n to=15n
meas tran vbp_a integ vbp_cos from=5n to=15n
meas tran vbp_b integ vbp_sin from=5n to=15n
let ripple_ctrl_mv = 1e3*(2/10e-9)*sqrt(ctrl_a^2 + ctrl_b^2)
let ripple_vbp_mv = 1e3*(2/10e-9)*sqrt(vbp_a^2 + vbp_b^2)
meas tran vctrl_op avg v(vctrl) from=5n to=15n
meas tran vbp_op avg v(vbp) from=5n to=15n
meas tran vbn_op avg v(vbn) from=5n to=15n
meas tran ring_t0 when ring=0 rise=1 td=5n
meas tran ring_t1 when ring=0 rise=51 td=5n
let f_op = 50/(ring_t1 - ring_t0)
meas tran early_t0 when ring=0 rise=1 td=2.5n
meas tran early_t1 when ring=0 rise=13 td=2.5n
meas tran vctrl_early avg v(vctrl) from=2.5n to=5n
meas tran vbp_early avg v(vbp) from=2.5n to=5n
meas tran up_width trig v(up) val=$&half rise=4 targ v(up) val=$&half fall=4
meas tran dn_width trig v(dn) val=$&half rise=4 targ v(dn) val=$&half fall=4
let f_early = 12/(early_t1 - early_t0)
set f_early = "$&f_early"
set vctrl_early = "$&vctrl_early"
set vbp_early = "$&vbp_early"
set f_op = "$&f_op"
set ripple_ctrl_mv = "$&ripple_ctrl_mv"
set ripple_vbp_mv = "$&ripple_vbp_mv"
set vctrl_op = "$&vctrl_op"
set vbp_op = "$&vbp_op"
set vbn_op = "$&vbn_op"
let up_ps = 1e12*up_width
let dn_ps = 1e12*dn_width
set up_ps = "$&up_ps"
set dn_ps = "$&dn_ps"

* runs 2 and 3, ring stopped and vctrl held: the charge into vctrl over two
* cycles with aligned clocks and with fb 20 ps late gives the static phase offset.
* offset_charge_fc is the charge a cycle into vctrl in lock, positive when DN wins.
alterparam runon = 0
alterparam held = 1
reset
delete all
tran 1p 11n
meas tran q_aligned integ i(vheld) from=6n to=11n
set q_aligned = "$&q_aligned"
alterparam skew = 20p
reset
tran 1p 11n
meas tran q_skew integ i(vheld) from=6n to=11n
let q_aligned = $q_aligned
let offset = 20*q_aligned/(q_aligned - q_skew)
let offset_fc = 1e15*q_aligned/2
set offset = "$&offset"
set offset_fc = "$&offset_fc"

* run 4, control voltage 10 mV higher: ring gain to vctrl
* run 5, vbp pulled down through the probe resistor: ring gain to vbp alone
* Each counts twelve periods from 2.5 ns, so a slow band runs on past 5 ns.
alterparam runon = 1
alterparam held = 1e12
alterparam skew = 0
foreach gain 4 5
  if $gain = 4
    alterparam vstep = 0.01
  else
    alterparam vstep = 0
    alterparam probe = 30k
  end
  reset
  setplot const
  let need = 13
  let after = 2.5e-9
  let t_check = 5e-9
  let rises = 0
  let t_reached = -1
  delete all
  stop when time > $&t_check
  tran 1p $&run_limit
  while rises < need
    let t_before = t_reached
    let t_reached = time[length(time)-1]
    if (t_reached <= t_before) or (t_reached >= run_limit)
      break
    end
    let difference = v(ring_p) - v(ring_n)
    let points = length(difference)
    let above = difference gt 0
    let later = time gt after
    let rising = ((above[1,points-1] - above[0,points-2]) gt 0)*later[0,points-2]
    let rises = floor(mean(rising)*length(rising) + 0.5)
    if rises < need
      let t_check = t_check + tref
      delete all
      stop when time > $&t_check
      resume
    end
  end
  if rises < need
    echo "no ring period in gain run $gain: under $&need rising crossings after 2.5 ns by 40 ns"
    quit
  end
  let ring = v(ring_p) - v(ring_n)
  meas tran gain_t0 when ring=0 rise=1 td=2.5n
  meas tran gain_t1 when ring=0 rise=13 td=2.5n
  let f_gain = 12/(gain_t1 - gain_t0)
  if $gain = 4
    meas tran vctrl_step avg v(vctrl) from=2.5n to=5n
    let kv_ctrl = (f_gain - $f_early)/(vctrl_step - $vctrl_early)
    set kv_ctrl = "$&kv_ctrl"
  else
    meas tran vbp_probe avg v(vbp) from=2.5n to=5n
    let kv_vbp = (f_gain - $f_early)/(vbp_probe - $vbp_early)
    set kv_vbp = "$&kv_vbp"
  end
end

* figures
let kv_ctrl = $kv_ctrl
let kv_vbp = $kv_vbp
let spur_ctrl = 20*log10(abs(kv_ctrl)*$ripple_ctrl_mv*1e-3/(2*400e6))
let spur_vbp = 20*log10(abs(kv_vbp)*$ripple_vbp_mv*1e-3/(2*400e6))
let spur = spur_ctrl
if spur_vbp > spur_ctrl
  let spur = spur_vbp
end
let f_ghz = $f_op/1e9
let kv_ctrl_ghz = kv_ctrl/1e9
let kv_vbp_ghz = kv_vbp/1e9
echo "ring_f_ghz = $&f_ghz"
echo "vctrl_v = $vctrl_op"
echo "vbp_v = $vbp_op"
echo "vbn_v = $vbn_op"
echo "kv_vctrl_ghz_per_v = $&kv_ctrl_ghz"
echo "kv_vbp_ghz_per_v = $&kv_vbp_ghz"
echo "ripple_vctrl_mv = $ripple_ctrl_mv"
echo "ripple_vbp_mv = $ripple_vbp_mv"
echo "up_pulse_ps = $up_ps"
echo "dn_pulse_ps = $dn_ps"
echo "offset_charge_fc = $offset_fc"
echo "offset_ps = $offset"
echo "spur_vctrl_dbc = $&spur_ctrl"
echo "spur_vbp_dbc = $&spur_vbp"
echo "spur_dbc = $&spur"
quit
.endc
.end
