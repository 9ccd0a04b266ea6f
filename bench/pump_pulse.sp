* pump charge per pulse, switch-on time and injection
.include "../spice/pump.sp"
.include "../spice/bias.sp"
.options method=trap maxstep=0.5p chgtol=1e-18

* supplies and held outputs
.param vout=0.2 upw=50p dnw=50p upon=1 dnon=1 c0=1 c1=1 c2=1
Vdd vdd 0 {vdd}
Vctrl ctrl 0 {vout}
Vprop prop 0 {vout}
Vcode0 code0 0 {vdd*c0}
Vcode1 code1 0 {vdd*c1}
Vcode2 code2 0 {vdd*c2}
Viso isolate 0 0

* The bias sees the held control voltage; its own vbp is left unloaded.
xbias ctrl bias_vbp vbn vdd 0 bias
xpump up up_b dn dn_b vbn code0 code1 code2 ctrl prop isolate vdd 0 pump

* switch drive
* Each phase comes from its own ideal source through a kit inverter, so true and
* complement edges cross together as the PFD's matched outputs do.
Vup_src up_src 0 pulse({vdd} {vdd*(1-upon)} 1n 20p 20p {upw-20p} 2.5n)
Vupb_src upb_src 0 pulse(0 {vdd*upon} 1n 20p 20p {upw-20p} 2.5n)
Vdn_src dn_src 0 pulse({vdd} {vdd*(1-dnon)} 1n 20p 20p {dnw-20p} 2.5n)
Vdnb_src dnb_src 0 pulse(0 {vdd*dnon} 1n 20p 20p {dnw-20p} 2.5n)
xbuf_up 0 vdd up_src up INVx2_ASAP7_75t_R
xbuf_upb 0 vdd upb_src up_b INVx2_ASAP7_75t_R
xbuf_dn 0 vdd dn_src dn INVx2_ASAP7_75t_R
xbuf_dnb 0 vdd dnb_src dn_b INVx2_ASAP7_75t_R
.control
let tref = 2.5e-9

* UP alone, DN alone, then both together as in lock, over the third cycle
alterparam dnon = 0
reset
tran 0.5p 8n
meas tran q_up integ i(vctrl) from=5.5n to=8n
meas tran q_up_prop integ i(vprop) from=5.5n to=8n
set q_up = "$&q_up"
set q_up_prop = "$&q_up_prop"
alterparam dnon = 1
alterparam upon = 0
reset
tran 0.5p 8n
meas tran q_dn integ i(vctrl) from=5.5n to=8n
meas tran q_dn_prop integ i(vprop) from=5.5n to=8n
set q_dn = "$&q_dn"
set q_dn_prop = "$&q_dn_prop"
alterparam upon = 1
reset
tran 0.5p 8n
meas tran q_both integ i(vctrl) from=5.5n to=8n
meas tran q_both_prop integ i(vprop) from=5.5n to=8n
meas tran glitch_max max i(vprop) from=5.9n to=6.3n
meas tran glitch_min min i(vprop) from=5.9n to=6.3n
let q_up = $q_up
let q_dn = $q_dn
let q_up_prop = $q_up_prop
let q_dn_prop = $q_dn_prop
let net_int_pct = 100*(q_both)/((q_dn - q_up)/2)
let net_prop_pct = 100*(q_both_prop)/((q_dn_prop - q_up_prop)/2)
let pulse_mismatch_int_pct = 200*(q_dn + q_up)/(q_dn - q_up)
let pulse_mismatch_prop_pct = 200*(q_dn_prop + q_up_prop)/(q_dn_prop - q_up_prop)
let q_int_fc = -1e15*q_up
let q_prop_fc = -1e15*q_up_prop
let glitch_ua = 1e6*(glitch_max - glitch_min)
echo "pulse_charge_int_fc = $&q_int_fc"
echo "pulse_charge_prop_fc = $&q_prop_fc"
echo "pulse_mismatch_int_pct = $&pulse_mismatch_int_pct"
echo "pulse_mismatch_prop_pct = $&pulse_mismatch_prop_pct"
echo "lock_residue_int_pct = $&net_int_pct"
echo "lock_residue_prop_pct = $&net_prop_pct"
echo "lock_glitch_prop_ua = $&glitch_ua"

* switch-on time, 300 ps pulses on one side at a time
* It runs from the half-swing crossing of the pump's input, and of the local
* switch drive, to 90% of the current plateau.
alterparam upw = 300p
alterparam dnw = 300p
alterparam dnon = 0
reset
tran 0.5p 6.5n
let half = v(vdd)[0]/2
meas tran t_gate when v(up)=$&half rise=3
meas tran t_drive when v(xpump.up_drive)=$&half rise=3
meas tran plateau avg i(vctrl) from=6.25n to=6.3n
meas tran plateau_prop avg i(vprop) from=6.25n to=6.3n
let level = 0.9*plateau
let level_prop = 0.9*plateau_prop
meas tran t_int when i(vctrl)=$&level fall=1 from=5.9n
meas tran t_prop when i(vprop)=$&level_prop fall=1 from=5.9n
let on_up_ps = 1e12*(t_int - t_gate)
let on_up_prop_ps = 1e12*(t_prop - t_gate)
let on_up_drive_ps = 1e12*(t_int - t_drive)
let on_up_prop_drive_ps = 1e12*(t_prop - t_drive)
let driver_up_ps = 1e12*(t_drive - t_gate)
echo "switch_on_up_int_ps = $&on_up_ps"
echo "switch_on_up_prop_ps = $&on_up_prop_ps"
echo "switch_on_up_int_from_drive_ps = $&on_up_drive_ps"
echo "switch_on_up_prop_from_drive_ps = $&on_up_prop_drive_ps"
echo "driver_delay_up_ps = $&driver_up_ps"
alterparam dnon = 1
alterparam upon = 0
reset
tran 0.5p 6.5n
let half = v(vdd)[0]/2
meas tran t_gate when v(dn)=$&half rise=3
meas tran t_drive when v(xpump.dn_drive)=$&half rise=3
meas tran plateau avg i(vctrl) from=6.25n to=6.3n
meas tran plateau_prop avg i(vprop) from=6.25n to=6.3n
let level = 0.9*plateau
let level_prop = 0.9*plateau_prop
meas tran t_int when i(vctrl)=$&level rise=1 from=5.9n
meas tran t_prop when i(vprop)=$&level_prop rise=1 from=5.9n
let on_dn_ps = 1e12*(t_int - t_gate)
let on_dn_prop_ps = 1e12*(t_prop - t_gate)
let on_dn_drive_ps = 1e12*(t_int - t_drive)
let on_dn_prop_drive_ps = 1e12*(t_prop - t_drive)
let driver_dn_ps = 1e12*(t_drive - t_gate)
echo "switch_on_dn_int_ps = $&on_dn_ps"
echo "switch_on_dn_prop_ps = $&on_dn_prop_ps"
echo "switch_on_dn_int_from_drive_ps = $&on_dn_drive_ps"
echo "switch_on_dn_prop_from_drive_ps = $&on_dn_prop_drive_ps"
echo "driver_delay_dn_ps = $&driver_dn_ps"
quit
.endc
.end
