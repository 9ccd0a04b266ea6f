* Lock window input load for up_b and dn_b
* The lock window loads up and dn alone, and that left 4.8 ps of static phase offset at tt, since the pump's main
* switches on up and dn then turned later than its steering switches on up_b and dn_b. This load is the window's two
* input gates turned over (a NAND where the window has its NOR, a NOR with swapped stacks where it has its NAND), so
* each complementary input drives the same fins with the same output swing, every device type exchanged.
.subckt lockwin_load up_b dn_b vdd vss

* any high, as idle is none high
Np_any_up any up_b vdd vdd pmos_lvt l=20n nfin=1
Np_any_dn any dn_b vdd vdd pmos_lvt l=20n nfin=1
Nn_any_dn any_stack dn_b vss vss nmos_lvt l=20n nfin=1
Nn_any_up any up_b any_stack vss nmos_lvt l=20n nfin=1

* none high, as both_b is both low
Np_none_up none up_b none_up vdd pmos_lvt l=20n nfin=1
Np_none_up_foot none_up dn_b vdd vdd pmos_lvt l=20n nfin=1
Np_none_dn none dn_b none_dn vdd pmos_lvt l=20n nfin=1
Np_none_dn_foot none_dn up_b vdd vdd pmos_lvt l=20n nfin=1
Nn_none_up none up_b vss vss nmos_lvt l=20n nfin=1
Nn_none_dn none dn_b vss vss nmos_lvt l=20n nfin=1

* the window's fanout, nine gate fins on idle and two on both_b
Nn_any_load any_load any vss vss nmos_lvt l=20n nfin=5
Np_any_load any_load any vdd vdd pmos_lvt l=20n nfin=4
Nn_none_load none_load none vss vss nmos_lvt l=20n nfin=1
Np_none_load none_load none vdd vdd pmos_lvt l=20n nfin=1

* wire loads
Cw_any any vss {cwire}
Cw_any_stack any_stack vss {cwire}
Cw_none none vss {cwire}
Cw_none_up none_up vss {cwire}
Cw_none_dn none_dn vss {cwire}
Cw_any_load any_load vss {cwire}
Cw_none_load none_load vss {cwire}
.ends lockwin_load
