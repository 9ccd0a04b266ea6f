* Ring output buffer, differential to CMOS
.subckt outbuf in_p in_n run out vdd vss

* run inverter
Nrun_n run_b run vss vss nmos_lvt l=20n nfin=1
Nrun_p run_b run vdd vdd pmos_lvt l=20n nfin=1

* amplifier following in_p
* The tails are switched by run rather than biased, because the replica bias of the ring already sets the input common mode.
Npos_in1 pos_mirror in_p pos_tail vss nmos_lvt l=20n nfin=2 $ 2 fins keep the load on the ring small
Npos_in2 pos in_n pos_tail vss nmos_lvt l=20n nfin=2
Npos_load1 pos_mirror pos_mirror vdd vdd pmos_lvt l=20n nfin=2
Npos_load2 pos pos_mirror vdd vdd pmos_lvt l=20n nfin=2
Npos_tail pos_tail run vss vss nmos_lvt l=20n nfin=2

* amplifier following in_n
Nneg_in1 neg_mirror in_n neg_tail vss nmos_lvt l=20n nfin=2
Nneg_in2 neg in_p neg_tail vss nmos_lvt l=20n nfin=2
Nneg_load1 neg_mirror neg_mirror vdd vdd pmos_lvt l=20n nfin=2
Nneg_load2 neg neg_mirror vdd vdd pmos_lvt l=20n nfin=2
Nneg_tail neg_tail run vss vss nmos_lvt l=20n nfin=2

* stop levels
Npos_stop pos run_b vss vss nmos_lvt l=20n nfin=1
Nneg_stop neg run vdd vdd pmos_lvt l=20n nfin=1

* first inverters
Npos1_n pos1 pos vss vss nmos_lvt l=20n nfin=1
Npos1_p pos1 pos vdd vdd pmos_lvt l=20n nfin=1
Nneg1_n neg1 neg vss vss nmos_lvt l=20n nfin=1
Nneg1_p neg1 neg vdd vdd pmos_lvt l=20n nfin=1

* cross coupling
* Inverters between the two paths pull their edges together, so the duty cycle follows the input crossing
* rather than the slew of either amplifier.
Ncross_a_n neg1 pos1 vss vss nmos_lvt l=20n nfin=1
Ncross_a_p neg1 pos1 vdd vdd pmos_lvt l=20n nfin=1
Ncross_b_n pos1 neg1 vss vss nmos_lvt l=20n nfin=1
Ncross_b_p pos1 neg1 vdd vdd pmos_lvt l=20n nfin=1

* driver chain
Npos2_n pos2 pos1 vss vss nmos_lvt l=20n nfin=1
Npos2_p pos2 pos1 vdd vdd pmos_lvt l=20n nfin=1
Nneg2_n neg2 neg1 vss vss nmos_lvt l=20n nfin=1 $ balances the load on neg1
Nneg2_p neg2 neg1 vdd vdd pmos_lvt l=20n nfin=1
Npos3_n pos3 pos2 vss vss nmos_lvt l=20n nfin=3
Npos3_p pos3 pos2 vdd vdd pmos_lvt l=20n nfin=3
Nout_n out pos3 vss vss nmos_lvt l=20n nfin=8 $ drives div2, a BUFx4 input and 5 fF of wire
Nout_p out pos3 vdd vdd pmos_lvt l=20n nfin=9 $ one fin more than the NMOS centres the duty cycle at every corner

Cw_run_b run_b vss {cwire}
Cw_pos_mirror pos_mirror vss {cwire}
Cw_pos pos vss {cwire}
Cw_pos_tail pos_tail vss {cwire}
Cw_neg_mirror neg_mirror vss {cwire}
Cw_neg neg vss {cwire}
Cw_neg_tail neg_tail vss {cwire}
Cw_pos1 pos1 vss {cwire}
Cw_neg1 neg1 vss {cwire}
Cw_pos2 pos2 vss {cwire}
Cw_neg2 neg2 vss {cwire}
Cw_pos3 pos3 vss {cwire}
.ends outbuf
