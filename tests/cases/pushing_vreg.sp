* test input: a regulator with one device of each group, one device the groups do not name, and vdd in a comment
.subckt vreg vdd vss vctrl en start vring
Nenp enb en vdd vdd pmos_rvt nfin=1 l=20n
rdetect vdd detect 1e6
Ncasdiode cascp cascp vdd vdd pmos_lvt nfin=2 l=40n
Ncasref gate vring casref vss nmos_slvt nfin=256 l=20n $ holds the drains, so the gate only sees vdd
Nloaddiode loaddiode loaddiode vdd vdd pmos_slvt nfin=300 l=20n
Npass vring gate vdd vdd pmos_slvt nfin=2000 l=20n $ 2000 fins
Ntunencas tune cascp tunenc vdd pmos_slvt nfin=32 l=40n
Nspare spare gate vdd vdd pmos_lvt nfin=1 l=20n
cwgate gate vss 0.15f
.ends vreg
