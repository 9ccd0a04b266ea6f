* pfd, behavioural: two flip-flops and a delayed reset
.param pfd_edge=20p

.subckt pfd ref fb up up_b dn dn_b hold vdd vss

.model pfd_adc adc_bridge(in_low={0.49*vdd} in_high={0.51*vdd} rise_delay=1p fall_delay=1p)
.model pfd_dac dac_bridge(out_low=0 out_high={vdd} t_rise={pfd_edge} t_fall={pfd_edge})
.model pfd_one d_pullup(load=0)
.model pfd_flop d_dff(clk_delay=5p set_delay=1p reset_delay=4p rise_delay=1p fall_delay=1p ic=0)
* The AND gate carries the reset-path delay less the 10 ps that the OR gate, the flop reset and the
* bridges add, so the UP and DN width for aligned inputs is pfd_reset_ps.
.model pfd_and d_and(rise_delay={(pfd_reset_ps-10)*1p} fall_delay=1p)
.model pfd_or d_or(rise_delay=5p fall_delay=1p)
.model pfd_buffer d_buffer(rise_delay=1p fall_delay=1p)
.model pfd_inverter d_inverter(rise_delay=1p fall_delay=1p)

* inputs
ain [ref fb hold] [ref_d fb_d hold_d] pfd_adc
ahigh high pfd_one

* flops and reset
aup high ref_d null clear up_q null pfd_flop
adn high fb_d null clear dn_q null pfd_flop
aboth [up_q dn_q] both pfd_and
aclear [both hold_d] clear pfd_or

* outputs
aup_t up_q up_t pfd_buffer
aup_c up_q up_c pfd_inverter
adn_t dn_q dn_t pfd_buffer
adn_c dn_q dn_c pfd_inverter
aout [up_t up_c dn_t dn_c] [up up_b dn dn_b] pfd_dac

.ends pfd
