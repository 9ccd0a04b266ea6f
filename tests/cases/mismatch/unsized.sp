* a transistor with no nfin
.subckt bare in out vss
Nbare out in vss vss nmos_lvt l=20n
.ends bare
