* TSPC divide-by-2 with static reset
.subckt div2 clk reset q vdd vss

* start flag
* The first clock edge after release only sets this flag, and q rises on the second edge.
* With divm counting from its own release, a release on a reference edge then puts the first
* fb edge within one VCO cycle of the next reference edge, whatever the VCO phase.
Nstart_reset_p start_eval_top reset vdd vdd pmos_lvt l=20n nfin=1
Nstart_eval_p start_eval clk start_eval_top vdd pmos_lvt l=20n nfin=1
Nstart_reset_n start_eval reset vss vss nmos_lvt l=20n nfin=1
Nstarted_b_p started_b start_eval vdd vdd pmos_lvt l=20n nfin=1
Nstarted_b_n1 started_b clk started_b_foot vss nmos_lvt l=20n nfin=1
Nstarted_b_n2 started_b_foot start_eval vss vss nmos_lvt l=20n nfin=1
Nstarted_n started started_b vss vss nmos_lvt l=20n nfin=1
Nstarted_p started started_b vdd vdd pmos_lvt l=20n nfin=1

* master, transparent while clk is low, held high until the flag is set
Nmaster_p1 master_top state vdd vdd pmos_lvt l=20n nfin=2
Nmaster_p2 master clk master_top vdd pmos_lvt l=20n nfin=2
Nmaster_hold master started vdd vdd pmos_lvt l=20n nfin=1
Nmaster_n1 master state master_foot vss nmos_lvt l=20n nfin=2
Nmaster_n2 master_foot started vss vss nmos_lvt l=20n nfin=2

* precharged evaluate stage
* Reset pulls eval low and cuts its precharge, so the state node is held high by a static path.
Neval_reset_p eval_top reset vdd vdd pmos_lvt l=20n nfin=2
Neval_p eval clk eval_top vdd pmos_lvt l=20n nfin=2
Neval_n1 eval master eval_foot vss nmos_lvt l=20n nfin=2
Neval_n2 eval_foot clk vss vss nmos_lvt l=20n nfin=2
Neval_reset_n eval reset vss vss nmos_lvt l=20n nfin=1

* slave, drives the state back to the master
Nstate_p state eval vdd vdd pmos_lvt l=20n nfin=2
Nstate_n1 state clk state_foot vss nmos_lvt l=20n nfin=2
Nstate_n2 state_foot eval vss vss nmos_lvt l=20n nfin=2

* output inverter
Nq_n q state vss vss nmos_lvt l=20n nfin=2
Nq_p q state vdd vdd pmos_lvt l=20n nfin=2

Cw_start_eval start_eval vss {cwire}
Cw_start_eval_top start_eval_top vss {cwire}
Cw_started_b started_b vss {cwire}
Cw_started_b_foot started_b_foot vss {cwire}
Cw_started started vss {cwire}
Cw_master master vss {cwire}
Cw_master_foot master_foot vss {cwire}
Cw_master_top master_top vss {cwire}
Cw_eval eval vss {cwire}
Cw_eval_top eval_top vss {cwire}
Cw_eval_foot eval_foot vss {cwire}
Cw_state state vss {cwire}
Cw_state_foot state_foot vss {cwire}
.ends div2
