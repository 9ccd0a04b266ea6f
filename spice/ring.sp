* baize-clock three-stage differential ring with band banks
.subckt ring out_p out_n vbp vbn band0 band1 band2 run vdd vss

* stages, one crossed connection
xstage1 out_n out_p mid1_p mid1_n vbp vbn_ring vdd vss delay_cell
xstage2 mid1_p mid1_n mid2_p mid2_n vbp vbn_ring vdd vss delay_cell
xstage3 mid2_p mid2_n out_p out_n vbp vbn_ring vdd vss delay_cell

* band banks
xbank_out_p out_p band0 band1 band2 vdd vss band_bank
xbank_out_n out_n band0 band1 band2 vdd vss band_bank
xbank_mid1_p mid1_p band0 band1 band2 vdd vss band_bank
xbank_mid1_n mid1_n band0 band1 band2 vdd vss band_bank
xbank_mid2_p mid2_p band0 band1 band2 vdd vss band_bank
xbank_mid2_n mid2_n band0 band1 band2 vdd vss band_bank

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
.ends ring
