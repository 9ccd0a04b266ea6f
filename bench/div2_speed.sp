* div2 at 2, 6.4 and 10 GHz
.include ../spice/div2.sp
.options method=trap maxstep=0.5p chgtol=1e-18

vsup vdd 0 {vdd}
vreset reset 0 pwl(0 {vdd} 300p {vdd} 320p 0)

* clocks through kit inverters
vsrc_2g src_2g 0 pulse(0 {vdd} 0 20p 20p 230p 500p)
xinv_2g 0 vdd src_2g clk_2g INVx2_ASAP7_75t_R
vsrc_6g src_6g 0 pulse(0 {vdd} 0 20p 20p 58.125p 156.25p)
xinv_6g 0 vdd src_6g clk_6g INVx2_ASAP7_75t_R
vsrc_10g src_10g 0 pulse(0 {vdd} 0 20p 20p 30p 100p)
xinv_10g 0 vdd src_10g clk_10g INVx2_ASAP7_75t_R

* each divider on its own supply, loaded by about one divm clock input
vdd_2g vdd_2g 0 {vdd}
vdd_6g vdd_6g 0 {vdd}
vdd_10g vdd_10g 0 {vdd}
xdiv_2g clk_2g reset q_2g vdd_2g 0 div2
xdiv_6g clk_6g reset q_6g vdd_6g 0 div2
xdiv_10g clk_10g reset q_10g vdd_10g 0 div2
Cload_2g q_2g 0 0.5f
Cload_6g q_6g 0 0.5f
Cload_10g q_10g 0 0.5f

.control
tran 0.5p 8.3n uic
let vmid = @vsup[dc]/2
meas tran q_reset_max_mv max q_10g from=100p to=300p
let q_reset_max_mv = q_reset_max_mv*1000
print q_reset_max_mv

* count rising crossings from 0.5 ns to the end
let after = time ge 0.5n
let count = length(time)
foreach rate 2g 6g 10g
  let high_clk = v(clk_$rate) gt vmid
  let high_q = v(q_$rate) gt vmid
  let rise_clk = (high_clk[1,count-1] - high_clk[0,count-2] gt 0.5) * after[1,count-1]
  let rise_q = (high_q[1,count-1] - high_q[0,count-2] gt 0.5) * after[1,count-1]
  let clk_edges = mean(rise_clk)*(count-1)
  let q_edges = mean(rise_q)*(count-1)
  let divides = abs(clk_edges - 2*q_edges) lt 1.5
  echo "clk_edges_$rate = $&clk_edges"
  echo "q_edges_$rate = $&q_edges"
  meas tran clk_first when clk_$rate=$&vmid rise=1 from=0.31n
  meas tran q_first when q_$rate=$&vmid rise=1 from=0.31n
  meas tran clk_second when clk_$rate=$&vmid rise=2 from=0.31n
  let first_q_cycles = (q_first - clk_first)/(clk_second - clk_first)
  echo "first_q_cycles_$rate = $&first_q_cycles"
  echo "divides_$rate = $&divides"
end

meas tran qmin_10g min q_10g from=1n to=8.3n
meas tran qmax_10g max q_10g from=1n to=8.3n
meas tran qmin_2g min q_2g from=1n to=8.3n
meas tran qmax_2g max q_2g from=1n to=8.3n
meas tran idd_6g avg i(vdd_6g) from=0.8n to=8.3n
let power_6g_uw = -idd_6g*2*vmid*1e6
print power_6g_uw
quit
.endc
.end
