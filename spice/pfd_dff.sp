* PFD flip-flop, branch-based with D tied high
.subckt pfd_dff clk reset q vdd vss

* precharge branch
Np_reset top reset vdd vdd pmos_lvt l=20n nfin=2
Np_clk x clk top vdd pmos_lvt l=20n nfin=2
Nn_reset x reset vss vss nmos_lvt l=20n nfin=4 $ x must fall fast, it starts the reset of q

* evaluate branch
* After a set, y floats low while clk is low. That lasts at most one fb period, and hold makes every node static in standby.
Np_x y x vdd vdd pmos_lvt l=20n nfin=4 $ ends the reset pulse, wide against its wire load
Nn_x y x mid vss nmos_lvt l=20n nfin=2
Nn_clk mid clk vss vss nmos_lvt l=20n nfin=2

* output
Nn_q q y vss vss nmos_lvt l=20n nfin=2
Np_q q y vdd vdd pmos_lvt l=20n nfin=2

* wire loads
Cw_top top vss {cwire}
Cw_x x vss {cwire}
Cw_y y vss {cwire}
Cw_mid mid vss {cwire}
.ends pfd_dff
