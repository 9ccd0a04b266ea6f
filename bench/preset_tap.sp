* preset tap onto C1 and the bias input: settling from power-up and leakage with preset low
.include "../spice/preset_tap.sp"
.include "../spice/c1.sp"
.include "../spice/bias.sp"

* supply and preset from power-up
* Every node starts at 0 V and C1 empty, so vctrl rides up with the supply through C1. The controller
* holds preset high from reset, so the tap pulls vctrl down from VDD as soon as the supply is there.
* A 10 ns ramp leaves the tap the most to do: a slower one lets it pull while the supply rises.
vsupply vdd 0 pwl(0 0 10n {vdd})
vpreset preset 0 pwl(0 0 10n {vdd} 400n {vdd} 400.02n 0)

* tap pulling C1 down from VDD
xtap vctrl preset vdd 0 preset_tap
xc1 vctrl vdd c1
xbias vctrl vbp vbn vdd 0 bias

* a second tap, idle, on a held vctrl
* It has a steady supply of its own, so the operating point gives its leakage at full supply.
vsupply_idle vdd_idle 0 {vdd}
vlow preset_low 0 0
vforce vforced 0 0.216
xidle vforced preset_low vdd_idle 0 preset_tap

* At ff trap rang on the head node at the preset edge until ngspice stopped with "Timestep too small";
* xmu = 0.45 damps that ringing and moves the ss settling by 0.02 ns.
.options method=trap xmu=0.45 chgtol=1e-18
.control
op
let leak_na = 1e9*abs(i(vforce))
echo "leak_na = $&leak_na"
tran 0.1n 600n uic
let ramp_end = 10n
meas tran vctrl_top max v(vctrl) from=0 to=$&ramp_end
meas tran vfinal avg v(vctrl) from=350n to=399n
meas tran vbn_final avg v(vbn) from=350n to=399n
meas tran vdd_final avg v(vdd) from=350n to=399n
let miss = abs(v(vctrl) - vfinal)
meas tran tsettle when miss=0.002 fall=last from=0 to=399n
let ratio = vfinal/vdd_final
let settle_ns = 1e9*(tsettle - ramp_end)
echo "vctrl_powerup_v = $&vctrl_top"
echo "preset_v = $&vfinal"
echo "preset_share_of_vdd = $&ratio"
echo "bias_vbn_v = $&vbn_final"
echo "settle_2mv_ns = $&settle_ns"
quit
.endc
.end
