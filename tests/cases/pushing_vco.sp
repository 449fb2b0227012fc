* test input: a VCO with a ring stage on vring, an output stage and the start inverter on vdd
.subckt vco vdd vss vring band0 band1 band2 band3 out outb start
Na1p1 a1 b4 a1_pmid vring pmos_lvt nfin=200 l=20n
Na1n1 a1 b4 a1_nmid vss nmos_lvt nfin=150 l=20n
Nstart_bp start_b start vdd vdd pmos_lvt nfin=2 l=20n
Nstart_a1_dummy a1 vdd vring vring pmos_lvt nfin=48 l=20n
Na1_tail a1_tail vss vdd vdd pmos_lvt nfin=2 l=20n
Na1_b2p out a1_buffer vdd vdd pmos_lvt nfin=6 l=20n
Na1_load vring a1 vring vring pmos_lvt nfin=240 l=20n
.ends vco
