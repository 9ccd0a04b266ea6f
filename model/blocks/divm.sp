* divm, behavioural: one-hot counter dividing by M = ratio + 4
.param divm_clk_to_q=15p

.subckt divm clk reset ratio0 ratio1 ratio2 fb vdd vss

.model divm_adc adc_bridge(in_low={0.49*vdd} in_high={0.51*vdd} rise_delay=1p fall_delay=1p)
.model divm_dac dac_bridge(out_low=0 out_high={vdd} t_rise=15p t_fall=15p)
.model divm_flop d_dff(clk_delay={divm_clk_to_q} set_delay=5p reset_delay=5p rise_delay=1p fall_delay=1p ic=0)
.model divm_and d_and(rise_delay=1p fall_delay=1p)
.model divm_or d_or(rise_delay=1p fall_delay=1p)
.model divm_one d_pullup(load=0)
* The arming flop switches 10 ps after the stages, so fb has no glitch on the first clock.
.model divm_arm d_dff(clk_delay={divm_clk_to_q+10p} set_delay=5p reset_delay=5p rise_delay=1p fall_delay=1p ic=0)

ain [clk reset ratio0 ratio1 ratio2] [clk_d reset_d r0 r1 r2] divm_adc
ahigh high divm_one

* last stage select, codes 5 to 7 divide by 8
asel3 [~r2 ~r1 ~r0] sel3 divm_and
asel4 [~r2 ~r1 r0] sel4 divm_and
asel5 [~r2 r1 ~r0] sel5 divm_and
asel6 [~r2 r1 r0] sel6 divm_and

* token ring, stage 0 set in reset
astage0 wrap clk_d reset_d null s0 null divm_flop
astage1 s0 clk_d null reset_d s1 null divm_flop
astage2 s1 clk_d null reset_d s2 null divm_flop
astage3 s2 clk_d null reset_d s3 null divm_flop
astage4 s3 clk_d null reset_d s4 null divm_flop
astage5 s4 clk_d null reset_d s5 null divm_flop
astage6 s5 clk_d null reset_d s6 null divm_flop
astage7 s6 clk_d null reset_d s7 null divm_flop
awrap3 [s3 sel3] wrap3 divm_and
awrap4 [s4 sel4] wrap4 divm_and
awrap5 [s5 sel5] wrap5 divm_and
awrap6 [s6 sel6] wrap6 divm_and
awrap7 [s7 r2] wrap7 divm_and
awrap [wrap3 wrap4 wrap5 wrap6 wrap7] wrap divm_or

* The token sits in stage 0 during reset, so fb is gated until the first clock.
aarm high clk_d null reset_d armed null divm_arm
afb [s0 armed] fb_d divm_and
aout [fb_d] [fb] divm_dac

.ends divm
