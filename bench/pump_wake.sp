* pump idle and wake: bias nodes from running to parked and back
.include "../spice/pump.sp"
.include "../spice/c1.sp"
.include "../spice/bias.sp"
.include "../spice/preset_tap.sp"

* vc0 is the lock vctrl at 6.4 GHz and code the loop's pump code there
.param vc0=0.225 code=3 park=20n wake=120n

* supplies
Vsupply vdd 0 {vdd}
Vsupply_pump vdd_pump 0 {vdd}

* controls
* The PFD's outputs are as hold leaves them, and isolate parks the pump for 100 ns.
Visolate isolate 0 pwl(0 0 {park} 0 {park+20p} {vdd} {wake} {vdd} {wake+20p} 0)
Vpreset preset 0 0
Vup up 0 0
Vdn dn 0 0
Vup_b up_b 0 {vdd}
Vdn_b dn_b 0 {vdd}
Vcode0 code0 0 {vdd*(code-2*floor(code/2))}
Vcode1 code1 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vcode2 code2 0 {vdd*floor(code/4)}

xpump up up_b dn dn_b vbn code0 code1 code2 vctrl vbp isolate vdd_pump 0 pump
xc1 vctrl vdd c1
xbias vctrl vbp vbn vdd 0 bias
xtap vctrl preset vdd 0 preset_tap

* wire loads
Cw_vctrl vctrl 0 {cwire}
Cw_vbp vbp 0 {cwire}
Cw_vbn vbn 0 {cwire}

.ic v(vctrl)={vc0}
.options method=trap chgtol=1e-18

* The wake delay's slow edges need steps of 10 ps; at 1 ns the run stopped in them.
.control
tran 10p 160n 0 10p
set wr_vecnames
set wr_singlescale
wrdata wake.txt v(xpump.vnb) v(xpump.vpb) v(xpump.vnb_prop) v(xpump.vpb_prop) v(xpump.trim_gate) v(isolate) i(vsupply_pump)
quit
.endc
.end
