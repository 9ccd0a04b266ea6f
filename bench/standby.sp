* standby: vctrl droop, its leakage by path and the supply current of the parked loop
.include "../spice/pfd_dff.sp"
.include "../spice/pfd.sp"
.include "../spice/lockwin.sp"
.include "../spice/pump.sp"
.include "../spice/c1.sp"
.include "../spice/bias.sp"
.include "../spice/preset_tap.sp"
.include "../spice/lockwin_load.sp"
.include "../spice/pll.sp"

* vc0 is the lock vctrl at 6.4 GHz, code the loop's pump code there and trim0
* the servo's trim gate before standby, which the pump holds
.param vc0=0.225 code=3 trim0=0.13

* supplies, one a block
Vsupply_c1 vdd_c1 0 {vdd}
Vsupply_pfd vdd_pfd 0 {vdd}
Vsupply_lockwin vdd_lockwin 0 {vdd}
Vsupply_pump vdd_pump 0 {vdd}
Vsupply_bias vdd_bias 0 {vdd}
Vsupply_tap vdd_tap 0 {vdd}

* standby controls
* Every input is static in standby, so the run takes steps of tens of ns.
Vhold hold 0 {vdd}
Visolate isolate 0 {vdd}
Vpreset preset 0 0
Vref ref 0 0
Vfb fb 0 0
Vcode0 code0 0 {vdd*(code-2*floor(code/2))}
Vcode1 code1 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vcode2 code2 0 {vdd*floor(code/4)}

* every block on vctrl in the top, each behind its own zero-volt probe
* A probe reads the current that its block draws out of vctrl.
xpfd ref fb up up_b dn dn_b hold vdd_pfd 0 pfd
xlockwin up dn early vdd_lockwin 0 lockwin
xlockwin_load up_b dn_b vdd_lockwin 0 lockwin_load
xpump up up_b dn dn_b vbn code0 code1 code2 vctrl_pump vbp isolate vdd_pump 0 pump
Vprobe_pump vctrl vctrl_pump 0
xc1 vctrl vdd_c1 c1
xbias vctrl_bias vbp vbn vdd_bias 0 bias
Vprobe_bias vctrl vctrl_bias 0
xtap vctrl_tap preset vdd_tap 0 preset_tap
Vprobe_tap vctrl vctrl_tap 0

* wire loads
Cw_up up 0 {cwire}
Cw_up_b up_b 0 {cwire}
Cw_dn dn 0 {cwire}
Cw_dn_b dn_b 0 {cwire}
Cw_vctrl vctrl 0 {cwire}
Cw_vbp vbp 0 {cwire}
Cw_vbn vbn 0 {cwire}
Cload_early early 0 0.5f

.ic v(vctrl)={vc0} v(xpump.trim_gate)={trim0}
.options method=trap chgtol=1e-18

.control
tran 10n 5u 0 50n
meas tran vctrl_start find v(vctrl) at=0
meas tran vctrl_end find v(vctrl) at=5u
meas tran vbn_start find v(vbn) at=0
meas tran vbn_end find v(vbn) at=5u
meas tran vbp_start find v(vbp) at=0
meas tran vbp_end find v(vbp) at=5u
meas tran trim_start find v(xpump.trim_gate) at=0
meas tran trim_end find v(xpump.trim_gate) at=5u
meas tran leak_pump avg i(vprobe_pump) from=0 to=5u
meas tran leak_bias avg i(vprobe_bias) from=0 to=5u
meas tran leak_tap avg i(vprobe_tap) from=0 to=5u
meas tran supply_pfd avg i(vsupply_pfd) from=0 to=5u
meas tran supply_lockwin avg i(vsupply_lockwin) from=0 to=5u
meas tran supply_pump avg i(vsupply_pump) from=0 to=5u
meas tran supply_bias avg i(vsupply_bias) from=0 to=5u
meas tran supply_tap avg i(vsupply_tap) from=0 to=5u
meas tran supply_c1 avg i(vsupply_c1) from=0 to=5u
let droop_mv = 1e3*(vctrl_start - vctrl_end)
let vbn_move_mv = 1e3*(vbn_end - vbn_start)
let vbp_move_mv = 1e3*(vbp_end - vbp_start)
let trim_move_mv = 1e3*(trim_end - trim_start)
let leak_pump_na = 1e9*leak_pump
let leak_bias_na = 1e9*leak_bias
let leak_tap_na = 1e9*leak_tap
let leak_na = leak_pump_na + leak_bias_na + leak_tap_na
let supply_pfd_ua = -1e6*supply_pfd
let supply_lockwin_ua = -1e6*supply_lockwin
let supply_pump_ua = -1e6*supply_pump
let supply_bias_ua = -1e6*supply_bias
let supply_tap_ua = -1e6*supply_tap
let supply_c1_ua = -1e6*supply_c1
echo "standby_vctrl_start_v = $&vctrl_start"
echo "standby_droop_mv = $&droop_mv"
echo "standby_vbn_move_mv = $&vbn_move_mv"
echo "standby_vbp_move_mv = $&vbp_move_mv"
echo "standby_trim_move_mv = $&trim_move_mv"
echo "standby_leak_pump_na = $&leak_pump_na"
echo "standby_leak_bias_na = $&leak_bias_na"
echo "standby_leak_tap_na = $&leak_tap_na"
echo "standby_leak_na = $&leak_na"
echo "standby_supply_pfd_ua = $&supply_pfd_ua"
echo "standby_supply_lockwin_ua = $&supply_lockwin_ua"
echo "standby_supply_pump_ua = $&supply_pump_ua"
echo "standby_supply_bias_ua = $&supply_bias_ua"
echo "standby_supply_tap_ua = $&supply_tap_ua"
echo "standby_supply_c1_ua = $&supply_c1_ua"
set wr_vecnames
set wr_singlescale
wrdata standby.txt v(vctrl) v(vbn) v(vbp)
quit
.endc
.end
