* baize-clock loop capacitor C1
.subckt c1 vctrl vdd
* C1 returns to VDD, since vctrl biases PMOS loads whose sources sit on VDD: VDD - vctrl then holds
* through supply noise, as in Maneatis's self-biased loop.
C1 vctrl vdd {30p*cscale} $ fn 7.3 MHz at N = 16 for 28 uA and 36 GHz/V
.ends c1
