* two levels of a small top, for the area count
.subckt leaf a b vss
Nn1 a b vss vss nmos_lvt l=20n nfin=4
Np1 a b mid vss pmos_lvt l=20n nfin=2 $ a comment with nfin=99 is not a size
C1 a vss {10f*cscale}
Cw_a a vss {cwire}
R1 a b {10k*rscale}
.ends leaf

.subckt top a b vss
x1 a b vss leaf
x2 a b vss leaf
Nbig a b vss vss
+ nmos_lvt l=20n nfin=10
Cbig a vss {1p*cscale}
.ends top
