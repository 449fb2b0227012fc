* area estimate test block

.subckt area_block vdd vss a y
Np y a vdd vdd pmos_lvt nfin=4 l=20n $ one gate
Nn y a vss vss nmos_lvt
+ nfin=2 l=40n $ two gates, on a continuation line
cload y vss {1e-12*cap_scale}
cw_y y vss {1e-15*wire_scale}
rfeed a y {10e3*res_scale}
.ends area_block
