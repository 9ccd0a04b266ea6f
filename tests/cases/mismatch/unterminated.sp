* a subcircuit with no .ends
.subckt open in out vss
Nopen out in vss vss nmos_lvt l=20n nfin=2
