* baize-clock self-biased charge pump, integral and proportional
.subckt pump up up_b dn dn_b vbn code0 code1 code2 vctrl vbp isolate vdd vss

* switch drivers
* Each PFD output passes two inverters of the same size, so the four paths have the
* same stages. The up and dn drives carry the integral and proportional switches
* (122 fins), and up_b and dn_b the steering switches and dummies (109 fins).
Nup_in_n up_mid up vss vss nmos_lvt l=20n nfin=4 $ the PFD sees 8 fins instead of 40 to 56
Nup_in_p up_mid up vdd vdd pmos_lvt l=20n nfin=4
Nup_out_n up_drive up_mid vss vss nmos_lvt l=20n nfin=20 $ fanout of 6 into the switch gates, 5 from the 4-fin stage
Nup_out_p up_drive up_mid vdd vdd pmos_lvt l=20n nfin=20
Nup_b_in_n up_b_mid up_b vss vss nmos_lvt l=20n nfin=4
Nup_b_in_p up_b_mid up_b vdd vdd pmos_lvt l=20n nfin=4
Nup_b_out_n up_b_drive up_b_mid vss vss nmos_lvt l=20n nfin=20
Nup_b_out_p up_b_drive up_b_mid vdd vdd pmos_lvt l=20n nfin=20
Ndn_in_n dn_mid dn vss vss nmos_lvt l=20n nfin=4
Ndn_in_p dn_mid dn vdd vdd pmos_lvt l=20n nfin=4
Ndn_out_n dn_drive dn_mid vss vss nmos_lvt l=20n nfin=20
Ndn_out_p dn_drive dn_mid vdd vdd pmos_lvt l=20n nfin=20
Ndn_b_in_n dn_b_mid dn_b vss vss nmos_lvt l=20n nfin=4
Ndn_b_in_p dn_b_mid dn_b vdd vdd pmos_lvt l=20n nfin=4
Ndn_b_out_n dn_b_drive dn_b_mid vss vss nmos_lvt l=20n nfin=20
Ndn_b_out_p dn_b_drive dn_b_mid vdd vdd pmos_lvt l=20n nfin=20

* code select
* A slice is turned off at its current-source gates, so no series device takes
* headroom from the sinks at the window bottom. An unselected slice is also cut
* from vctrl like the whole pump in standby, because its switches keep toggling
* and the charge they stir must go to the vctrl copy instead of C1.

* code0
Ncode0_inv_n code0_b code0 vss vss nmos_lvt l=20n nfin=1
Ncode0_inv_p code0_b code0 vdd vdd pmos_lvt l=20n nfin=1
Nsink_pass0_n sink_gate0 code0 vnb vss nmos_lvt l=20n nfin=1
Nsink_pass0_p sink_gate0 code0_b vnb vdd pmos_lvt l=20n nfin=1
Nsink_off0 sink_gate0 code0_b vss vss nmos_lvt l=20n nfin=1
Nsource_pass0_n source_gate0 code0 vpb vss nmos_lvt l=20n nfin=1
Nsource_pass0_p source_gate0 code0_b vpb vdd pmos_lvt l=20n nfin=1
Nsource_off0 source_gate0 code0 vdd vdd pmos_lvt l=20n nfin=1
Nenable0_code enable0_b code0 enable0_stack vss nmos_lvt l=20n nfin=2
Nenable0_iso enable0_stack isolate_b vss vss nmos_lvt l=20n nfin=2
Nenable0_code_p enable0_b code0 vdd vdd pmos_lvt l=20n nfin=1
Nenable0_iso_p enable0_b isolate_b vdd vdd pmos_lvt l=20n nfin=1
Nenable0_inv_n enable0 enable0_b vss vss nmos_lvt l=20n nfin=2
Nenable0_inv_p enable0 enable0_b vdd vdd pmos_lvt l=20n nfin=2

* code1
Ncode1_inv_n code1_b code1 vss vss nmos_lvt l=20n nfin=1
Ncode1_inv_p code1_b code1 vdd vdd pmos_lvt l=20n nfin=1
Nsink_pass1_n sink_gate1 code1 vnb vss nmos_lvt l=20n nfin=1
Nsink_pass1_p sink_gate1 code1_b vnb vdd pmos_lvt l=20n nfin=1
Nsink_off1 sink_gate1 code1_b vss vss nmos_lvt l=20n nfin=1
Nsource_pass1_n source_gate1 code1 vpb vss nmos_lvt l=20n nfin=1
Nsource_pass1_p source_gate1 code1_b vpb vdd pmos_lvt l=20n nfin=1
Nsource_off1 source_gate1 code1 vdd vdd pmos_lvt l=20n nfin=1
Nenable1_code enable1_b code1 enable1_stack vss nmos_lvt l=20n nfin=2
Nenable1_iso enable1_stack isolate_b vss vss nmos_lvt l=20n nfin=2
Nenable1_code_p enable1_b code1 vdd vdd pmos_lvt l=20n nfin=1
Nenable1_iso_p enable1_b isolate_b vdd vdd pmos_lvt l=20n nfin=1
Nenable1_inv_n enable1 enable1_b vss vss nmos_lvt l=20n nfin=2
Nenable1_inv_p enable1 enable1_b vdd vdd pmos_lvt l=20n nfin=2

* code2
Ncode2_inv_n code2_b code2 vss vss nmos_lvt l=20n nfin=1
Ncode2_inv_p code2_b code2 vdd vdd pmos_lvt l=20n nfin=1
Nsink_pass2_n sink_gate2 code2 vnb vss nmos_lvt l=20n nfin=1
Nsink_pass2_p sink_gate2 code2_b vnb vdd pmos_lvt l=20n nfin=1
Nsink_off2 sink_gate2 code2_b vss vss nmos_lvt l=20n nfin=1
Nsource_pass2_n source_gate2 code2 vpb vss nmos_lvt l=20n nfin=1
Nsource_pass2_p source_gate2 code2_b vpb vdd pmos_lvt l=20n nfin=1
Nsource_off2 source_gate2 code2 vdd vdd pmos_lvt l=20n nfin=1
Nenable2_code enable2_b code2 enable2_stack vss nmos_lvt l=20n nfin=2
Nenable2_iso enable2_stack isolate_b vss vss nmos_lvt l=20n nfin=2
Nenable2_code_p enable2_b code2 vdd vdd pmos_lvt l=20n nfin=1
Nenable2_iso_p enable2_b isolate_b vdd vdd pmos_lvt l=20n nfin=1
Nenable2_inv_n enable2 enable2_b vss vss nmos_lvt l=20n nfin=2
Nenable2_inv_p enable2 enable2_b vdd vdd pmos_lvt l=20n nfin=2

* reference at vbn
* A unit is 3/128 of the ring tail's I_D, 9.4 uA at tt at vctrl = 0.216 V. By
* ratio 18 of the tail's 192 stacked fins give 4 units, but this leg's drain sits
* higher than the tail's and 18 fins read 5% high.
Nref1 vpr ref_gate ref_mid vss nmos_lvt l=20n nfin=17 $ 4 units
Nref2 ref_mid ref_gate vss vss nmos_lvt l=20n nfin=17

* reference mirror
Npr_diode1 vpr vpr pr_mid vdd pmos_lvt l=20n nfin=32 $ 8 fins a unit, as the sources
Npr_diode2 pr_mid vpr vdd vdd pmos_lvt l=20n nfin=32
Npr_copy1 vnb vpr pr_copy_mid vdd pmos_lvt l=20n nfin=8 $ one unit
Npr_copy2 pr_copy_mid vpr vdd vdd pmos_lvt l=20n nfin=8
Nnb_diode1 vnb vnb nb_diode_mid vss nmos_lvt l=20n nfin=16 $ a unit, two gates as the integral sinks
Nnb_diode2 nb_diode_mid vnb vss vss nmos_lvt l=20n nfin=16
Cvnb vnb vss {200f*cscale} $ holds the sink gates against switching kicks

* integral pump
* The current is 1 + code units from a base slice and three binary slices. Every
* slice has its own switches and passes at the same size a unit, so the replica
* matches every code.
* Every sink, the vnb diode and the proportional sink are two gates in series at
* twice the fins of one gate: the same current density, so the same headroom
* (UP and DN agree within 3% from 0.092 V at tt and ss in the pump's I-V bench),
* and half the threshold spread. With one 8-fin gate a unit, offsets on the
* replica's sink alone gave the static phase offset a sigma of 7.8 ps at tt, and
* on the integral sinks alone 5.8 ps (10 seeds each).
* Each source is steered to the vctrl copy while its switch is off, so its drain
* never leaves vctrl and the off switch leaks almost nothing at 125 C.
* UP and DN have separate passes, so the sink sees the same drop whether DN is on
* or not, and the replica holds in lock as well as in a one-sided pulse.
* Both switches are NMOS with their sources near vctrl, so UP and DN turn on at
* the same gate voltage at every corner.
* A dummy with drain tied to source left ngspice with singular internal nodes,
* so each dummy drains into a tie node of its own.

* base slice, 1 unit
Nint_sink_base_1 int_sink_base vnb int_sink_base_mid vss nmos_lvt l=20n nfin=16 $ 16 fins a unit, two gates
Nint_sink_base_2 int_sink_base_mid vnb vss vss nmos_lvt l=20n nfin=16
Nint_source_base_1 int_source_base vpb int_source_base_mid vdd pmos_lvt l=20n nfin=8
Nint_source_base_2 int_source_base_mid vpb vdd vdd pmos_lvt l=20n nfin=8
Nint_up_base up_out_base up_drive int_sink_base vss nmos_lvt l=20n nfin=6
Nint_up_steer_base vctrl_copy up_b_drive int_sink_base vss nmos_lvt l=20n nfin=6
Nint_up_dummy_base up_out_base up_b_drive up_tie_base vss nmos_lvt l=20n nfin=3
Nint_up_tie_base up_tie_base vdd up_out_base vss nmos_lvt l=20n nfin=3
Niso_up_pass_n_base up_out_base isolate_b vctrl vss nmos_lvt l=20n nfin=8
Niso_up_pass_p_base up_out_base isolate vctrl vdd pmos_lvt l=20n nfin=2
Niso_up_hold_n_base up_out_base isolate vctrl_copy vss nmos_lvt l=20n nfin=1
Niso_up_hold_p_base up_out_base isolate_b vctrl_copy vdd pmos_lvt l=20n nfin=1
Nint_dn_base int_source_base dn_drive dn_out_base vss nmos_lvt l=20n nfin=6
Nint_dn_steer_base int_source_base dn_b_drive vctrl_copy vss nmos_lvt l=20n nfin=6
Nint_dn_dummy_base dn_out_base dn_b_drive dn_tie_base vss nmos_lvt l=20n nfin=3
Nint_dn_tie_base dn_tie_base vdd dn_out_base vss nmos_lvt l=20n nfin=3
Niso_dn_pass_n_base dn_out_base isolate_b vctrl vss nmos_lvt l=20n nfin=8
Niso_dn_pass_p_base dn_out_base isolate vctrl vdd pmos_lvt l=20n nfin=2
Niso_dn_hold_n_base dn_out_base isolate vctrl_copy vss nmos_lvt l=20n nfin=1
Niso_dn_hold_p_base dn_out_base isolate_b vctrl_copy vdd pmos_lvt l=20n nfin=1

* slice bit0, 1 unit
Nint_sink_bit0_1 int_sink_bit0 sink_gate0 int_sink_bit0_mid vss nmos_lvt l=20n nfin=16
Nint_sink_bit0_2 int_sink_bit0_mid sink_gate0 vss vss nmos_lvt l=20n nfin=16
Nint_source_bit0_1 int_source_bit0 source_gate0 int_source_bit0_mid vdd pmos_lvt l=20n nfin=8
Nint_source_bit0_2 int_source_bit0_mid source_gate0 vdd vdd pmos_lvt l=20n nfin=8
Nint_up_bit0 up_out_bit0 up_drive int_sink_bit0 vss nmos_lvt l=20n nfin=6
Nint_up_steer_bit0 vctrl_copy up_b_drive int_sink_bit0 vss nmos_lvt l=20n nfin=6
Nint_up_dummy_bit0 up_out_bit0 up_b_drive up_tie_bit0 vss nmos_lvt l=20n nfin=3
Nint_up_tie_bit0 up_tie_bit0 vdd up_out_bit0 vss nmos_lvt l=20n nfin=3
Niso_up_pass_n_bit0 up_out_bit0 enable0 vctrl vss nmos_lvt l=20n nfin=8
Niso_up_pass_p_bit0 up_out_bit0 enable0_b vctrl vdd pmos_lvt l=20n nfin=2
Niso_up_hold_n_bit0 up_out_bit0 enable0_b vctrl_copy vss nmos_lvt l=20n nfin=1
Niso_up_hold_p_bit0 up_out_bit0 enable0 vctrl_copy vdd pmos_lvt l=20n nfin=1
Nint_dn_bit0 int_source_bit0 dn_drive dn_out_bit0 vss nmos_lvt l=20n nfin=6
Nint_dn_steer_bit0 int_source_bit0 dn_b_drive vctrl_copy vss nmos_lvt l=20n nfin=6
Nint_dn_dummy_bit0 dn_out_bit0 dn_b_drive dn_tie_bit0 vss nmos_lvt l=20n nfin=3
Nint_dn_tie_bit0 dn_tie_bit0 vdd dn_out_bit0 vss nmos_lvt l=20n nfin=3
Niso_dn_pass_n_bit0 dn_out_bit0 enable0 vctrl vss nmos_lvt l=20n nfin=8
Niso_dn_pass_p_bit0 dn_out_bit0 enable0_b vctrl vdd pmos_lvt l=20n nfin=2
Niso_dn_hold_n_bit0 dn_out_bit0 enable0_b vctrl_copy vss nmos_lvt l=20n nfin=1
Niso_dn_hold_p_bit0 dn_out_bit0 enable0 vctrl_copy vdd pmos_lvt l=20n nfin=1

* slice bit1, 2 units
Nint_sink_bit1_1 int_sink_bit1 sink_gate1 int_sink_bit1_mid vss nmos_lvt l=20n nfin=32
Nint_sink_bit1_2 int_sink_bit1_mid sink_gate1 vss vss nmos_lvt l=20n nfin=32
Nint_source_bit1_1 int_source_bit1 source_gate1 int_source_bit1_mid vdd pmos_lvt l=20n nfin=16
Nint_source_bit1_2 int_source_bit1_mid source_gate1 vdd vdd pmos_lvt l=20n nfin=16
Nint_up_bit1 up_out_bit1 up_drive int_sink_bit1 vss nmos_lvt l=20n nfin=12
Nint_up_steer_bit1 vctrl_copy up_b_drive int_sink_bit1 vss nmos_lvt l=20n nfin=12
Nint_up_dummy_bit1 up_out_bit1 up_b_drive up_tie_bit1 vss nmos_lvt l=20n nfin=6
Nint_up_tie_bit1 up_tie_bit1 vdd up_out_bit1 vss nmos_lvt l=20n nfin=6
Niso_up_pass_n_bit1 up_out_bit1 enable1 vctrl vss nmos_lvt l=20n nfin=16
Niso_up_pass_p_bit1 up_out_bit1 enable1_b vctrl vdd pmos_lvt l=20n nfin=4
Niso_up_hold_n_bit1 up_out_bit1 enable1_b vctrl_copy vss nmos_lvt l=20n nfin=1
Niso_up_hold_p_bit1 up_out_bit1 enable1 vctrl_copy vdd pmos_lvt l=20n nfin=1
Nint_dn_bit1 int_source_bit1 dn_drive dn_out_bit1 vss nmos_lvt l=20n nfin=12
Nint_dn_steer_bit1 int_source_bit1 dn_b_drive vctrl_copy vss nmos_lvt l=20n nfin=12
Nint_dn_dummy_bit1 dn_out_bit1 dn_b_drive dn_tie_bit1 vss nmos_lvt l=20n nfin=6
Nint_dn_tie_bit1 dn_tie_bit1 vdd dn_out_bit1 vss nmos_lvt l=20n nfin=6
Niso_dn_pass_n_bit1 dn_out_bit1 enable1 vctrl vss nmos_lvt l=20n nfin=16
Niso_dn_pass_p_bit1 dn_out_bit1 enable1_b vctrl vdd pmos_lvt l=20n nfin=4
Niso_dn_hold_n_bit1 dn_out_bit1 enable1_b vctrl_copy vss nmos_lvt l=20n nfin=1
Niso_dn_hold_p_bit1 dn_out_bit1 enable1 vctrl_copy vdd pmos_lvt l=20n nfin=1

* slice bit2, 4 units
Nint_sink_bit2_1 int_sink_bit2 sink_gate2 int_sink_bit2_mid vss nmos_lvt l=20n nfin=64
Nint_sink_bit2_2 int_sink_bit2_mid sink_gate2 vss vss nmos_lvt l=20n nfin=64
Nint_source_bit2_1 int_source_bit2 source_gate2 int_source_bit2_mid vdd pmos_lvt l=20n nfin=32
Nint_source_bit2_2 int_source_bit2_mid source_gate2 vdd vdd pmos_lvt l=20n nfin=32
Nint_up_bit2 up_out_bit2 up_drive int_sink_bit2 vss nmos_lvt l=20n nfin=24
Nint_up_steer_bit2 vctrl_copy up_b_drive int_sink_bit2 vss nmos_lvt l=20n nfin=24
Nint_up_dummy_bit2 up_out_bit2 up_b_drive up_tie_bit2 vss nmos_lvt l=20n nfin=12
Nint_up_tie_bit2 up_tie_bit2 vdd up_out_bit2 vss nmos_lvt l=20n nfin=12
Niso_up_pass_n_bit2 up_out_bit2 enable2 vctrl vss nmos_lvt l=20n nfin=32
Niso_up_pass_p_bit2 up_out_bit2 enable2_b vctrl vdd pmos_lvt l=20n nfin=8
Niso_up_hold_n_bit2 up_out_bit2 enable2_b vctrl_copy vss nmos_lvt l=20n nfin=1
Niso_up_hold_p_bit2 up_out_bit2 enable2 vctrl_copy vdd pmos_lvt l=20n nfin=1
Nint_dn_bit2 int_source_bit2 dn_drive dn_out_bit2 vss nmos_lvt l=20n nfin=24
Nint_dn_steer_bit2 int_source_bit2 dn_b_drive vctrl_copy vss nmos_lvt l=20n nfin=24
Nint_dn_dummy_bit2 dn_out_bit2 dn_b_drive dn_tie_bit2 vss nmos_lvt l=20n nfin=12
Nint_dn_tie_bit2 dn_tie_bit2 vdd dn_out_bit2 vss nmos_lvt l=20n nfin=12
Niso_dn_pass_n_bit2 dn_out_bit2 enable2 vctrl vss nmos_lvt l=20n nfin=32
Niso_dn_pass_p_bit2 dn_out_bit2 enable2_b vctrl vdd pmos_lvt l=20n nfin=8
Niso_dn_hold_n_bit2 dn_out_bit2 enable2_b vctrl_copy vss nmos_lvt l=20n nfin=1
Niso_dn_hold_p_bit2 dn_out_bit2 enable2 vctrl_copy vdd pmos_lvt l=20n nfin=1

* proportional bias
* The proportional sink and source are not steered, so their drains swing by 0.2
* to 0.4 V at each pulse. Their gates sit behind a pass and a capacitor, so the
* kick does not reach the integral sinks and sources through vnb and vpb. With
* shared gates the static phase offset was 2.5 ps at tt.
Nprop_gate_n vnb_prop vdd vnb vss nmos_lvt l=20n nfin=1
Nprop_gate_p vnb_prop vss vnb vdd pmos_lvt l=20n nfin=1
Cvnb_prop vnb_prop vss {100f*cscale}
Nprop_bias_n vpb_prop vdd vpb vss nmos_lvt l=20n nfin=1
Nprop_bias_p vpb_prop vss vpb vdd pmos_lvt l=20n nfin=1
Cvpb_prop vpb_prop vdd {100f*cscale}

* proportional pump
Nprop_sink1 prop_sink vnb_prop prop_sink_mid vss nmos_lvt l=20n nfin=346 $ 21.6 units, half of I_D, two gates
Nprop_sink2 prop_sink_mid vnb_prop vss vss nmos_lvt l=20n nfin=346
Nprop_source1 prop_source vpb_prop prop_source_mid vdd pmos_lvt l=20n nfin=173
Nprop_source2 prop_source_mid vpb_prop vdd vdd pmos_lvt l=20n nfin=173
Nprop_up vbp up_drive prop_sink vss nmos_slvt l=20n nfin=74 $ a unit's switch and pass drop, so the sinks agree at the window bottom
Nprop_up_dummy prop_tie up_b_drive vbp vss nmos_slvt l=20n nfin=37
Nprop_dn prop_source dn_drive vbp vss nmos_slvt l=20n nfin=74 $ NMOS, as the integral switches
Nprop_dn_dummy prop_tie dn_b_drive vbp vss nmos_slvt l=20n nfin=37
Nprop_tie prop_tie vdd vbp vss nmos_lvt l=20n nfin=8 $ returns the dummies' charge to vbp

* replica slice
* Four units of integral pump, built as slice bit2, with its switches and both
* isolation passes held on. The servo below sets vpb so that this branch
* balances with its middle at vctrl, which matches DN to UP across the window.
* The replica's own mismatch reaches every source in full, while the slices'
* mismatch averages over the code, so four units halve its share of the static
* offset against one.
Nrep_source1 rep_source vpb rep_source_mid vdd pmos_lvt l=20n nfin=32 $ four units
Nrep_source2 rep_source_mid vpb vdd vdd pmos_lvt l=20n nfin=32
Nrep_dn rep_source vdd rep_dn vss nmos_lvt l=20n nfin=24
Nrep_dn_pass_n rep_dn vdd rep vss nmos_lvt l=20n nfin=32
Nrep_dn_pass_p rep_dn vss rep vdd pmos_lvt l=20n nfin=8
Nrep_up_pass_n rep_up vdd rep vss nmos_lvt l=20n nfin=32
Nrep_up_pass_p rep_up vss rep vdd pmos_lvt l=20n nfin=8
Nrep_up rep_up vdd rep_sink vss nmos_lvt l=20n nfin=24
Nrep_sink1 rep_sink vnb rep_sink_mid vss nmos_lvt l=20n nfin=64 $ four units of the sinks
Nrep_sink2 rep_sink_mid vnb vss vss nmos_lvt l=20n nfin=64

* source bias
* vpb is a diode like the sources. A third of its current comes from vnb and the
* rest from the trim device, which the servo amplifier moves until the replica
* middle sits at vctrl.
Nsource_diode1 vpb vpb source_diode_mid vdd pmos_lvt l=20n nfin=24 $ 3 units, so the trim keeps range where the sinks enter triode
Nsource_diode2 source_diode_mid vpb vdd vdd pmos_lvt l=20n nfin=24
Nsource_base1 vpb vnb source_base_mid vss nmos_lvt l=20n nfin=16 $ one unit, as the sinks
Nsource_base2 source_base_mid vnb vss vss nmos_lvt l=20n nfin=16
Nsource_trim trim_drain trim_gate vss vss nmos_slvt l=20n nfin=32 $ gate sits near the servo diode voltage
Cvpb vpb vdd {100f*cscale} $ holds the source gates against switching kicks

* servo amplifier
Nservo_tail1 servo_tail vpr servo_tail_mid vdd pmos_lvt l=20n nfin=4 $ half a unit
Nservo_tail2 servo_tail_mid vpr vdd vdd pmos_lvt l=20n nfin=4
Nservo_ctrl servo_diode vctrl servo_tail vdd pmos_slvt l=20n nfin=4
Nservo_rep servo_out rep servo_tail vdd pmos_slvt l=20n nfin=4
Nservo_diode servo_diode servo_diode vss vss nmos_slvt l=20n nfin=8 $ low and wide, to leave the pair room at vctrl = 0.1 V
Nservo_mirror servo_out servo_diode vss vss nmos_slvt l=20n nfin=8
Nservo_pass servo_out awake trim_gate vss nmos_sram l=20n nfin=1 $ SRAM threshold: an rvt pass let the held gate drift 3.4 mV in 5 us at tt and 125 C
Cservo trim_gate vss {500f*cscale} $ dominant pole of the servo loop

* vctrl buffer
Nbuf_tail1 buf_tail vpr buf_tail_mid vdd pmos_lvt l=20n nfin=8 $ one unit, for the steering mismatch of nine
Nbuf_tail2 buf_tail_mid vpr vdd vdd pmos_lvt l=20n nfin=8
Nbuf_in buf_diode vctrl buf_tail vdd pmos_slvt l=20n nfin=8
Nbuf_fb vctrl_copy vctrl_copy buf_tail vdd pmos_slvt l=20n nfin=8
Nbuf_diode buf_diode buf_diode vss vss nmos_slvt l=20n nfin=8 $ slvt so the copy reaches 0.1 V
Nbuf_mirror vctrl_copy buf_diode vss vss nmos_slvt l=20n nfin=8
Cbuf vctrl_copy vdd {400f*cscale} $ takes the steered current while one switch is on; to VDD as C1, so the copy follows vctrl under supply noise

* isolation control
Niso_inv_n isolate_b isolate vss vss nmos_lvt l=20n nfin=4 $ drives the base passes and the slice enables
Niso_inv_p isolate_b isolate vdd vdd pmos_lvt l=20n nfin=4

* idle state
* While isolate is high the pump draws no bias current. The reference leg loses
* its gate, so vpr, vnb and vpb collapse to their rails and every mirror stops.
Nref_pass_n ref_gate isolate_b vbn vss nmos_lvt l=20n nfin=1
Nref_pass_p ref_gate isolate vbn vdd pmos_lvt l=20n nfin=1
Nref_off ref_gate isolate vss vss nmos_lvt l=20n nfin=1
Npr_off vpr isolate_b vdd vdd pmos_lvt l=20n nfin=1
Nnb_off vnb isolate vss vss nmos_lvt l=20n nfin=1
Npb_off vpb isolate_b vdd vdd pmos_lvt l=20n nfin=1
Ntrim_switch trim_drain isolate_b vpb vss nmos_lvt l=20n nfin=16 $ the held trim gate would pull vpb through Npb_off

* vctrl copy in standby
* The isolation passes leak into vctrl unless their pump side sits at vctrl, and
* the buffer is off. vbp sits at vctrl within a few mV and the bias stays on, so
* the copy is tied to vbp instead. Tied to vctrl itself, the stopped buffer's
* slvt mirror leaked 0.4 uA out of C1 at ff and 125 C.
Ncopy_hold_n vctrl_copy isolate vbp vss nmos_lvt l=20n nfin=2
Ncopy_hold_p vctrl_copy isolate_b vbp vdd pmos_lvt l=20n nfin=2

* wake delay
* awake rises about 5 ns (tt) after isolate falls and drops at once when it
* rises. The boost runs in the window between the two, and the servo's output
* pass closes later still, as awake passes about 0.5 V, once vnb and vpb have
* landed. Until then the trim gate keeps its value from before standby.
Nawake_up awake_top isolate vdd vdd pmos_lvt l=20n nfin=1
Rawake awake_top awake {75k*rscale}
Cawake awake vss {100f*cscale}
Nawake_reset awake isolate vss vss nmos_lvt l=20n nfin=4
Nawake_inv_n awake_b awake vss vss nmos_lvt l=20n nfin=1
Nawake_inv_p awake_b awake vdd vdd pmos_lvt l=20n nfin=1
Nawake_buf_n awake_sharp awake_b vss vss nmos_lvt l=20n nfin=1
Nawake_buf_p awake_sharp awake_b vdd vdd pmos_lvt l=20n nfin=1

* boost window, high from isolate falling to awake
Nwindow_n1 window awake_sharp vss vss nmos_lvt l=20n nfin=2
Nwindow_n2 window isolate vss vss nmos_lvt l=20n nfin=2
Nwindow_p1 window_stack isolate vdd vdd pmos_lvt l=20n nfin=4
Nwindow_p2 window awake_sharp window_stack vdd pmos_lvt l=20n nfin=4
Nwindow_inv_n window_b window vss vss nmos_lvt l=20n nfin=2
Nwindow_inv_p window_b window vdd vdd pmos_lvt l=20n nfin=2

* boost enable, three gates behind the window so the boost branches let go after
* their switches have opened
Nenable_pre_n enable_pre window_b vss vss nmos_lvt l=20n nfin=1
Nenable_pre_p enable_pre window_b vdd vdd pmos_lvt l=20n nfin=1
Nenable_inv_n enable_b enable_pre vss vss nmos_lvt l=20n nfin=1
Nenable_inv_p enable_b enable_pre vdd vdd pmos_lvt l=20n nfin=1
Nenable_buf_n enable enable_b vss vss nmos_lvt l=20n nfin=1
Nenable_buf_p enable enable_b vdd vdd pmos_lvt l=20n nfin=1

* vnb boost
* One unit brings vnb's 300 fF up in 10 ns (tt) to 20 ns (ss). In the window a
* 7-unit copy of the vnb diode and its own feed joins vnb through one switch.
* The branch is balanced by itself, so it lands vnb where the unit diode holds
* it, and when the switch opens no current changes on vnb. Outside the window its
* diode gate is grounded and the feed runs out of headroom, so it draws nothing.
Nboost_nb_copy1 boost_nb vpr boost_nb_copy_mid vdd pmos_lvt l=20n nfin=56
Nboost_nb_copy2 boost_nb_copy_mid vpr vdd vdd pmos_lvt l=20n nfin=56
Nboost_nb_diode1 boost_nb boost_nb_gate boost_nb_diode_mid vss nmos_lvt l=20n nfin=112
Nboost_nb_diode2 boost_nb_diode_mid boost_nb_gate vss vss nmos_lvt l=20n nfin=112
Nboost_nb_tie_n boost_nb_gate enable boost_nb vss nmos_lvt l=20n nfin=1
Nboost_nb_tie_p boost_nb_gate enable_b boost_nb vdd pmos_lvt l=20n nfin=1
Nboost_nb_off boost_nb_gate enable_b vss vss nmos_lvt l=20n nfin=1
Nboost_nb_switch boost_nb window vnb vss nmos_lvt l=20n nfin=16

* vpb boost
* Twice the vpb diode with twice its two feeds, the trim's copy on the held trim
* gate, so the branch lands vpb at the servo's last setting.
Nboost_pb_diode1 boost_pb boost_pb_gate boost_pb_diode_mid vdd pmos_lvt l=20n nfin=48
Nboost_pb_diode2 boost_pb_diode_mid boost_pb_gate vdd vdd pmos_lvt l=20n nfin=48
Nboost_pb_tie_n boost_pb_gate enable boost_pb vss nmos_lvt l=20n nfin=1
Nboost_pb_tie_p boost_pb_gate enable_b boost_pb vdd pmos_lvt l=20n nfin=1
Nboost_pb_off boost_pb_gate enable vdd vdd pmos_lvt l=20n nfin=1
Nboost_pb_base1 boost_pb vnb boost_pb_base_mid vss nmos_lvt l=20n nfin=32
Nboost_pb_base2 boost_pb_base_mid vnb vss vss nmos_lvt l=20n nfin=32
Nboost_pb_trim boost_pb trim_gate vss vss nmos_slvt l=20n nfin=64
Nboost_pb_switch boost_pb window_b vpb vdd pmos_lvt l=20n nfin=16

* proportional biases follow through wide passes in the window
Nboost_nb_prop vnb_prop window vnb vss nmos_lvt l=20n nfin=4
Nboost_pb_prop_n vpb_prop window vpb vss nmos_lvt l=20n nfin=4
Nboost_pb_prop_p vpb_prop window_b vpb vdd pmos_lvt l=20n nfin=4

* wire loads
Cw_up_mid up_mid vss {cwire}
Cw_up_drive up_drive vss {cwire}
Cw_up_b_mid up_b_mid vss {cwire}
Cw_up_b_drive up_b_drive vss {cwire}
Cw_dn_mid dn_mid vss {cwire}
Cw_dn_drive dn_drive vss {cwire}
Cw_dn_b_mid dn_b_mid vss {cwire}
Cw_dn_b_drive dn_b_drive vss {cwire}
Cw_code0_b code0_b vss {cwire}
Cw_sink_gate0 sink_gate0 vss {cwire}
Cw_source_gate0 source_gate0 vss {cwire}
Cw_enable0 enable0 vss {cwire}
Cw_enable0_b enable0_b vss {cwire}
Cw_enable0_stack enable0_stack vss {cwire}
Cw_code1_b code1_b vss {cwire}
Cw_sink_gate1 sink_gate1 vss {cwire}
Cw_source_gate1 source_gate1 vss {cwire}
Cw_enable1 enable1 vss {cwire}
Cw_enable1_b enable1_b vss {cwire}
Cw_enable1_stack enable1_stack vss {cwire}
Cw_code2_b code2_b vss {cwire}
Cw_sink_gate2 sink_gate2 vss {cwire}
Cw_source_gate2 source_gate2 vss {cwire}
Cw_enable2 enable2 vss {cwire}
Cw_enable2_b enable2_b vss {cwire}
Cw_enable2_stack enable2_stack vss {cwire}
Cw_vpr vpr vss {cwire}
Cw_vnb vnb vss {cwire}
Cw_nb_diode_mid nb_diode_mid vss {cwire}
Cw_vpb vpb vss {cwire}
Cw_ref_mid ref_mid vss {cwire}
Cw_pr_mid pr_mid vss {cwire}
Cw_pr_copy_mid pr_copy_mid vss {cwire}
Cw_int_sink_base int_sink_base vss {cwire}
Cw_int_sink_base_mid int_sink_base_mid vss {cwire}
Cw_int_source_base int_source_base vss {cwire}
Cw_int_source_base_mid int_source_base_mid vss {cwire}
Cw_up_out_base up_out_base vss {cwire}
Cw_dn_out_base dn_out_base vss {cwire}
Cw_up_tie_base up_tie_base vss {cwire}
Cw_dn_tie_base dn_tie_base vss {cwire}
Cw_int_sink_bit0 int_sink_bit0 vss {cwire}
Cw_int_sink_bit0_mid int_sink_bit0_mid vss {cwire}
Cw_int_source_bit0 int_source_bit0 vss {cwire}
Cw_int_source_bit0_mid int_source_bit0_mid vss {cwire}
Cw_up_out_bit0 up_out_bit0 vss {cwire}
Cw_dn_out_bit0 dn_out_bit0 vss {cwire}
Cw_up_tie_bit0 up_tie_bit0 vss {cwire}
Cw_dn_tie_bit0 dn_tie_bit0 vss {cwire}
Cw_int_sink_bit1 int_sink_bit1 vss {cwire}
Cw_int_sink_bit1_mid int_sink_bit1_mid vss {cwire}
Cw_int_source_bit1 int_source_bit1 vss {cwire}
Cw_int_source_bit1_mid int_source_bit1_mid vss {cwire}
Cw_up_out_bit1 up_out_bit1 vss {cwire}
Cw_dn_out_bit1 dn_out_bit1 vss {cwire}
Cw_up_tie_bit1 up_tie_bit1 vss {cwire}
Cw_dn_tie_bit1 dn_tie_bit1 vss {cwire}
Cw_int_sink_bit2 int_sink_bit2 vss {cwire}
Cw_int_sink_bit2_mid int_sink_bit2_mid vss {cwire}
Cw_int_source_bit2 int_source_bit2 vss {cwire}
Cw_int_source_bit2_mid int_source_bit2_mid vss {cwire}
Cw_up_out_bit2 up_out_bit2 vss {cwire}
Cw_dn_out_bit2 dn_out_bit2 vss {cwire}
Cw_up_tie_bit2 up_tie_bit2 vss {cwire}
Cw_dn_tie_bit2 dn_tie_bit2 vss {cwire}
Cw_vnb_prop vnb_prop vss {cwire}
Cw_vpb_prop vpb_prop vss {cwire}
Cw_prop_sink prop_sink vss {cwire}
Cw_prop_sink_mid prop_sink_mid vss {cwire}
Cw_prop_source prop_source vss {cwire}
Cw_prop_source_mid prop_source_mid vss {cwire}
Cw_prop_tie prop_tie vss {cwire}
Cw_rep rep vss {cwire}
Cw_rep_dn rep_dn vss {cwire}
Cw_rep_up rep_up vss {cwire}
Cw_rep_source rep_source vss {cwire}
Cw_rep_source_mid rep_source_mid vss {cwire}
Cw_rep_sink rep_sink vss {cwire}
Cw_rep_sink_mid rep_sink_mid vss {cwire}
Cw_source_base_mid source_base_mid vss {cwire}
Cw_source_diode_mid source_diode_mid vss {cwire}
Cw_servo_tail servo_tail vss {cwire}
Cw_servo_tail_mid servo_tail_mid vss {cwire}
Cw_servo_diode servo_diode vss {cwire}
Cw_servo_out servo_out vss {cwire}
Cw_buf_tail buf_tail vss {cwire}
Cw_buf_tail_mid buf_tail_mid vss {cwire}
Cw_buf_diode buf_diode vss {cwire}
Cw_vctrl_copy vctrl_copy vss {cwire}
Cw_isolate_b isolate_b vss {cwire}
Cw_ref_gate ref_gate vss {cwire}
Cw_trim_drain trim_drain vss {cwire}
Cw_trim_gate trim_gate vss {cwire}
Cw_awake_top awake_top vss {cwire}
Cw_awake awake vss {cwire}
Cw_awake_b awake_b vss {cwire}
Cw_awake_sharp awake_sharp vss {cwire}
Cw_window window vss {cwire}
Cw_window_stack window_stack vss {cwire}
Cw_window_b window_b vss {cwire}
Cw_enable_pre enable_pre vss {cwire}
Cw_enable_b enable_b vss {cwire}
Cw_enable enable vss {cwire}
Cw_boost_nb boost_nb vss {cwire}
Cw_boost_nb_gate boost_nb_gate vss {cwire}
Cw_boost_nb_copy_mid boost_nb_copy_mid vss {cwire}
Cw_boost_nb_diode_mid boost_nb_diode_mid vss {cwire}
Cw_boost_pb boost_pb vss {cwire}
Cw_boost_pb_gate boost_pb_gate vss {cwire}
Cw_boost_pb_diode_mid boost_pb_diode_mid vss {cwire}
Cw_boost_pb_base_mid boost_pb_base_mid vss {cwire}
.ends pump
