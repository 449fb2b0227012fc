* maklink loop filter with vctrl force switches

.subckt filter vdd vss vctrl vtap force forceb

* loop components
* Sized for 12.5 MHz at N = 16 and 100 uA from the VCO bench's gain at tt (2.47 GHz/V in
* band 5): Ctot = 6 Icp Kvco / (2 pi N wc^2), C1 = 35 C2, zero at fc/6 and pole at 6 fc.
rzero vctrl c1top {5.23e3*res_scale}
c1 c1top vss {14.6e-12*cap_scale}
c2 vctrl vss {0.417e-12*cap_scale}

* force switches
Nc1n c1top force vtap vss nmos_lvt nfin=96 l=20n $ 100 ohm with the PMOS, sets the C1 settling
Nc1p c1top forceb vtap vdd pmos_lvt nfin=96 l=20n $ 100 ohm with the NMOS, sets the C1 settling
Nvctrln vctrl force vtap vss nmos_lvt nfin=8 l=20n $ only C2 and wiring on this side
Nvctrlp vctrl forceb vtap vdd pmos_lvt nfin=8 l=20n $ only C2 and wiring on this side

* wire loads
cw_c1top c1top vss {0.15e-15*wire_scale}

.ends filter
