* baize-clock preset tap: holds vctrl near the window centre during band search
.subckt preset_tap vctrl preset vdd vss

* divider, powered only while preset is high
* C1 returns to VDD, so at power-up it holds vctrl at VDD and the tap must pull it down. 2 kohm in all brings C1
* (36 pF at ss) within 2 mV of the tap 174 ns after a 10 ns supply ramp at ss (114 ns at tt, 69 ns at ff,
* bench/preset_tap.sp), ahead of the dividers' release for the first band count 185 ns after power-up, and draws
* 0.34 mA during calibration alone.
Rtap_top head tap {1.41k*rscale}
Rtap_bottom tap foot {0.63k*rscale}
Nhead head preset_b vdd vdd pmos_rvt l=20n nfin=64 $ rvt: its leakage lifts the idle tap less; 64 fins: see the foot
Nfoot foot preset vss vss nmos_rvt l=20n nfin=64 $ 64 fins: with the head, the tap sits at 0.224 V at tt against the resistors' 0.216 V

* pass switch
* NMOS alone. A PMOS pass sees the idle tap near VDD on its source and its gate at VDD, so it leaked
* 10 to 40 nA into vctrl at 125 C, and it barely conducts at the 0.2 V tap anyway.
Npass vctrl preset tap vss nmos_lvt l=20n nfin=64 $ 0.3 nA off at 125 C; 64 fins for the settling above

* preset inverter
Ninv_n preset_b preset vss vss nmos_lvt l=20n nfin=2
Ninv_p preset_b preset vdd vdd pmos_lvt l=20n nfin=2

* wire loads
Cw_head head vss {cwire}
Cw_tap tap vss {cwire}
Cw_foot foot vss {cwire}
Cw_preset_b preset_b vss {cwire}
.ends preset_tap
