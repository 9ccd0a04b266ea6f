* vctrl drift with the pump isolated
.include "../spice/pump.sp"
.include "../spice/c1.sp"
.include "../spice/bias.sp"
.options method=trap reltol=1e-5 chgtol=1e-18

* supply and held pump inputs
* The PFD holds both outputs low in standby, so the switches see static levels.
.param vc0=0.225 iso=1
Vsupply vdd 0 {vdd}
Vup up 0 0
Vupb up_b 0 {vdd}
Vdn dn 0 0
Vdnb dn_b 0 {vdd}
Vcode0 code0 0 {vdd}
Vcode1 code1 0 {vdd}
Vcode2 code2 0 {vdd}
Visolate isolate 0 {vdd*iso}

xpump up up_b dn dn_b vbn code0 code1 code2 vctrl vbp isolate vdd 0 pump
xc1 vctrl vdd c1
xbias vctrl vbp vbn vdd 0 bias

.ic v(vctrl)={vc0}

.control
* isolated, then connected, each for 1 us after 20 ns of settling
foreach state 1 0
  alterparam iso = $state
  reset
  tran 100p 1.02u
  meas tran v_start find v(vctrl) at=20n
  meas tran v_end find v(vctrl) at=1.02u
  meas tran vbn_start find v(vbn) at=20n
  meas tran vbn_end find v(vbn) at=1.02u
  let drift_mv = 1e3*(v_end - v_start)
  let vbn_drift_mv = 1e3*(vbn_end - vbn_start)
  if $state = 1
    echo "isolated_drift_mv = $&drift_mv"
    echo "isolated_vbn_drift_mv = $&vbn_drift_mv"
  else
    echo "connected_drift_mv = $&drift_mv"
    echo "connected_vbn_drift_mv = $&vbn_drift_mv"
  end
end
quit
.endc
.end
