* a 1-fin and a 4-fin device in one cell, used twice by a holder
.subckt pair in out vdd vss
Nsmall out in vss vss nmos_lvt l=20n nfin=1 $ one fin
Nwide out in vdd vdd pmos_lvt l=20n
+ nfin=4 $x=0.071 $y=0.027
Cw_out out vss {cwire}
.ends pair

.subckt holder a b vdd vss
xleft a b vdd vss pair
xright b a vdd vss pair
.ends holder

.subckt plain a vss
C1 a vss 1f
.ends plain
