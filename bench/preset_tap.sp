* preset tap onto C1 and the bias input: settling from 0 V and leakage with preset low
.include "../spice/preset_tap.sp"
.include "../spice/c1.sp"
.include "../spice/bias.sp"

* supply and preset
vsupply vdd 0 {vdd}
vpreset preset 0 pwl(0 0 10n 0 10.02n {vdd} 400n {vdd} 400.02n 0)

* tap charging C1 from 0 V
xtap vctrl preset vdd 0 preset_tap
xc1 vctrl vdd c1
xbias vctrl vbp vbn vdd 0 bias

* a second tap, idle, on a held vctrl
vlow preset_low 0 0
vforce vforced 0 0.216
xidle vforced preset_low vdd 0 preset_tap

* At ff trap rang on the head node at the preset edge until ngspice stopped with "Timestep too small";
* xmu = 0.45 damps that ringing and moves the ss settling by 0.02 ns.
.ic v(vctrl)=0
.options method=trap xmu=0.45
.control
op
let leak_na = 1e9*abs(i(vforce))
echo "leak_na = $&leak_na"
tran 0.1n 600n uic
meas tran vfinal avg v(vctrl) from=350n to=399n
let target = vfinal - 0.002
meas tran tsettle when v(vctrl)=$&target rise=1
let ratio = vfinal/v(vdd)[0]
let settle_ns = 1e9*(tsettle - 10n)
echo "preset_v = $&vfinal"
echo "preset_share_of_vdd = $&ratio"
echo "settle_2mv_ns = $&settle_ns"
quit
.endc
.end
