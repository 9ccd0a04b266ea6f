* ring and bias: frequency over band and control voltage
.include "../spice/delay_cell.sp"
.include "../spice/band_bank.sp"
.include "../spice/bias.sp"
.include "../spice/ring.sp"
.param vc=0.225 band=0
vsupply vdd 0 {vdd}
vcontrol control 0 {vc}
rcontrol control vctrl {1k*rscale}
vband0 band0 0 {vdd*(band-2*floor(band/2))}
vband1 band1 0 {vdd*(floor(band/2)-2*floor(band/4))}
vband2 band2 0 {vdd*floor(band/4)}
vrun run 0 {vdd}
xbias vctrl vbp vbn vdd 0 bias
xring out_p out_n vbp vbn band0 band1 band2 run vdd 0 ring
cload_p out_p 0 {2f*cscale}
cload_n out_n 0 {2f*cscale}
.ic v(xring.mid1_p)=0.2 v(xring.mid1_n)=0.6
.options method=trap maxstep=1p rshunt=1e9 chgtol=1e-18
.control
let bands = vector(8)
foreach control_v 0.1 0.225 0.35
  foreach b 0 1 2 3 4 5 6 7
    alterparam vc=$control_v
    alterparam band=$b
    reset
    tran 0.5p 3.5n
    meas tran t_first when v(out_p)=v(out_n) td=1n rise=1
    meas tran t_last when v(out_p)=v(out_n) td=1n rise=5
    let f_ghz = 4e-9/(t_last-t_first)
    meas tran supply_a avg i(vsupply) from=1n to=3.5n
    echo "band $b vctrl $control_v f_ghz $&f_ghz supply_ma $&supply_a"
  end
end
quit
.endc
.end
