* bias generator: operating point over vctrl
.include "../spice/bias.sp"
vsupply vdd 0 {vdd}
vcontrol vctrl 0 0.2
xbias vctrl vbp vbn vdd 0 bias
.control
dc vcontrol 0.05 0.45 0.025
print v(vctrl) v(vbp) v(vbn) v(xbias.replica) i(vsupply)
quit
.endc
.end
