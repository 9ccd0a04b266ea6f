* baize-clock ring stage: symmetric-load differential delay cell
.subckt delay_cell in_p in_n out_p out_n vbp vbn vdd vss

* symmetric loads, out_p side
Nload_diode_p1 out_p out_p load_diode_p vdd pmos_slvt l=20n nfin=20 $ slvt: keeps the swing linear near the window top
Nload_diode_p2 load_diode_p out_p vdd vdd pmos_slvt l=20n nfin=20
Nload_bias_p1 out_p vbp load_bias_p vdd pmos_slvt l=20n nfin=20
Nload_bias_p2 load_bias_p vbp vdd vdd pmos_slvt l=20n nfin=20

* symmetric loads, out_n side
Nload_diode_n1 out_n out_n load_diode_n vdd pmos_slvt l=20n nfin=20
Nload_diode_n2 load_diode_n out_n vdd vdd pmos_slvt l=20n nfin=20
Nload_bias_n1 out_n vbp load_bias_n vdd pmos_slvt l=20n nfin=20
Nload_bias_n2 load_bias_n vbp vdd vdd pmos_slvt l=20n nfin=20

* input pair
Npair_p out_n in_p tail vss nmos_slvt l=20n nfin=64 $ slvt and wide: small on-drop, so the swing still reaches vctrl = 0.1 V
Npair_n out_p in_n tail vss nmos_slvt l=20n nfin=64

* tail
Ntail1 tail vbn tail_mid vss nmos_lvt l=20n nfin=192 $ runs in triode at the window bottom
Ntail2 tail_mid vbn vss vss nmos_lvt l=20n nfin=192

* wire loads
Cw_load_diode_p load_diode_p vss {cwire}
Cw_load_bias_p load_bias_p vss {cwire}
Cw_load_diode_n load_diode_n vss {cwire}
Cw_load_bias_n load_bias_n vss {cwire}
Cw_tail tail vss {cwire}
Cw_tail_mid tail_mid vss {cwire}
.ends delay_cell
