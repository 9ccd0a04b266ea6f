* a device with no fin count
.subckt top a b vss
Nn1 a b vss vss nmos_lvt l=20n
.ends top
