* pump output current against output voltage, UP and DN, every code
.include "../spice/pump.sp"
.include "../spice/bias.sp"
.options method=trap

* supplies and control
.param upon=1 dnon=0 c0=0 c1=0 c2=0
Vdd vdd 0 {vdd}
Vout out 0 0.2
Vint out ctrl 0
Vprop out prop 0
Vup up 0 {vdd*upon}
Vupb up_b 0 {vdd*(1-upon)}
Vdn dn 0 {vdd*dnon}
Vdnb dn_b 0 {vdd*(1-dnon)}
Vcode0 code0 0 {vdd*c0}
Vcode1 code1 0 {vdd*c1}
Vcode2 code2 0 {vdd*c2}
Viso isolate 0 0

* Both pump outputs sit at the swept voltage, and the bias sees it as vctrl. The
* bias's own vbp is left unloaded so that Vprop can hold the proportional output.
xbias out bias_vbp vbn vdd 0 bias
xpump up up_b dn dn_b vbn code0 code1 code2 ctrl prop isolate vdd 0 pump

.control
set wr_singlescale
set wr_vecnames
set sweeps = 0
set worst_int = 0
set worst_prop = 0
set worst_code = 0
set worst_lock_int = 0

* UP, DN, both off and both on at every code, 2 mV steps
* Indices 25, 83 and 150 are vctrl = 0.10, 0.216 and 0.35 V. With one side on
* the other side's current is steered into the vctrl copy, which leaves its range
* in DC, so the lock figures from both sides on are the ones that set the offset.
foreach code 0 1 2 3 4 5 6 7
  let code_value = $code
  let bit0 = code_value - 2*floor(code_value/2)
  let bit1 = floor(code_value/2) - 2*floor(code_value/4)
  let bit2 = floor(code_value/4)
  alterparam c0 = $&bit0
  alterparam c1 = $&bit1
  alterparam c2 = $&bit2
  alterparam upon = 1
  alterparam dnon = 0
  reset
  dc vout 0.05 0.5 0.002
  alterparam upon = 0
  alterparam dnon = 1
  reset
  dc vout 0.05 0.5 0.002
  alterparam dnon = 0
  reset
  dc vout 0.05 0.5 0.002
  alterparam upon = 1
  alterparam dnon = 1
  reset
  dc vout 0.05 0.5 0.002
  let count = $sweeps + 4
  set sweeps = "$&count"
  let up_index = count - 3
  let dn_index = count - 2
  let off_index = count - 1
  set up_plot = "dc$&up_index"
  set dn_plot = "dc$&dn_index"
  set off_plot = "dc$&off_index"
  set both_plot = "dc$&count"

  * switched currents with the off-state leakage taken out
  let vo = {$off_plot}.v(out)
  let leak_int = {$off_plot}.i(vint)
  let leak_prop = {$off_plot}.i(vprop)
  let up_int = {$up_plot}.i(vint) - leak_int
  let up_prop = {$up_plot}.i(vprop) - leak_prop
  let dn_int = leak_int - {$dn_plot}.i(vint)
  let dn_prop = leak_prop - {$dn_plot}.i(vprop)
  let mis_int = 200*(dn_int - up_int)/(dn_int + up_int)
  let mis_prop = 200*(dn_prop - up_prop)/(dn_prop + up_prop)
  let window = (vo ge 0.0999) & (vo le 0.3501)
  let worst = vecmax(abs(mis_int)*window)
  let worst_p = vecmax(abs(mis_prop)*window)
  let leak_na = 1e9*vecmax(abs(leak_int)*window)
  echo "code{$code}_mismatch_int_pct = $&worst"
  echo "code{$code}_mismatch_prop_pct = $&worst_p"
  echo "code{$code}_leak_int_na = $&leak_na"
  let lock_int = -200*({$both_plot}.i(vint) - leak_int)/(dn_int + up_int)
  let lock_prop = -200*({$both_plot}.i(vprop) - leak_prop)/(dn_prop + up_prop)
  let worst_lock = vecmax(abs(lock_int)*window)
  let worst_lock_p = vecmax(abs(lock_prop)*window)
  echo "code{$code}_lock_mismatch_int_pct = $&worst_lock"
  echo "code{$code}_lock_mismatch_prop_pct = $&worst_lock_p"
  let good = (abs(mis_int) lt 3) & (abs(mis_prop) lt 3)
  let lowest = vecmin(vo*good + (1 - good))
  let highest = vecmax(vo*good)
  echo "code{$code}_compliance_low_v = $&lowest"
  echo "code{$code}_compliance_high_v = $&highest"
  let int_ua = 1e6*(up_int + dn_int)/2
  let prop_ua = 1e6*(up_prop + dn_prop)/2
  let at_low = int_ua[25]
  let at_mid = int_ua[83]
  let at_high = int_ua[150]
  echo "code{$code}_int_ua_0v10 = $&at_low"
  echo "code{$code}_int_ua_0v216 = $&at_mid"
  echo "code{$code}_int_ua_0v35 = $&at_high"
  let at_low = prop_ua[25]
  let at_mid = prop_ua[83]
  let at_high = prop_ua[150]
  echo "code{$code}_prop_ua_0v10 = $&at_low"
  echo "code{$code}_prop_ua_0v216 = $&at_mid"
  echo "code{$code}_prop_ua_0v35 = $&at_high"
  wrdata iv_code{$code}.txt vo up_int dn_int up_prop dn_prop mis_int mis_prop lock_int lock_prop leak_int leak_prop

  let larger = worst - $worst_int
  if larger > 0
    set worst_int = "$&worst"
    set worst_code = $code
  end
  let larger = worst_p - $worst_prop
  if larger > 0
    set worst_prop = "$&worst_p"
  end
  let larger = worst_lock - $worst_lock_int
  if larger > 0
    set worst_lock_int = "$&worst_lock"
  end
end

echo "worst_mismatch_int_pct = $worst_int"
echo "worst_mismatch_code = $worst_code"
echo "worst_mismatch_prop_pct = $worst_prop"
echo "worst_lock_mismatch_int_pct = $worst_lock_int"
quit
.endc
.end
