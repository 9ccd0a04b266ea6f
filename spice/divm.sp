* TSPC programmable counter, M = 4 to 8
.subckt divm clk reset ratio0 ratio1 ratio2 fb vdd vss

* terminal count, ratio + 3 up to 7
Nratio0_b_n ratio0_b ratio0 vss vss nmos_lvt l=20n nfin=1
Nratio0_b_p ratio0_b ratio0 vdd vdd pmos_lvt l=20n nfin=1
Nratio1_b_n ratio1_b ratio1 vss vss nmos_lvt l=20n nfin=1
Nratio1_b_p ratio1_b ratio1 vdd vdd pmos_lvt l=20n nfin=1
Nlast0_b_pa last0_b_mid ratio2 vdd vdd pmos_lvt l=20n nfin=1
Nlast0_b_pb last0_b ratio0_b last0_b_mid vdd pmos_lvt l=20n nfin=1
Nlast0_b_na last0_b ratio2 vss vss nmos_lvt l=20n nfin=1
Nlast0_b_nb last0_b ratio0_b vss vss nmos_lvt l=20n nfin=1
Nlast0_n last0 last0_b vss vss nmos_lvt l=20n nfin=1
Nlast0_p last0 last0_b vdd vdd pmos_lvt l=20n nfin=1
Nratio_xnor_hn ratio_xnor ratio1 ratio0 vss nmos_lvt l=20n nfin=1
Nratio_xnor_hp ratio_xnor ratio1_b ratio0 vdd pmos_lvt l=20n nfin=1
Nratio_xnor_ln ratio_xnor ratio1_b ratio0_b vss nmos_lvt l=20n nfin=1
Nratio_xnor_lp ratio_xnor ratio1 ratio0_b vdd pmos_lvt l=20n nfin=1
Nlast1_b_pa last1_b_mid ratio2 vdd vdd pmos_lvt l=20n nfin=1
Nlast1_b_pb last1_b ratio_xnor last1_b_mid vdd pmos_lvt l=20n nfin=1
Nlast1_b_na last1_b ratio2 vss vss nmos_lvt l=20n nfin=1
Nlast1_b_nb last1_b ratio_xnor vss vss nmos_lvt l=20n nfin=1
Nlast1_n last1 last1_b vss vss nmos_lvt l=20n nfin=1
Nlast1_p last1 last1_b vdd vdd pmos_lvt l=20n nfin=1
Nlast2_b_pa last2_b_mid1 ratio2 vdd vdd pmos_lvt l=20n nfin=1
Nlast2_b_pb last2_b_mid2 ratio1 last2_b_mid1 vdd pmos_lvt l=20n nfin=1
Nlast2_b_pc last2_b ratio0 last2_b_mid2 vdd pmos_lvt l=20n nfin=1
Nlast2_b_na last2_b ratio2 vss vss nmos_lvt l=20n nfin=1
Nlast2_b_nb last2_b ratio1 vss vss nmos_lvt l=20n nfin=1
Nlast2_b_nc last2_b ratio0 vss vss nmos_lvt l=20n nfin=1
Nlast2_n last2 last2_b vss vss nmos_lvt l=20n nfin=1
Nlast2_p last2 last2_b vdd vdd pmos_lvt l=20n nfin=1

* count bits, stored inverted
* Reset clears the count, and the first fb edge after release comes on the M-th clock edge.
* A release on a reference edge therefore keeps the lock phase.
Nmaster0_p1 master0_top d0 vdd vdd pmos_lvt l=20n nfin=1
Nmaster0_p2 master0 clk master0_top vdd pmos_lvt l=20n nfin=1
Nmaster0_n master0 d0 vss vss nmos_lvt l=20n nfin=1
Neval0_reset_p eval0_top reset vdd vdd pmos_lvt l=20n nfin=1
Neval0_p eval0 clk eval0_top vdd pmos_lvt l=20n nfin=1
Neval0_n1 eval0 master0 eval0_foot vss nmos_lvt l=20n nfin=1
Neval0_n2 eval0_foot clk vss vss nmos_lvt l=20n nfin=1
Neval0_reset_n eval0 reset vss vss nmos_lvt l=20n nfin=1
Ncount0_b_p count0_b eval0 vdd vdd pmos_lvt l=20n nfin=1
Ncount0_b_n1 count0_b clk count0_b_foot vss nmos_lvt l=20n nfin=1
Ncount0_b_n2 count0_b_foot eval0 vss vss nmos_lvt l=20n nfin=1
Ncount0_n count0 count0_b vss vss nmos_lvt l=20n nfin=1
Ncount0_p count0 count0_b vdd vdd pmos_lvt l=20n nfin=1

Nmaster1_p1 master1_top d1 vdd vdd pmos_lvt l=20n nfin=1
Nmaster1_p2 master1 clk master1_top vdd pmos_lvt l=20n nfin=1
Nmaster1_n master1 d1 vss vss nmos_lvt l=20n nfin=1
Neval1_reset_p eval1_top reset vdd vdd pmos_lvt l=20n nfin=1
Neval1_p eval1 clk eval1_top vdd pmos_lvt l=20n nfin=1
Neval1_n1 eval1 master1 eval1_foot vss nmos_lvt l=20n nfin=1
Neval1_n2 eval1_foot clk vss vss nmos_lvt l=20n nfin=1
Neval1_reset_n eval1 reset vss vss nmos_lvt l=20n nfin=1
Ncount1_b_p count1_b eval1 vdd vdd pmos_lvt l=20n nfin=1
Ncount1_b_n1 count1_b clk count1_b_foot vss nmos_lvt l=20n nfin=1
Ncount1_b_n2 count1_b_foot eval1 vss vss nmos_lvt l=20n nfin=1
Ncount1_n count1 count1_b vss vss nmos_lvt l=20n nfin=1
Ncount1_p count1 count1_b vdd vdd pmos_lvt l=20n nfin=1

Nmaster2_p1 master2_top d2 vdd vdd pmos_lvt l=20n nfin=1
Nmaster2_p2 master2 clk master2_top vdd pmos_lvt l=20n nfin=1
Nmaster2_n master2 d2 vss vss nmos_lvt l=20n nfin=1
Neval2_reset_p eval2_top reset vdd vdd pmos_lvt l=20n nfin=1
Neval2_p eval2 clk eval2_top vdd pmos_lvt l=20n nfin=1
Neval2_n1 eval2 master2 eval2_foot vss nmos_lvt l=20n nfin=1
Neval2_n2 eval2_foot clk vss vss nmos_lvt l=20n nfin=1
Neval2_reset_n eval2 reset vss vss nmos_lvt l=20n nfin=1
Ncount2_b_p count2_b eval2 vdd vdd pmos_lvt l=20n nfin=1
Ncount2_b_n1 count2_b clk count2_b_foot vss nmos_lvt l=20n nfin=1
Ncount2_b_n2 count2_b_foot eval2 vss vss nmos_lvt l=20n nfin=1
Ncount2_n count2 count2_b vss vss nmos_lvt l=20n nfin=1
Ncount2_p count2 count2_b vdd vdd pmos_lvt l=20n nfin=1

* terminal count detect
Nmatch0_hn match0 last0 count0 vss nmos_lvt l=20n nfin=1
Nmatch0_hp match0 last0_b count0 vdd pmos_lvt l=20n nfin=1
Nmatch0_ln match0 last0_b count0_b vss nmos_lvt l=20n nfin=1
Nmatch0_lp match0 last0 count0_b vdd pmos_lvt l=20n nfin=1
Nmatch1_hn match1 last1 count1 vss nmos_lvt l=20n nfin=1
Nmatch1_hp match1 last1_b count1 vdd pmos_lvt l=20n nfin=1
Nmatch1_ln match1 last1_b count1_b vss nmos_lvt l=20n nfin=1
Nmatch1_lp match1 last1 count1_b vdd pmos_lvt l=20n nfin=1
Nmatch2_hn match2 last2 count2 vss nmos_lvt l=20n nfin=1
Nmatch2_hp match2 last2_b count2 vdd pmos_lvt l=20n nfin=1
Nmatch2_ln match2 last2_b count2_b vss nmos_lvt l=20n nfin=1
Nmatch2_lp match2 last2 count2_b vdd pmos_lvt l=20n nfin=1
Nend_b_pa end_b match0 vdd vdd pmos_lvt l=20n nfin=1
Nend_b_pb end_b match1 vdd vdd pmos_lvt l=20n nfin=1
Nend_b_pc end_b match2 vdd vdd pmos_lvt l=20n nfin=1
Nend_b_na end_b match0 end_b_mid1 vss nmos_lvt l=20n nfin=2 $ 2 fins for the three-high stack
Nend_b_nb end_b_mid1 match1 end_b_mid2 vss nmos_lvt l=20n nfin=2
Nend_b_nc end_b_mid2 match2 vss vss nmos_lvt l=20n nfin=2
Nend_n end end_b vss vss nmos_lvt l=20n nfin=1
Nend_p end end_b vdd vdd pmos_lvt l=20n nfin=1

* next count, cleared after the terminal count
Nd0_pa d0_mid end vdd vdd pmos_lvt l=20n nfin=1
Nd0_pb d0 count0 d0_mid vdd pmos_lvt l=20n nfin=1
Nd0_na d0 end vss vss nmos_lvt l=20n nfin=1
Nd0_nb d0 count0 vss vss nmos_lvt l=20n nfin=1
Ncarry1_b_hn carry1_b count0 count1 vss nmos_lvt l=20n nfin=1
Ncarry1_b_hp carry1_b count0_b count1 vdd pmos_lvt l=20n nfin=1
Ncarry1_b_ln carry1_b count0_b count1_b vss nmos_lvt l=20n nfin=1
Ncarry1_b_lp carry1_b count0 count1_b vdd pmos_lvt l=20n nfin=1
Nd1_pa d1_mid end vdd vdd pmos_lvt l=20n nfin=1
Nd1_pb d1 carry1_b d1_mid vdd pmos_lvt l=20n nfin=1
Nd1_na d1 end vss vss nmos_lvt l=20n nfin=1
Nd1_nb d1 carry1_b vss vss nmos_lvt l=20n nfin=1
Nlow_pair_b_pa low_pair_b count1 vdd vdd pmos_lvt l=20n nfin=1
Nlow_pair_b_pb low_pair_b count0 vdd vdd pmos_lvt l=20n nfin=1
Nlow_pair_b_na low_pair_b count1 low_pair_b_mid vss nmos_lvt l=20n nfin=1
Nlow_pair_b_nb low_pair_b_mid count0 vss vss nmos_lvt l=20n nfin=1
Nlow_pair_n low_pair low_pair_b vss vss nmos_lvt l=20n nfin=1
Nlow_pair_p low_pair low_pair_b vdd vdd pmos_lvt l=20n nfin=1
Ncarry2_b_hn carry2_b low_pair count2 vss nmos_lvt l=20n nfin=1
Ncarry2_b_hp carry2_b low_pair_b count2 vdd pmos_lvt l=20n nfin=1
Ncarry2_b_ln carry2_b low_pair_b count2_b vss nmos_lvt l=20n nfin=1
Ncarry2_b_lp carry2_b low_pair count2_b vdd pmos_lvt l=20n nfin=1
Nd2_pa d2_mid end vdd vdd pmos_lvt l=20n nfin=1
Nd2_pb d2 carry2_b d2_mid vdd pmos_lvt l=20n nfin=1
Nd2_na d2 end vss vss nmos_lvt l=20n nfin=1
Nd2_nb d2 carry2_b vss vss nmos_lvt l=20n nfin=1

* output register
Nmaster3_p1 master3_top end vdd vdd pmos_lvt l=20n nfin=1
Nmaster3_p2 master3 clk master3_top vdd pmos_lvt l=20n nfin=1
Nmaster3_n master3 end vss vss nmos_lvt l=20n nfin=1
Neval3_reset_p eval3_top reset vdd vdd pmos_lvt l=20n nfin=1
Neval3_p eval3 clk eval3_top vdd pmos_lvt l=20n nfin=1
Neval3_n1 eval3 master3 eval3_foot vss nmos_lvt l=20n nfin=1
Neval3_n2 eval3_foot clk vss vss nmos_lvt l=20n nfin=1
Neval3_reset_n eval3 reset vss vss nmos_lvt l=20n nfin=1
Nmaster3_b_n master3_b master3 vss vss nmos_lvt l=20n nfin=1
Nmaster3_b_p master3_b master3 vdd vdd pmos_lvt l=20n nfin=1
* fb_b may fall only where the sampled count has ended (master3_b high). eval3 is precharged high when clk rises,
* so without the third device fb_b was pulled down until eval3 fell, a runt on fb at every clk edge.
* master3_b sits at the foot, so fb_b shares no charge with a low node when clk rises.
Nfb_b_p fb_b eval3 vdd vdd pmos_lvt l=20n nfin=1
Nfb_b_n1 fb_b clk fb_b_foot vss nmos_lvt l=20n nfin=1
Nfb_b_n2 fb_b_foot eval3 fb_b_mid vss nmos_lvt l=20n nfin=1
Nfb_b_n3 fb_b_mid master3_b vss vss nmos_lvt l=20n nfin=2
Nfb_n fb fb_b vss vss nmos_lvt l=20n nfin=2 $ drives the PFD input and its wire
Nfb_p fb fb_b vdd vdd pmos_lvt l=20n nfin=2

Cw_carry1_b carry1_b vss {cwire}
Cw_carry2_b carry2_b vss {cwire}
Cw_count0 count0 vss {cwire}
Cw_count0_b count0_b vss {cwire}
Cw_count0_b_foot count0_b_foot vss {cwire}
Cw_count1 count1 vss {cwire}
Cw_count1_b count1_b vss {cwire}
Cw_count1_b_foot count1_b_foot vss {cwire}
Cw_count2 count2 vss {cwire}
Cw_count2_b count2_b vss {cwire}
Cw_count2_b_foot count2_b_foot vss {cwire}
Cw_d0 d0 vss {cwire}
Cw_d0_mid d0_mid vss {cwire}
Cw_d1 d1 vss {cwire}
Cw_d1_mid d1_mid vss {cwire}
Cw_d2 d2 vss {cwire}
Cw_d2_mid d2_mid vss {cwire}
Cw_e0 eval0 vss {cwire}
Cw_e0_foot eval0_foot vss {cwire}
Cw_e0_top eval0_top vss {cwire}
Cw_e1 eval1 vss {cwire}
Cw_e1_foot eval1_foot vss {cwire}
Cw_e1_top eval1_top vss {cwire}
Cw_e2 eval2 vss {cwire}
Cw_e2_foot eval2_foot vss {cwire}
Cw_e2_top eval2_top vss {cwire}
Cw_e3 eval3 vss {cwire}
Cw_e3_foot eval3_foot vss {cwire}
Cw_e3_top eval3_top vss {cwire}
Cw_end end vss {cwire}
Cw_end_b end_b vss {cwire}
Cw_end_b_mid1 end_b_mid1 vss {cwire}
Cw_end_b_mid2 end_b_mid2 vss {cwire}
Cw_fb_b fb_b vss {cwire}
Cw_fb_b_foot fb_b_foot vss {cwire}
Cw_fb_b_mid fb_b_mid vss {cwire}
Cw_last0 last0 vss {cwire}
Cw_last0_b last0_b vss {cwire}
Cw_last0_b_mid last0_b_mid vss {cwire}
Cw_last1 last1 vss {cwire}
Cw_last1_b last1_b vss {cwire}
Cw_last1_b_mid last1_b_mid vss {cwire}
Cw_last2 last2 vss {cwire}
Cw_last2_b last2_b vss {cwire}
Cw_last2_b_mid1 last2_b_mid1 vss {cwire}
Cw_last2_b_mid2 last2_b_mid2 vss {cwire}
Cw_low_pair low_pair vss {cwire}
Cw_low_pair_b low_pair_b vss {cwire}
Cw_low_pair_b_mid low_pair_b_mid vss {cwire}
Cw_m0 master0 vss {cwire}
Cw_m0_top master0_top vss {cwire}
Cw_m1 master1 vss {cwire}
Cw_m1_top master1_top vss {cwire}
Cw_m2 master2 vss {cwire}
Cw_m2_top master2_top vss {cwire}
Cw_m3 master3 vss {cwire}
Cw_m3_top master3_top vss {cwire}
Cw_m3_b master3_b vss {cwire}
Cw_match0 match0 vss {cwire}
Cw_match1 match1 vss {cwire}
Cw_match2 match2 vss {cwire}
Cw_ratio0_b ratio0_b vss {cwire}
Cw_ratio1_b ratio1_b vss {cwire}
Cw_ratio_xnor ratio_xnor vss {cwire}
.ends divm
