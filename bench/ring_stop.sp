* ring stop and restart on run
.include "../spice/delay_cell.sp"
.include "../spice/band_bank.sp"
.include "../spice/bias.sp"
.include "../spice/ring.sp"
.param vc=0.205 band=2
vring vdd_ring 0 {vdd}
vbias vdd_bias 0 {vdd}
vcontrol control 0 {vc}
rcontrol control vctrl {1k*rscale}
vband0 band0 0 {vdd*(band-2*floor(band/2))}
vband1 band1 0 {vdd*(floor(band/2)-2*floor(band/4))}
vband2 band2 0 {vdd*floor(band/4)}
vclock clock 0 pwl(0 {vdd} 1n {vdd} 1.02n 0 4n 0 4.02n {vdd})
xdrive 0 vdd_bias clock run_b INVx2_ASAP7_75t_R
xdrive2 0 vdd_bias run_b run INVx2_ASAP7_75t_R
xbias vctrl vbp vbn vdd_bias 0 bias
xring out_p out_n vbp vbn band0 band1 band2 run vdd_ring 0 ring
cload_p out_p 0 {2f*cscale}
cload_n out_n 0 {2f*cscale}
.ic v(xring.mid1_p)=0.2 v(xring.mid1_n)=0.6
.options method=trap maxstep=1p rshunt=1e9 chgtol=1e-18
.tran 0.5p 6n
.meas tran stopped_ma avg i(vring) from=3.5n to=4n
.meas tran stopped_p avg v(out_p) from=3.5n to=4n
.meas tran stopped_n avg v(out_n) from=3.5n to=4n
.meas tran vbn_dip min v(vbn) from=4n to=6n
.meas tran vbn_before avg v(vbn) from=3.5n to=4n
.meas tran first_edge when v(out_p)=v(out_n) td=4.02n cross=1
.meas tran t_first when v(out_p)=v(out_n) td=5n rise=1
.meas tran t_last when v(out_p)=v(out_n) td=5n rise=5
.meas tran f_ghz param='4e-9/(t_last-t_first)'
.meas tran restart_ps param='(first_edge-4.02e-9)*1e12'
.end
