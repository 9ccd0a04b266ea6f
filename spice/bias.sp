* baize-clock replica-feedback bias generator
.subckt bias vctrl vbp vbn vdd vss

* amplifier reference
* The amplifier takes its current from this resistor, not from vbn, so the loop
* has no zero-current state and needs no separate start-up circuit.
Nref1 ref ref ref_mid vdd pmos_lvt l=20n nfin=2
Nref2 ref_mid ref vdd vdd pmos_lvt l=20n nfin=2
Rref ref vss {30k*rscale}

* amplifier input pair
* Slow-corner thresholds leave little room at vctrl = 0.1 V, so the pair and its
* loads are wide slvt devices held in weak inversion.
Namp_tail1 amp_tail ref amp_tail_mid vdd pmos_lvt l=20n nfin=4
Namp_tail2 amp_tail_mid ref vdd vdd pmos_lvt l=20n nfin=4
Namp_in_replica sense_replica replica amp_tail vdd pmos_slvt l=20n nfin=8
Namp_in_ctrl sense_ctrl vctrl amp_tail vdd pmos_slvt l=20n nfin=8
Namp_load_replica sense_replica sense_replica vss vss nmos_slvt l=20n nfin=16
Namp_load_ctrl sense_ctrl sense_ctrl vss vss nmos_slvt l=20n nfin=16

* amplifier output
Namp_sink vbn sense_replica vss vss nmos_slvt l=20n nfin=64 $ 4x the input branch, for a 50 ns start
Namp_fold fold sense_ctrl vss vss nmos_slvt l=20n nfin=64
Namp_fold_diode1 fold fold fold_mid vdd pmos_lvt l=20n nfin=8
Namp_fold_diode2 fold_mid fold vdd vdd pmos_lvt l=20n nfin=8
Namp_source1 vbn fold source_mid vdd pmos_lvt l=20n nfin=8
Namp_source2 source_mid fold vdd vdd pmos_lvt l=20n nfin=8
Cvbn vbn vss {200f*cscale} $ dominant pole of the replica loop

* replica half-stage, swings to vctrl
* Both replicas are half a delay_cell side in every device, to halve their current.
Nrep_diode1 replica replica rep_diode vdd pmos_slvt l=20n nfin=10
Nrep_diode2 rep_diode replica vdd vdd pmos_slvt l=20n nfin=10
Nrep_bias1 replica vctrl rep_bias vdd pmos_slvt l=20n nfin=10
Nrep_bias2 rep_bias vctrl vdd vdd pmos_slvt l=20n nfin=10
Nrep_pair replica vdd rep_tail vss nmos_slvt l=20n nfin=32
Nrep_tail1 rep_tail vbn rep_tail_mid vss nmos_lvt l=20n nfin=96
Nrep_tail2 rep_tail_mid vbn vss vss nmos_lvt l=20n nfin=96

* replica half-stage, drives vbp
Nout_diode1 vbp vbp out_diode vdd pmos_slvt l=20n nfin=10
Nout_diode2 out_diode vbp vdd vdd pmos_slvt l=20n nfin=10
Nout_bias1 vbp vbp out_bias vdd pmos_slvt l=20n nfin=10
Nout_bias2 out_bias vbp vdd vdd pmos_slvt l=20n nfin=10
Nout_pair vbp vdd out_tail vss nmos_slvt l=20n nfin=32
Nout_tail1 out_tail vbn out_tail_mid vss nmos_lvt l=20n nfin=96
Nout_tail2 out_tail_mid vbn vss vss nmos_lvt l=20n nfin=96

* third pole
* The proportional pump's pulse lands on vbp. Without this capacitor its 1/gm of
* 783 ohm and 18.5 fF turned each pulse into a 0.13 V spike that the ring answered
* nonlinearly, faster instead of slower, and the transistor loop drifted away.
* With 1 pF a 200 ps error still gave an 81 mV spike at ff, past the 30 mV over
* which the ring slows as vbp rises, and the loop at ff made no correction for five
* cycles. 2 pF halves the spike and puts the pole at 94 MHz (tt) and 51 MHz (ss), from
* the 1/gm that the model bench fits: 843 ohm at tt and 1288 ohm at ss.
* It returns to VDD, as vbp biases PMOS loads whose sources sit on VDD, so VDD - vbp holds through
* supply noise.
Cvbp vbp vdd {2p*cscale} $ third pole at 94 MHz at tt, over 3 times the loop bandwidth (24 to 29 MHz)

* wire loads
Cw_ref ref vss {cwire}
Cw_ref_mid ref_mid vss {cwire}
Cw_amp_tail amp_tail vss {cwire}
Cw_amp_tail_mid amp_tail_mid vss {cwire}
Cw_sense_replica sense_replica vss {cwire}
Cw_sense_ctrl sense_ctrl vss {cwire}
Cw_fold fold vss {cwire}
Cw_fold_mid fold_mid vss {cwire}
Cw_source_mid source_mid vss {cwire}
Cw_replica replica vss {cwire}
Cw_rep_diode rep_diode vss {cwire}
Cw_rep_bias rep_bias vss {cwire}
Cw_rep_tail rep_tail vss {cwire}
Cw_rep_tail_mid rep_tail_mid vss {cwire}
Cw_out_diode out_diode vss {cwire}
Cw_out_bias out_bias vss {cwire}
Cw_out_tail out_tail vss {cwire}
Cw_out_tail_mid out_tail_mid vss {cwire}
.ends bias
