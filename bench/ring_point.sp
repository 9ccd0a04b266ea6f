* ring and bias at one band and control voltage: frequency and supply currents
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
vrun run 0 {vdd}
xbias vctrl vbp vbn vdd_bias 0 bias
xring out_p out_n vbp vbn band0 band1 band2 run vdd_ring 0 ring
cload_p out_p 0 {2f*cscale}
cload_n out_n 0 {2f*cscale}
.ic v(xring.mid1_p)=0.2 v(xring.mid1_n)=0.6
.options method=trap maxstep=1p rshunt=1e9 chgtol=1e-18
.tran 0.5p 2n
.meas tran t_first when v(out_p)=v(out_n) td=0.8n rise=1
.meas tran t_last when v(out_p)=v(out_n) td=0.8n rise=7
.meas tran f_ghz param='6e-9/(t_last-t_first)'
.meas tran ring_ma avg i(vring) from=0.8n to=2n
.meas tran bias_ma avg i(vbias) from=0.8n to=2n
.meas tran stage_id_ma param='-1e3*ring_ma/3'
.meas tran ring_mw param='-1e3*ring_ma*vdd'
.meas tran bias_mw param='-1e3*bias_ma*vdd'
.meas tran swing_low min v(out_p) from=0.8n to=2n
.meas tran swing_high max v(out_p) from=0.8n to=2n
.end
