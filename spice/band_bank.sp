* baize-clock band bank: base load and seven switched slices on one ring node
.subckt band_bank node band0 band1 band2 keep1 keep2 keep3 keep4 keep5 keep6 keep7 vdd vss

* fixed load
Cbase node vss {20f*cscale} $ sets the fastest band, 7 GHz or more at ss

* geometric slices, ratio 1.2 per band
* Each slice returns to ground through a series-parallel switch network that
* conducts exactly when band >= k, so the network itself is the thermometer decode.
* Every on path is about 300 ohms, which keeps omega*R*C under 0.15 at the fastest
* band that uses the slice. A weaker switch leaves the slice lossy, and the ring
* then speeds up as its swing collapses instead of slowing down.
Cslice1 node plate1 {7.2f*cscale}
Nslice1_b0 plate1 band0 vss vss nmos_lvt l=20n nfin=15
Nslice1_b1 plate1 band1 vss vss nmos_lvt l=20n nfin=15
Nslice1_b2 plate1 band2 vss vss nmos_lvt l=20n nfin=15

Cslice2 node plate2 {8.6f*cscale}
Nslice2_b1 plate2 band1 vss vss nmos_lvt l=20n nfin=15
Nslice2_b2 plate2 band2 vss vss nmos_lvt l=20n nfin=15

Cslice3 node plate3 {10.4f*cscale}
Nslice3_b2 plate3 band2 vss vss nmos_lvt l=20n nfin=15
Nslice3_b1 plate3 band1 stack3 vss nmos_lvt l=20n nfin=30
Nslice3_b0 stack3 band0 vss vss nmos_lvt l=20n nfin=30

Cslice4 node plate4 {12.4f*cscale}
Nslice4_b2 plate4 band2 vss vss nmos_lvt l=20n nfin=15

Cslice5 node plate5 {14.9f*cscale}
Nslice5_b2 plate5 band2 stack5 vss nmos_lvt l=20n nfin=30
Nslice5_b1 stack5 band1 vss vss nmos_lvt l=20n nfin=30
Nslice5_b0 stack5 band0 vss vss nmos_lvt l=20n nfin=30

Cslice6 node plate6 {17.9f*cscale}
Nslice6_b2 plate6 band2 stack6 vss nmos_lvt l=20n nfin=30
Nslice6_b1 stack6 band1 vss vss nmos_lvt l=20n nfin=30

Cslice7 node plate7 {21.5f*cscale}
Nslice7_b2 plate7 band2 stack7a vss nmos_lvt l=20n nfin=45
Nslice7_b1 stack7a band1 stack7b vss nmos_lvt l=20n nfin=45
Nslice7_b0 stack7b band0 vss vss nmos_lvt l=20n nfin=45

* plate keepers
* An off plate must stay above ground. When the ring starts, its nodes fall about
* 0.25 V from the stopped state, and a plate coupled below ground turns its off
* switch on, which showed as a frequency drift of 2% over 5 ns. Each keeper holds
* its off plate at VDD, far above that dip. It returns to its slice's keep level
* from the ring's decode, which is low while the slice is on, so no keeper
* carries current in either state. Returned to VDD they drew 7 uA for each on
* slice, running or stopped.
Rkeep1 plate1 keep1 {100k*rscale} $ 100k: well above the off plate's junction impedance, and a 2.5 ns recovery
Rkeep2 plate2 keep2 {100k*rscale}
Rkeep3 plate3 keep3 {100k*rscale}
Rkeep4 plate4 keep4 {100k*rscale}
Rkeep5 plate5 keep5 {100k*rscale}
Rkeep6 plate6 keep6 {100k*rscale}
Rkeep7 plate7 keep7 {100k*rscale}

* wire loads
Cw_plate1 plate1 vss {cwire}
Cw_plate2 plate2 vss {cwire}
Cw_plate3 plate3 vss {cwire}
Cw_plate4 plate4 vss {cwire}
Cw_plate5 plate5 vss {cwire}
Cw_plate6 plate6 vss {cwire}
Cw_plate7 plate7 vss {cwire}
Cw_stack3 stack3 vss {cwire}
Cw_stack5 stack5 vss {cwire}
Cw_stack6 stack6 vss {cwire}
Cw_stack7a stack7a vss {cwire}
Cw_stack7b stack7b vss {cwire}
.ends band_bank
