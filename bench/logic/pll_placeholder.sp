* Stand-in for pll_model with the same ports: fb follows ref while the dividers run, early stays low
.subckt pll_model ref fb early band0 band1 band2 ratio0 ratio1 ratio2 code0 code1 code2 preset isolate run hold divrst vdd vss
Bfb fb vss V = v(divrst, vss) < 0.5 * v(vdd, vss) ? v(ref, vss) : 0
Vearly early vss 0
.ends pll_model
