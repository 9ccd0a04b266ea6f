# pll_ctrl constraints, in ps and fF

current_design pll_ctrl

# 5% on-chip variation, so that repair works against the same derate as the final timing
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# clocks
create_clock -name ref_clk -period 2500 [get_ports ref_clk]

# fb_clk is the fastest fb that the counter can see in the band search. The ring bench's highest
# frequency, over every band at both window ends, is 23.38 GHz (ff), and the smallest ratio is N = 8,
# so fb can reach 2.92 GHz. Its 342 ps period is rounded down.
create_clock -name fb_clk -period 340 [get_ports fb_clk]

# crossings
# The Gray count reaches the falling-edge sampler with one bit changing at a time. We bound its
# wires to one fb period so a sample never straddles two counts, and drop the hold check, which
# means nothing across unrelated clocks.
set_max_delay 340 -ignore_clock_latency -from [get_clocks fb_clk] -to [get_clocks ref_clk]
set_false_path -hold -from [get_clocks fb_clk] -to [get_clocks ref_clk]

# divrst clears the counter asynchronously and releases it together with the dividers, whose first
# fb edge comes about one fb period later. We bound the clear to one fb period so it is gone by then.
set_max_delay 340 -ignore_clock_latency -from [get_clocks ref_clk] -to [get_clocks fb_clk]
set_false_path -hold -from [get_clocks ref_clk] -to [get_clocks fb_clk]

# register bus
# A register on the reference outside drives the bus within 40% of the cycle, and at least its
# clock-to-output after the edge. Read data and status are taken on the next rising edge, so the
# receiving register's wire and setup have 40% as well.
set bus_inputs [get_ports {reg_addr[*] reg_wdata[*] reg_write}]
set_input_delay -max 1000 -clock ref_clk $bus_inputs
set_input_delay -min 20 -clock ref_clk $bus_inputs
set bus_outputs [get_ports {reg_rdata[*] locked cal_fail}]
set_output_delay -max 1000 -clock ref_clk $bus_outputs
set_output_delay -min 0 -clock ref_clk $bus_outputs

# asynchronous inputs
# rst_n, early and standby each enter through sync2, so their delay counts from the pin. We bound the
# wire to the first flop to a tenth of the cycle, which leaves the rest to metastability, and drop
# the hold and removal checks, which mean nothing for an asynchronous edge.
set async_inputs [get_ports {rst_n early standby}]
set_input_delay 0 -clock ref_clk $async_inputs
set_max_delay 250 -ignore_clock_latency -from $async_inputs
set_false_path -hold -from $async_inputs

# loop controls
# The analog blocks take these as levels on their own pins. The budget stands for the wire into the
# PLL and its gate loads, a fifth of the cycle.
set loop_outputs [get_ports {band[*] ratio[*] code[*] preset isolate run hold divrst}]
set_output_delay -max 500 -clock ref_clk $loop_outputs
set_output_delay -min 0 -clock ref_clk $loop_outputs
