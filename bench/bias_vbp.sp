* bias with its ring: vbp output impedance and I_D at one control voltage
.include "../spice/delay_cell.sp"
.include "../spice/band_bank.sp"
.include "../spice/bias.sp"
.include "../spice/ring.sp"
.param vc=0.205 band=2
vsupply vdd 0 {vdd}
vcontrol control 0 {vc}
rcontrol control vctrl {1k*rscale}
vband0 band0 0 {vdd*(band-2*floor(band/2))}
vband1 band1 0 {vdd*(floor(band/2)-2*floor(band/4))}
vband2 band2 0 {vdd*floor(band/4)}
vrun run 0 {vdd}
xbias vctrl vbp vbn vdd 0 bias
xring ring_p ring_n vbp vbn band0 band1 band2 run vdd 0 ring
iprobe 0 vbp dc 0 ac 1
.options rshunt=1e9
.control
ac dec 20 1meg 100g
let r_vbp_ohm = vm(vbp)[0]
let half_power = r_vbp_ohm/sqrt(2)
meas ac f_pole_hz when vm(vbp)=$&half_power fall=1
let c_vbp_ff = 1e15/(2*pi*r_vbp_ohm*f_pole_hz)
echo "r_vbp_ohm = $&r_vbp_ohm"
echo "c_vbp_ff = $&c_vbp_ff"
quit
.endc
.end
