* pfd_dff, behavioural: D tied high, asynchronous reset
.param pfd_dff_clk_to_q=10p
.param pfd_dff_reset_to_q=10p

.subckt pfd_dff clk reset q vdd vss

.model pfd_dff_adc adc_bridge(in_low={0.49*vdd} in_high={0.51*vdd} rise_delay=1p fall_delay=1p)
.model pfd_dff_dac dac_bridge(out_low=0 out_high={vdd} t_rise=20p t_fall=20p)
.model pfd_dff_one d_pullup(load=0)
.model pfd_dff_flop d_dff(clk_delay={pfd_dff_clk_to_q} set_delay=1p reset_delay={pfd_dff_reset_to_q}
+ rise_delay=1p fall_delay=1p ic=0)

aclk [clk reset] [clk_d reset_d] pfd_dff_adc
ahigh high pfd_dff_one
aflop high clk_d null reset_d q_d null pfd_dff_flop
aout [q_d] [q] pfd_dff_dac

.ends pfd_dff
