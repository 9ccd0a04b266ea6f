* baize-clock self-biased charge pump, integral and proportional
.subckt pump up up_b dn dn_b vbn code0 code1 vctrl vbp isolate vdd vss

* reference legs at vbn
* A unit leg is 1/32 of the ring tail (6 of its 192 stacked fins), so the
* reference is 2 to 5 units of I_D/32 as code steps 0 to 3.
Nref_switch_base vpr vdd ref_base vss nmos_lvt l=20n nfin=12 $ same drop as the code switches
Nref_base1 ref_base vbn ref_base_mid vss nmos_lvt l=20n nfin=12
Nref_base2 ref_base_mid vbn vss vss nmos_lvt l=20n nfin=12
Nref_switch_code0 vpr code0 ref_code0 vss nmos_lvt l=20n nfin=6
Nref_code0_1 ref_code0 vbn ref_code0_mid vss nmos_lvt l=20n nfin=6
Nref_code0_2 ref_code0_mid vbn vss vss nmos_lvt l=20n nfin=6
Nref_switch_code1 vpr code1 ref_code1 vss nmos_lvt l=20n nfin=12
Nref_code1_1 ref_code1 vbn ref_code1_mid vss nmos_lvt l=20n nfin=12
Nref_code1_2 ref_code1_mid vbn vss vss nmos_lvt l=20n nfin=12

* reference mirror
Npr_diode1 vpr vpr pr_mid vdd pmos_lvt l=20n nfin=16
Npr_diode2 pr_mid vpr vdd vdd pmos_lvt l=20n nfin=16
Npr_copy1 vnb vpr pr_copy_mid vdd pmos_lvt l=20n nfin=6 $ 3/8 of the reference
Npr_copy2 pr_copy_mid vpr vdd vdd pmos_lvt l=20n nfin=6
Nnb_diode vnb vnb vss vss nmos_lvt l=20n nfin=8
Cvnb vnb vss {100f*cscale} $ holds the sink gates against switching kicks

* integral pump
* Each source is steered to the vctrl copy while its switch is off, so its drain
* never leaves vctrl. The off switch then leaks almost nothing at 125 C, and no
* charge is shared with C1 at switch-on.
Nint_sink int_sink vnb vss vss nmos_lvt l=20n nfin=16 $ x is 3/4 of the reference, one gate for headroom at 0.1 V
Nint_source1 int_source vpb int_source_mid vdd pmos_lvt l=20n nfin=8
Nint_source2 int_source_mid vpb vdd vdd pmos_lvt l=20n nfin=8
Nint_up pump_out up int_sink vss nmos_lvt l=20n nfin=8
Nint_up_steer vctrl_copy up_b int_sink vss nmos_lvt l=20n nfin=8
Nint_dn pump_out dn_b int_source vdd pmos_lvt l=20n nfin=8
Nint_dn_steer vctrl_copy dn int_source vdd pmos_lvt l=20n nfin=8
Nint_up_dummy pump_out up_b pump_out vdd pmos_lvt l=20n nfin=4
Nint_dn_dummy pump_out dn pump_out vss nmos_lvt l=20n nfin=4

* proportional pump
Nprop_sink prop_sink vnb vss vss nmos_lvt l=20n nfin=96 $ y = 6
Nprop_source1 prop_source vpb prop_source_mid vdd pmos_lvt l=20n nfin=48
Nprop_source2 prop_source_mid vpb vdd vdd pmos_lvt l=20n nfin=48
Nprop_up vbp up prop_sink vss nmos_slvt l=20n nfin=32 $ slvt for the window bottom at ff
Nprop_dn vbp dn_b prop_source vdd pmos_lvt l=20n nfin=48
Nprop_up_dummy vbp up_b vbp vdd pmos_slvt l=20n nfin=16
Nprop_dn_dummy vbp dn vbp vss nmos_lvt l=20n nfin=24

* replica branch
* Half an integral pump with its switches and isolation pass devices held on.
* The servo below sets vpb so that this branch balances with its middle at
* vctrl, which matches DN to UP across the window.
Nrep_source1 rep_source vpb rep_source_mid vdd pmos_lvt l=20n nfin=4
Nrep_source2 rep_source_mid vpb vdd vdd pmos_lvt l=20n nfin=4
Nrep_dn rep_dn vss rep_source vdd pmos_lvt l=20n nfin=4
Nrep_dn_pass_n rep_dn vdd rep vss nmos_lvt l=20n nfin=8
Nrep_dn_pass_p rep_dn vss rep vdd pmos_lvt l=20n nfin=2
Nrep_up_pass_n rep_up vdd rep vss nmos_lvt l=20n nfin=8
Nrep_up_pass_p rep_up vss rep vdd pmos_lvt l=20n nfin=2
Nrep_up rep_up vdd rep_sink vss nmos_lvt l=20n nfin=4
Nrep_sink rep_sink vnb vss vss nmos_lvt l=20n nfin=8

* source bias
* vpb is a diode like the sources. Half its current comes from vnb and the rest
* from the trim device, which the servo amplifier moves until the replica
* middle sits at vctrl.
Nsource_diode1 vpb vpb source_diode_mid vdd pmos_lvt l=20n nfin=8
Nsource_diode2 source_diode_mid vpb vdd vdd pmos_lvt l=20n nfin=8
Nsource_base vpb vnb vss vss nmos_lvt l=20n nfin=8
Nsource_trim vpb servo_out vss vss nmos_slvt l=20n nfin=24 $ gate sits near the servo diode voltage
Cvpb vpb vdd {50f*cscale} $ holds the source gates against switching kicks

* servo amplifier
Nservo_tail1 servo_tail vpr servo_tail_mid vdd pmos_lvt l=20n nfin=2
Nservo_tail2 servo_tail_mid vpr vdd vdd pmos_lvt l=20n nfin=2
Nservo_ctrl servo_diode vctrl servo_tail vdd pmos_slvt l=20n nfin=4
Nservo_rep servo_out rep servo_tail vdd pmos_slvt l=20n nfin=4
Nservo_diode servo_diode servo_diode vss vss nmos_slvt l=20n nfin=8 $ low and wide, to leave the pair room at vctrl = 0.1 V
Nservo_mirror servo_out servo_diode vss vss nmos_slvt l=20n nfin=8
Cservo servo_out vss {500f*cscale} $ dominant pole of the servo loop

* vctrl buffer
Nbuf_tail1 buf_tail vpr buf_tail_mid vdd pmos_lvt l=20n nfin=2
Nbuf_tail2 buf_tail_mid vpr vdd vdd pmos_lvt l=20n nfin=2
Nbuf_in buf_diode vctrl buf_tail vdd pmos_slvt l=20n nfin=4
Nbuf_fb vctrl_copy vctrl_copy buf_tail vdd pmos_slvt l=20n nfin=4
Nbuf_diode buf_diode buf_diode vss vss nmos_slvt l=20n nfin=4 $ slvt so the copy reaches 0.1 V
Nbuf_mirror vctrl_copy buf_diode vss vss nmos_slvt l=20n nfin=4
Cbuf vctrl_copy vss {200f*cscale} $ takes the steered current while one switch is on

* isolation
Niso_inv_n isolate_b isolate vss vss nmos_lvt l=20n nfin=1
Niso_inv_p isolate_b isolate vdd vdd pmos_lvt l=20n nfin=1
Niso_pass_n pump_out isolate_b vctrl vss nmos_lvt l=20n nfin=16 $ wide, its drop eats headroom at the window bottom
Niso_pass_p pump_out isolate vctrl vdd pmos_lvt l=20n nfin=4
Niso_hold_n pump_out isolate vctrl_copy vss nmos_lvt l=20n nfin=1
Niso_hold_p pump_out isolate_b vctrl_copy vdd pmos_lvt l=20n nfin=1

* wire loads
Cw_vpr vpr vss {cwire}
Cw_vnb vnb vss {cwire}
Cw_vpb vpb vss {cwire}
Cw_ref_base ref_base vss {cwire}
Cw_ref_base_mid ref_base_mid vss {cwire}
Cw_ref_code0 ref_code0 vss {cwire}
Cw_ref_code0_mid ref_code0_mid vss {cwire}
Cw_ref_code1 ref_code1 vss {cwire}
Cw_ref_code1_mid ref_code1_mid vss {cwire}
Cw_pr_mid pr_mid vss {cwire}
Cw_pr_copy_mid pr_copy_mid vss {cwire}
Cw_int_sink int_sink vss {cwire}
Cw_int_source int_source vss {cwire}
Cw_int_source_mid int_source_mid vss {cwire}
Cw_pump_out pump_out vss {cwire}
Cw_prop_sink prop_sink vss {cwire}
Cw_prop_source prop_source vss {cwire}
Cw_prop_source_mid prop_source_mid vss {cwire}
Cw_rep rep vss {cwire}
Cw_rep_dn rep_dn vss {cwire}
Cw_rep_up rep_up vss {cwire}
Cw_rep_source rep_source vss {cwire}
Cw_rep_source_mid rep_source_mid vss {cwire}
Cw_rep_sink rep_sink vss {cwire}
Cw_servo_tail servo_tail vss {cwire}
Cw_servo_tail_mid servo_tail_mid vss {cwire}
Cw_servo_diode servo_diode vss {cwire}
Cw_servo_out servo_out vss {cwire}
Cw_source_diode_mid source_diode_mid vss {cwire}
Cw_buf_tail buf_tail vss {cwire}
Cw_buf_tail_mid buf_tail_mid vss {cwire}
Cw_buf_diode buf_diode vss {cwire}
Cw_vctrl_copy vctrl_copy vss {cwire}
Cw_isolate_b isolate_b vss {cwire}
.ends pump
