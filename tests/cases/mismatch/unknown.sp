* an instance of a subcircuit that the netlist does not hold
.subckt outer in out vdd vss
xinner in out vdd vss missing
.ends outer
