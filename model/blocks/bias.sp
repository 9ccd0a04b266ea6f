* bias, behavioural: static maps of the replica loop, a lag on vbn and the 1/gm of vbp

.subckt bias vctrl vbp vbn vdd vss

* tail gates
* The ring's tails see vbn behind its run switches, which bias_tau takes in with the replica loop.
Blag_drive lag_drive vss V = v(vctrl,vss)
Rlag lag_drive lag 1k
Clag lag vss {bias_tau/1k}
Bvbn vbn vss V = pwl(v(lag,vss),
+ 0.04,{bias_vbn_040}, 0.06,{bias_vbn_060}, 0.08,{bias_vbn_080}, 0.10,{bias_vbn_100}, 0.12,{bias_vbn_120},
+ 0.14,{bias_vbn_140}, 0.16,{bias_vbn_160}, 0.18,{bias_vbn_180}, 0.20,{bias_vbn_200}, 0.22,{bias_vbn_220},
+ 0.24,{bias_vbn_240}, 0.26,{bias_vbn_260}, 0.28,{bias_vbn_280}, 0.30,{bias_vbn_300}, 0.32,{bias_vbn_320},
+ 0.34,{bias_vbn_340}, 0.36,{bias_vbn_360}, 0.38,{bias_vbn_380}, 0.40,{bias_vbn_400}, 0.42,{bias_vbn_420},
+ 0.44,{bias_vbn_440}, 0.46,{bias_vbn_460}, 0.48,{bias_vbn_480}, 0.50,{bias_vbn_500}, 0.52,{bias_vbn_520},
+ 0.54,{bias_vbn_540}, 0.56,{bias_vbn_560}, 0.58,{bias_vbn_580}, 0.60,{bias_vbn_600})

* replica output, static map behind its 1/gm and the node capacitance
* bias_rgm and bias_cvbp are measured at the corner, so they take no rscale or cscale.
Bvbp_drive vbp_drive vss V = pwl(v(vctrl,vss),
+ 0.04,{bias_vbp_040}, 0.06,{bias_vbp_060}, 0.08,{bias_vbp_080}, 0.10,{bias_vbp_100}, 0.12,{bias_vbp_120},
+ 0.14,{bias_vbp_140}, 0.16,{bias_vbp_160}, 0.18,{bias_vbp_180}, 0.20,{bias_vbp_200}, 0.22,{bias_vbp_220},
+ 0.24,{bias_vbp_240}, 0.26,{bias_vbp_260}, 0.28,{bias_vbp_280}, 0.30,{bias_vbp_300}, 0.32,{bias_vbp_320},
+ 0.34,{bias_vbp_340}, 0.36,{bias_vbp_360}, 0.38,{bias_vbp_380}, 0.40,{bias_vbp_400}, 0.42,{bias_vbp_420},
+ 0.44,{bias_vbp_440}, 0.46,{bias_vbp_460}, 0.48,{bias_vbp_480}, 0.50,{bias_vbp_500}, 0.52,{bias_vbp_520},
+ 0.54,{bias_vbp_540}, 0.56,{bias_vbp_560}, 0.58,{bias_vbp_580}, 0.60,{bias_vbp_600})
Rgm vbp_drive vbp {bias_rgm}
Cvbp vbp vdd {bias_cvbp}

.ends bias
