* div2, behavioural: toggle flop with asynchronous reset
.param div2_clk_to_q=15p

.subckt div2 clk reset q vdd vss

.model div2_adc adc_bridge(in_low={0.49*vdd} in_high={0.51*vdd} rise_delay=1p fall_delay=1p)
.model div2_dac dac_bridge(out_low=0 out_high={vdd} t_rise=15p t_fall=15p)
.model div2_flop d_dff(clk_delay={div2_clk_to_q} set_delay=1p reset_delay=5p rise_delay=1p fall_delay=1p ic=0)

ain [clk reset] [clk_d reset_d] div2_adc
aflop q_bar clk_d null reset_d q_d q_bar div2_flop
aout [q_d] [q] div2_dac

.ends div2
