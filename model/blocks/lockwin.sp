* lockwin, behavioural: UP/DN pulse-width discriminator

.subckt lockwin up dn early vdd vss

.model lockwin_adc adc_bridge(in_low={0.49*vdd} in_high={0.51*vdd} rise_delay=1p fall_delay=1p)
.model lockwin_dac dac_bridge(out_low=0 out_high={vdd} t_rise=20p t_fall=20p)
.model lockwin_up_delay d_buffer(rise_delay={lockwin_up_ps*1p} fall_delay=1p)
.model lockwin_dn_delay d_buffer(rise_delay={lockwin_dn_ps*1p} fall_delay=1p)
.model lockwin_flop d_dff(clk_delay=5p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=0)
.model lockwin_or d_or(rise_delay=1p fall_delay=1p)

ain [up dn] [up_d dn_d] lockwin_adc

* A pulse that rose more than its window before the other one has its delayed copy high
* when the other rises. Each flop is clocked every cycle, so the verdict holds until the next one.
aup_late up_d up_late lockwin_up_delay
adn_late dn_d dn_late lockwin_dn_delay
aup_long up_late dn_d null null up_long null lockwin_flop
adn_long dn_late up_d null null dn_long null lockwin_flop
aeither [up_long dn_long] early_d lockwin_or
aout [early_d] [early] lockwin_dac

.ends lockwin
