* pump output current against output voltage, UP and DN
.include "../spice/pump.sp"
.include "../spice/bias.sp"
.options method=trap

* supplies and control
.param upon=1 dnon=0 c0=1 c1=0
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
Viso isolate 0 0

* Both pump outputs sit at the swept voltage, and the bias sees it as vctrl. The
* bias's own vbp is left unloaded so that Vprop can hold the proportional output.
xbias out bias_vbp vbn vdd 0 bias
xpump up up_b dn dn_b vbn code0 code1 ctrl prop isolate vdd 0 pump

.control
set wr_singlescale
set wr_vecnames

* code 1 (x at 0.75 of nominal): UP, DN, both off
alterparam c0 = 1
alterparam c1 = 0
reset
dc vout 0.05 0.5 0.005
alterparam upon = 0
alterparam dnon = 1
reset
dc vout 0.05 0.5 0.005
alterparam dnon = 0
reset
dc vout 0.05 0.5 0.005

* code 3 (1.25 of nominal)
alterparam c1 = 1
reset
dc vout 0.05 0.5 0.005
alterparam upon = 1
reset
dc vout 0.05 0.5 0.005
alterparam upon = 0
alterparam dnon = 1
reset
dc vout 0.05 0.5 0.005

* code 1: switched currents with the off-state leakage taken out
let vo = dc1.v(out)
let leak_int = dc3.i(vint)
let leak_prop = dc3.i(vprop)
let up_int = dc1.i(vint) - leak_int
let up_prop = dc1.i(vprop) - leak_prop
let dn_int = leak_int - dc2.i(vint)
let dn_prop = leak_prop - dc2.i(vprop)
let mis_int = 200*(dn_int - up_int)/(dn_int + up_int)
let mis_prop = 200*(dn_prop - up_prop)/(dn_prop + up_prop)
let window = (vo ge 0.0999) & (vo le 0.3501)
let worst = vecmax(abs(mis_int)*window)
let worst_prop = vecmax(abs(mis_prop)*window)
let leak_na = 1e9*vecmax(abs(leak_int)*window)
echo "code1_mismatch_int_pct = $&worst"
echo "code1_mismatch_prop_pct = $&worst_prop"
echo "code1_leak_int_na = $&leak_na"
let good = (abs(mis_int) lt 3) & (abs(mis_prop) lt 3)
let lowest = vecmin(vo*good + (1 - good))
let highest = vecmax(vo*good)
echo "code1_compliance_low_v = $&lowest"
echo "code1_compliance_high_v = $&highest"
let int_low = 1e6*up_int[10]
let int_high = 1e6*up_int[60]
echo "code1_int_ua_0v10 = $&int_low"
echo "code1_int_ua_0v35 = $&int_high"
wrdata iv_code1.txt vo up_int dn_int up_prop dn_prop mis_int mis_prop leak_int leak_prop

* code 3: switched currents with the off-state leakage taken out
let vo = dc5.v(out)
let leak_int = dc4.i(vint)
let leak_prop = dc4.i(vprop)
let up_int = dc5.i(vint) - leak_int
let up_prop = dc5.i(vprop) - leak_prop
let dn_int = leak_int - dc6.i(vint)
let dn_prop = leak_prop - dc6.i(vprop)
let mis_int = 200*(dn_int - up_int)/(dn_int + up_int)
let mis_prop = 200*(dn_prop - up_prop)/(dn_prop + up_prop)
let window = (vo ge 0.0999) & (vo le 0.3501)
let worst = vecmax(abs(mis_int)*window)
let worst_prop = vecmax(abs(mis_prop)*window)
let leak_na = 1e9*vecmax(abs(leak_int)*window)
echo "code3_mismatch_int_pct = $&worst"
echo "code3_mismatch_prop_pct = $&worst_prop"
echo "code3_leak_int_na = $&leak_na"
let good = (abs(mis_int) lt 3) & (abs(mis_prop) lt 3)
let lowest = vecmin(vo*good + (1 - good))
let highest = vecmax(vo*good)
echo "code3_compliance_low_v = $&lowest"
echo "code3_compliance_high_v = $&highest"
let int_low = 1e6*up_int[10]
let int_high = 1e6*up_int[60]
echo "code3_int_ua_0v10 = $&int_low"
echo "code3_int_ua_0v35 = $&int_high"
wrdata iv_code3.txt vo up_int dn_int up_prop dn_prop mis_int mis_prop leak_int leak_prop

quit
.endc
.end
