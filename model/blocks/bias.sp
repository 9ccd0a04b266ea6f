* bias, behavioural: vbp follows vctrl behind 1/gm
.param bias_rout=356
.param bias_cvbp=2.2p
.param bias_vtn=0.25
.param bias_vtp=0.25
.param bias_kratio=0.8

.subckt bias vctrl vbp vbn vdd vss

* replica output, 1/gm and node capacitance
* bias_rout is a device 1/gm, so it is not scaled by rscale.
Bdrive drive vss V = v(vctrl,vss)
Rout drive vbp {bias_rout}
Cvbp vbp vss {bias_cvbp}

* tail gate, square-law replica
Bvbn vbn vss V = {bias_vtn}+{bias_kratio}*max(v(vdd,vss)-v(vctrl,vss)-{bias_vtp},0)

.ends bias
