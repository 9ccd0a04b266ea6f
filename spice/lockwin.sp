* Lock window, one pulse-width discriminator for UP and DN
.subckt lockwin up dn early vdd vss

* idle and busy
Nn_idle_up idle up vss vss nmos_lvt l=20n nfin=1
Nn_idle_dn idle dn vss vss nmos_lvt l=20n nfin=1
Np_idle_dn idle_stack dn vdd vdd pmos_lvt l=20n nfin=1
Np_idle_up idle up idle_stack vdd pmos_lvt l=20n nfin=1
Nn_busy busy idle vss vss nmos_lvt l=20n nfin=1
Np_busy busy idle vdd vdd pmos_lvt l=20n nfin=1

* both high, delayed
* The NAND pull-down is two stacks in swapped order, so the delay does not depend on which input came first.
Nn_both_up both_b up both_up vss nmos_lvt l=20n nfin=1
Nn_both_up_foot both_up dn vss vss nmos_lvt l=20n nfin=1
Nn_both_dn both_b dn both_dn vss nmos_lvt l=20n nfin=1
Nn_both_dn_foot both_dn up vss vss nmos_lvt l=20n nfin=1
Np_both_up both_b up vdd vdd pmos_lvt l=20n nfin=1
Np_both_dn both_b dn vdd vdd pmos_lvt l=20n nfin=1
Nn_stop stop both_b vss vss nmos_lvt l=20n nfin=1
Np_stop stop both_b vdd vdd pmos_lvt l=20n nfin=1
* The stop delay grows faster than the ramp time from ff to ss, because it is a device driving a {cscale} capacitor.
* Subtracting it from the ramp time holds the window over the corners.
Cstop stop vss {1.5f*cscale} $ trimmed with the ramp capacitor against the corner spread

* ramp
* The ramp charges from the first edge until the delayed stop and then floats, so the verdict does not depend on the
* PFD reset width. The switches sit on the ramp side of the resistor to avoid charge sharing after the stop.
* The ramp's capacitance is a PMOS gate, so the wire loads on its nodes are a small part of it. Its time then
* follows the switches, which slow with the devices as the stop delay does, and that also holds the window with ss
* devices at -40 C, where a ramp through a 60 kohm resistor into its wire loads was slow and the stop was fast.
Rramp vdd ramp_top {3k*rscale}
Np_charge ramp_mid idle ramp_top vdd pmos_lvt l=20n nfin=2
Np_charge_stop ramp stop ramp_mid vdd pmos_lvt l=20n nfin=2
Np_ramp_cap vdd ramp vdd vdd pmos_lvt l=20n nfin=47 $ inverted over the whole ramp, sets the threshold
Nn_clear ramp idle vss vss nmos_lvt l=20n nfin=1
Nn_sense sense ramp vss vss nmos_lvt l=20n nfin=4 $ gate load of the ramp, low trip point
Np_sense sense ramp vdd vdd pmos_lvt l=20n nfin=2

* verdict latch, open while busy
Nn_pass sense busy hold vss nmos_lvt l=20n nfin=1
Np_pass sense idle hold vdd pmos_lvt l=20n nfin=1
Nn_verdict verdict hold vss vss nmos_lvt l=20n nfin=1
Np_verdict verdict hold vdd vdd pmos_lvt l=20n nfin=1
Nn_keep keep verdict vss vss nmos_lvt l=20n nfin=1
Np_keep keep verdict vdd vdd pmos_lvt l=20n nfin=1
Nn_loop keep idle hold vss nmos_lvt l=20n nfin=1
Np_loop keep busy hold vdd pmos_lvt l=20n nfin=1

* output latch, open while idle
* The verdict latch follows the ramp during a comparison. This second latch keeps early steady until the comparison ends.
Nn_copy verdict idle copy vss nmos_lvt l=20n nfin=1
Np_copy verdict busy copy vdd pmos_lvt l=20n nfin=1
Nn_copy_b copy_b copy vss vss nmos_lvt l=20n nfin=1
Np_copy_b copy_b copy vdd vdd pmos_lvt l=20n nfin=1
Nn_early early copy_b vss vss nmos_lvt l=20n nfin=1
Np_early early copy_b vdd vdd pmos_lvt l=20n nfin=1
Nn_copy_loop early busy copy vss nmos_lvt l=20n nfin=1
Np_copy_loop early idle copy vdd pmos_lvt l=20n nfin=1

* wire loads
Cw_idle idle vss {cwire}
Cw_idle_stack idle_stack vss {cwire}
Cw_busy busy vss {cwire}
Cw_both_b both_b vss {cwire}
Cw_both_up both_up vss {cwire}
Cw_both_dn both_dn vss {cwire}
Cw_stop stop vss {cwire}
Cw_ramp_top ramp_top vss {cwire}
Cw_ramp_mid ramp_mid vss {cwire}
Cw_ramp ramp vss {cwire}
Cw_sense sense vss {cwire}
Cw_hold hold vss {cwire}
Cw_keep keep vss {cwire}
Cw_verdict verdict vss {cwire}
Cw_copy copy vss {cwire}
Cw_copy_b copy_b vss {cwire}
.ends lockwin
