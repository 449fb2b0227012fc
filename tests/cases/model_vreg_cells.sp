* vreg cut down to its connections, with a continued line and an instance of another cell
.subckt other a b
r1 a b 1k
.ends other
.subckt vreg vdd vss vctrl en start vring
Npass vring gate vdd vdd pmos_slvt nfin=2000 l=20n
Ntail tail coren
+ tail_en vss nmos_slvt nfin=1000 l=40n
rfilter refraw vref {1e6*res_scale}
cfilter vref vss {5e-12*cap_scale}
* a comment with made-up nodes x1 x2
cwgate gate vss {0.15e-15*wire_scale}
.ends vreg
