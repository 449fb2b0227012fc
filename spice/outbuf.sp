* output buffer

.subckt outbuf vdd vss in out

* tapered inverter chain
Nfirst_p stage1 in vdd vdd pmos_lvt nfin=2 l=20n $ 2 fins: light load on the DCC output
Nfirst_n stage1 in vss vss nmos_lvt nfin=2 l=20n $ 2 fins: light load on the DCC output
Nsecond_p stage2 stage1 vdd vdd pmos_lvt nfin=5 l=20n $ taper of about 2.5, PMOS 1.25x for equal edges
Nsecond_n stage2 stage1 vss vss nmos_lvt nfin=4 l=20n $ taper of about 2.5
Nthird_p stage3 stage2 vdd vdd pmos_lvt nfin=12 l=20n $ taper of about 2.5
Nthird_n stage3 stage2 vss vss nmos_lvt nfin=10 l=20n $ taper of about 2.5
Ndriver_p out stage3 vdd vdd pmos_lvt nfin=32 l=20n $ 32 fins: 25 ps edges into 51 fF
Ndriver_n out stage3 vss vss nmos_lvt nfin=26 l=20n $ 26 fins: 25 ps edges into 51 fF

* wire loads
cw_stage1 stage1 vss {0.15e-15*wire_scale}
cw_stage2 stage2 vss {0.15e-15*wire_scale}
cw_stage3 stage3 vss {0.15e-15*wire_scale}

.ends outbuf
