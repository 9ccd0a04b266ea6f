* baize-clock three-stage differential ring with band banks
.subckt ring out_p out_n vbp vbn band0 band1 band2 run vdd vss

* stages, one crossed connection
xstage1 out_n out_p mid1_p mid1_n vbp vbn_ring vdd vss delay_cell
xstage2 mid1_p mid1_n mid2_p mid2_n vbp vbn_ring vdd vss delay_cell
xstage3 mid2_p mid2_n out_p out_n vbp vbn_ring vdd vss delay_cell

* band banks
xbank_out_p out_p band0 band1 band2 keep1 keep2 keep3 keep4 keep5 keep6 keep7 vdd vss band_bank
xbank_out_n out_n band0 band1 band2 keep1 keep2 keep3 keep4 keep5 keep6 keep7 vdd vss band_bank
xbank_mid1_p mid1_p band0 band1 band2 keep1 keep2 keep3 keep4 keep5 keep6 keep7 vdd vss band_bank
xbank_mid1_n mid1_n band0 band1 band2 keep1 keep2 keep3 keep4 keep5 keep6 keep7 vdd vss band_bank
xbank_mid2_p mid2_p band0 band1 band2 keep1 keep2 keep3 keep4 keep5 keep6 keep7 vdd vss band_bank
xbank_mid2_n mid2_n band0 band1 band2 keep1 keep2 keep3 keep4 keep5 keep6 keep7 vdd vss band_bank

* keeper levels
* keepK is high exactly while slice K is off, the complement of its switch network.
* When the ring starts, the off plates of all six banks recover through one keep
* line, so every pull-up has 8 fins (2.4 kohm for three in series). With one-fin
* stacks the drift after a restart took 1.26 ns to decay instead of 0.80 (ff,
* band 4, 125 C).
Nkeep1_p1 keep1_a band0 vdd vdd pmos_lvt l=20n nfin=8
Nkeep1_p2 keep1_b band1 keep1_a vdd pmos_lvt l=20n nfin=8
Nkeep1_p3 keep1 band2 keep1_b vdd pmos_lvt l=20n nfin=8
Nkeep1_n0 keep1 band0 vss vss nmos_lvt l=20n nfin=1
Nkeep1_n1 keep1 band1 vss vss nmos_lvt l=20n nfin=1
Nkeep1_n2 keep1 band2 vss vss nmos_lvt l=20n nfin=1

Nkeep2_p1 keep2_a band1 vdd vdd pmos_lvt l=20n nfin=8
Nkeep2_p2 keep2 band2 keep2_a vdd pmos_lvt l=20n nfin=8
Nkeep2_n1 keep2 band1 vss vss nmos_lvt l=20n nfin=1
Nkeep2_n2 keep2 band2 vss vss nmos_lvt l=20n nfin=1

Nkeep3_p0 keep3_a band0 vdd vdd pmos_lvt l=20n nfin=8
Nkeep3_p1 keep3_a band1 vdd vdd pmos_lvt l=20n nfin=8
Nkeep3_p2 keep3 band2 keep3_a vdd pmos_lvt l=20n nfin=8
Nkeep3_n2 keep3 band2 vss vss nmos_lvt l=20n nfin=1
Nkeep3_n1 keep3 band1 keep3_b vss nmos_lvt l=20n nfin=1
Nkeep3_n0 keep3_b band0 vss vss nmos_lvt l=20n nfin=1

Nkeep4_p keep4 band2 vdd vdd pmos_lvt l=20n nfin=8
Nkeep4_n keep4 band2 vss vss nmos_lvt l=20n nfin=1

Nkeep5_p2 keep5 band2 vdd vdd pmos_lvt l=20n nfin=8
Nkeep5_p1 keep5_a band1 vdd vdd pmos_lvt l=20n nfin=8
Nkeep5_p0 keep5 band0 keep5_a vdd pmos_lvt l=20n nfin=8
Nkeep5_n2 keep5 band2 keep5_b vss nmos_lvt l=20n nfin=1
Nkeep5_n1 keep5_b band1 vss vss nmos_lvt l=20n nfin=1
Nkeep5_n0 keep5_b band0 vss vss nmos_lvt l=20n nfin=1

Nkeep6_p2 keep6 band2 vdd vdd pmos_lvt l=20n nfin=8
Nkeep6_p1 keep6 band1 vdd vdd pmos_lvt l=20n nfin=8
Nkeep6_n2 keep6 band2 keep6_a vss nmos_lvt l=20n nfin=1
Nkeep6_n1 keep6_a band1 vss vss nmos_lvt l=20n nfin=1

Nkeep7_p2 keep7 band2 vdd vdd pmos_lvt l=20n nfin=8
Nkeep7_p1 keep7 band1 vdd vdd pmos_lvt l=20n nfin=8
Nkeep7_p0 keep7 band0 vdd vdd pmos_lvt l=20n nfin=8
Nkeep7_n2 keep7 band2 keep7_a vss nmos_lvt l=20n nfin=1
Nkeep7_n1 keep7_a band1 keep7_b vss nmos_lvt l=20n nfin=1
Nkeep7_n0 keep7_b band0 vss vss nmos_lvt l=20n nfin=1

* run control
Nrun_inv_n run_b run vss vss nmos_rvt l=20n nfin=1
Nrun_inv_p run_b run vdd vdd pmos_rvt l=20n nfin=1
Ngate_n vbn_ring run vbn vss nmos_lvt l=20n nfin=4
Ngate_p vbn_ring run_b vbn vdd pmos_lvt l=20n nfin=4
Ntail_off vbn_ring run_b vss vss nmos_lvt l=20n nfin=2

* stop state
* With the tails off every node drifts to VDD. A small sink pulls out_n a few hundred
* millivolts under out_p instead of to ground, because a grounded node would draw
* about I_D through its symmetric load for the whole standby.
Nforce out_n run_b vss vss nmos_rvt l=20n nfin=1

* wire loads
Cw_mid1_p mid1_p vss {cwire}
Cw_mid1_n mid1_n vss {cwire}
Cw_mid2_p mid2_p vss {cwire}
Cw_mid2_n mid2_n vss {cwire}
Cw_vbn_ring vbn_ring vss {cwire}
Cw_run_b run_b vss {cwire}
Cw_keep1 keep1 vss {cwire}
Cw_keep1_a keep1_a vss {cwire}
Cw_keep1_b keep1_b vss {cwire}
Cw_keep2 keep2 vss {cwire}
Cw_keep2_a keep2_a vss {cwire}
Cw_keep3 keep3 vss {cwire}
Cw_keep3_a keep3_a vss {cwire}
Cw_keep3_b keep3_b vss {cwire}
Cw_keep4 keep4 vss {cwire}
Cw_keep5 keep5 vss {cwire}
Cw_keep5_a keep5_a vss {cwire}
Cw_keep5_b keep5_b vss {cwire}
Cw_keep6 keep6 vss {cwire}
Cw_keep6_a keep6_a vss {cwire}
Cw_keep7 keep7 vss {cwire}
Cw_keep7_a keep7_a vss {cwire}
Cw_keep7_b keep7_b vss {cwire}
.ends ring
