* an instance of a subcircuit that no netlist holds
.subckt top a b vss
x1 a b vss missing_leaf
.ends top
