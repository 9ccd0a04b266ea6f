* Phase-frequency detector
.subckt pfd ref fb up up_b dn dn_b hold vdd vss

* flip-flops
xup_ff ref reset q_up vdd vss pfd_dff
xdn_ff fb reset q_dn vdd vss pfd_dff

* reset gate
Nn_both_a both_b q_up stack vss nmos_lvt l=20n nfin=6 $ stacked and wide, so its wire load adds little delay
Nn_both_b stack q_dn vss vss nmos_lvt l=20n nfin=6
Np_both_a both_b q_up vdd vdd pmos_lvt l=20n nfin=1 $ only the falling edge is timed
Np_both_b both_b q_dn vdd vdd pmos_lvt l=20n nfin=1

* reset delay
* Two rvt stages of two gates in series, the second loading the first with 60 gate fins. The delay then comes from
* device capacitance, and doubling the wire load lengthens the pulse by 5 ps at tt and 7.5 ps at ss in
* bench/pfd_reset.sp, where four one-fin stages gave 19 and 28 ps.
Nn_d1a delay1 both_b delay1_n vss nmos_rvt l=20n nfin=4
Nn_d1b delay1_n both_b vss vss nmos_rvt l=20n nfin=4
Np_d1a delay1 both_b delay1_p vdd pmos_rvt l=20n nfin=4
Np_d1b delay1_p both_b vdd vdd pmos_rvt l=20n nfin=4
Nn_d2a delay2 delay1 delay2_n vss nmos_rvt l=20n nfin=15 $ trims the pulse
Nn_d2b delay2_n delay1 vss vss nmos_rvt l=20n nfin=15
Np_d2a delay2 delay1 delay2_p vdd pmos_rvt l=20n nfin=15
Np_d2b delay2_p delay1 vdd vdd pmos_rvt l=20n nfin=15

* reset driver, forced by hold
Nn_hold hold_b hold vss vss nmos_lvt l=20n nfin=1
Np_hold hold_b hold vdd vdd pmos_lvt l=20n nfin=1
Nn_reset_a reset delay2 reset_stack vss nmos_lvt l=20n nfin=4
Nn_reset_b reset_stack hold_b vss vss nmos_lvt l=20n nfin=4
Np_reset_a reset delay2 vdd vdd pmos_lvt l=20n nfin=8 $ the rising edge is timed, into four reset gates
Np_reset_b reset hold_b vdd vdd pmos_lvt l=20n nfin=2

* UP and UP_B
Nn_up1 up_a q_up vss vss nmos_lvt l=20n nfin=2
Np_up1 up_a q_up vdd vdd pmos_lvt l=20n nfin=2
Nn_up2 up up_a vss vss nmos_lvt l=20n nfin=3 $ pump switch and dummy gates plus lockwin
Np_up2 up up_a vdd vdd pmos_lvt l=20n nfin=3
Nn_upb1 up_c q_up vss vss nmos_lvt l=20n nfin=3 $ drives the load through the gate, matches up
Np_upb1 up_c q_up vdd vdd pmos_lvt l=20n nfin=3
Nn_upb_tg up_c vdd up_b vss nmos_lvt l=20n nfin=3 $ always on, stands in for the second inverter delay
Np_upb_tg up_c vss up_b vdd pmos_lvt l=20n nfin=3

* DN and DN_B
Nn_dn1 dn_a q_dn vss vss nmos_lvt l=20n nfin=2
Np_dn1 dn_a q_dn vdd vdd pmos_lvt l=20n nfin=2
Nn_dn2 dn dn_a vss vss nmos_lvt l=20n nfin=3
Np_dn2 dn dn_a vdd vdd pmos_lvt l=20n nfin=3
Nn_dnb1 dn_c q_dn vss vss nmos_lvt l=20n nfin=3
Np_dnb1 dn_c q_dn vdd vdd pmos_lvt l=20n nfin=3
Nn_dnb_tg dn_c vdd dn_b vss nmos_lvt l=20n nfin=3
Np_dnb_tg dn_c vss dn_b vdd pmos_lvt l=20n nfin=3

* wire loads
Cw_reset reset vss {cwire}
Cw_q_up q_up vss {cwire}
Cw_q_dn q_dn vss {cwire}
Cw_both_b both_b vss {cwire}
Cw_delay1 delay1 vss {cwire}
Cw_delay1_n delay1_n vss {cwire}
Cw_delay1_p delay1_p vss {cwire}
Cw_delay2 delay2 vss {cwire}
Cw_delay2_n delay2_n vss {cwire}
Cw_delay2_p delay2_p vss {cwire}
Cw_stack stack vss {cwire}
Cw_hold_b hold_b vss {cwire}
Cw_reset_stack reset_stack vss {cwire}
Cw_up_a up_a vss {cwire}
Cw_up_c up_c vss {cwire}
Cw_dn_a dn_a vss {cwire}
Cw_dn_c dn_c vss {cwire}
.ends pfd
