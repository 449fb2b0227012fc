* maklink VCO, pseudo-differential four-stage ring with a 4-bit capacitor bank
.subckt vco vdd vss vring band0 band1 band2 band3 out outb start

* The ring, its latches, the load capacitors' plates, the bank and the band drivers all run from
* vring, which vreg regulates and vctrl tunes. Only the output stages and the start path stay on
* vdd.

* main ring
* Ring b takes a4 and ring a takes b4, so the loop of eight inversions only runs with the latches holding the two rings in antiphase.
Na1p1 a1 b4 a1_pmid vring pmos_lvt nfin=200 l=20n  $ 200 fins: 1.5 mW ring, noise set by power
Na1p2 a1_pmid b4 vring vring pmos_lvt nfin=200 l=20n
Na1n1 a1 b4 a1_nmid vss nmos_lvt nfin=150 l=20n  $ 150 fins: balances the PMOS at rail level
Na1n2 a1_nmid b4 vss vss nmos_lvt nfin=150 l=20n
Na2p1 a2 a1 a2_pmid vring pmos_lvt nfin=200 l=20n
Na2p2 a2_pmid a1 vring vring pmos_lvt nfin=200 l=20n
Na2n1 a2 a1 a2_nmid vss nmos_lvt nfin=150 l=20n
Na2n2 a2_nmid a1 vss vss nmos_lvt nfin=150 l=20n
Na3p1 a3 a2 a3_pmid vring pmos_lvt nfin=200 l=20n
Na3p2 a3_pmid a2 vring vring pmos_lvt nfin=200 l=20n
Na3n1 a3 a2 a3_nmid vss nmos_lvt nfin=150 l=20n
Na3n2 a3_nmid a2 vss vss nmos_lvt nfin=150 l=20n
Na4p1 a4 a3 a4_pmid vring pmos_lvt nfin=200 l=20n
Na4p2 a4_pmid a3 vring vring pmos_lvt nfin=200 l=20n
Na4n1 a4 a3 a4_nmid vss nmos_lvt nfin=150 l=20n
Na4n2 a4_nmid a3 vss vss nmos_lvt nfin=150 l=20n
Nb1p1 b1 a4 b1_pmid vring pmos_lvt nfin=200 l=20n
Nb1p2 b1_pmid a4 vring vring pmos_lvt nfin=200 l=20n
Nb1n1 b1 a4 b1_nmid vss nmos_lvt nfin=150 l=20n
Nb1n2 b1_nmid a4 vss vss nmos_lvt nfin=150 l=20n
Nb2p1 b2 b1 b2_pmid vring pmos_lvt nfin=200 l=20n
Nb2p2 b2_pmid b1 vring vring pmos_lvt nfin=200 l=20n
Nb2n1 b2 b1 b2_nmid vss nmos_lvt nfin=150 l=20n
Nb2n2 b2_nmid b1 vss vss nmos_lvt nfin=150 l=20n
Nb3p1 b3 b2 b3_pmid vring pmos_lvt nfin=200 l=20n
Nb3p2 b3_pmid b2 vring vring pmos_lvt nfin=200 l=20n
Nb3n1 b3 b2 b3_nmid vss nmos_lvt nfin=150 l=20n
Nb3n2 b3_nmid b2 vss vss nmos_lvt nfin=150 l=20n
Nb4p1 b4 b3 b4_pmid vring pmos_lvt nfin=200 l=20n
Nb4p2 b4_pmid b3 vring vring pmos_lvt nfin=200 l=20n
Nb4n1 b4 b3 b4_nmid vss nmos_lvt nfin=150 l=20n
Nb4n2 b4_nmid b3 vss vss nmos_lvt nfin=150 l=20n

* antiphase latches
Na1b1p1 b1 a1 a1b1_pmid vring pmos_lvt nfin=50 l=20n  $ 50 fins: a quarter of the main stage
Na1b1p2 a1b1_pmid a1 vring vring pmos_lvt nfin=50 l=20n
Na1b1n1 b1 a1 a1b1_nmid vss nmos_lvt nfin=50 l=20n  $ 50 fins: a third of the main stage
Na1b1n2 a1b1_nmid a1 vss vss nmos_lvt nfin=50 l=20n
Nb1a1p1 a1 b1 b1a1_pmid vring pmos_lvt nfin=50 l=20n
Nb1a1p2 b1a1_pmid b1 vring vring pmos_lvt nfin=50 l=20n
Nb1a1n1 a1 b1 b1a1_nmid vss nmos_lvt nfin=50 l=20n
Nb1a1n2 b1a1_nmid b1 vss vss nmos_lvt nfin=50 l=20n
Na2b2p1 b2 a2 a2b2_pmid vring pmos_lvt nfin=50 l=20n
Na2b2p2 a2b2_pmid a2 vring vring pmos_lvt nfin=50 l=20n
Na2b2n1 b2 a2 a2b2_nmid vss nmos_lvt nfin=50 l=20n
Na2b2n2 a2b2_nmid a2 vss vss nmos_lvt nfin=50 l=20n
Nb2a2p1 a2 b2 b2a2_pmid vring pmos_lvt nfin=50 l=20n
Nb2a2p2 b2a2_pmid b2 vring vring pmos_lvt nfin=50 l=20n
Nb2a2n1 a2 b2 b2a2_nmid vss nmos_lvt nfin=50 l=20n
Nb2a2n2 b2a2_nmid b2 vss vss nmos_lvt nfin=50 l=20n
Na3b3p1 b3 a3 a3b3_pmid vring pmos_lvt nfin=50 l=20n
Na3b3p2 a3b3_pmid a3 vring vring pmos_lvt nfin=50 l=20n
Na3b3n1 b3 a3 a3b3_nmid vss nmos_lvt nfin=50 l=20n
Na3b3n2 a3b3_nmid a3 vss vss nmos_lvt nfin=50 l=20n
Nb3a3p1 a3 b3 b3a3_pmid vring pmos_lvt nfin=50 l=20n
Nb3a3p2 b3a3_pmid b3 vring vring pmos_lvt nfin=50 l=20n
Nb3a3n1 a3 b3 b3a3_nmid vss nmos_lvt nfin=50 l=20n
Nb3a3n2 b3a3_nmid b3 vss vss nmos_lvt nfin=50 l=20n
Na4b4p1 b4 a4 a4b4_pmid vring pmos_lvt nfin=50 l=20n
Na4b4p2 a4b4_pmid a4 vring vring pmos_lvt nfin=50 l=20n
Na4b4n1 b4 a4 a4b4_nmid vss nmos_lvt nfin=50 l=20n
Na4b4n2 a4b4_nmid a4 vss vss nmos_lvt nfin=50 l=20n
Nb4a4p1 a4 b4 b4a4_pmid vring pmos_lvt nfin=50 l=20n
Nb4a4p2 b4a4_pmid b4 vring vring pmos_lvt nfin=50 l=20n
Nb4a4n1 a4 b4 b4a4_nmid vss nmos_lvt nfin=50 l=20n
Nb4a4n2 b4a4_nmid b4 vss vss nmos_lvt nfin=50 l=20n

* start-up path
* The eight main stages alone form a latch, and they hold both rings in phase (a1 = b1 low,
* a2 = b2 high) against the antiphase latches. While start is high we pull a1 down and b1 up,
* which sets a2 high and b2 low, so the ring is released in antiphase and oscillates.
Nstart_bp start_b start vdd vdd pmos_lvt nfin=2 l=20n  $ 2 fins: drives one gate, static
Nstart_bn start_b start vss vss nmos_lvt nfin=2 l=20n
Nstart_a1 a1 start vss vss nmos_lvt nfin=48 l=20n  $ 48 fins: holds a2 high and b2 low at tt, ss_cold and ff_hot
Nstart_b1 b1 start_b vdd vdd pmos_lvt nfin=48 l=20n  $ 48 fins: as the pull-down, from vdd because vring was too weak for it at ff_hot
Nstart_a1_dummy a1 vdd vdd vdd pmos_lvt nfin=48 l=20n  $ off, matches the pull-up on b1
Nstart_b1_dummy b1 vss vss vss nmos_lvt nfin=48 l=20n  $ off, matches the pull-down on a1

* band select drivers
Nband0_bp band0_b band0 vring vring pmos_rvt nfin=1 l=20n  $ 1 fin: static level, no speed needed
Nband0_bn band0_b band0 vss vss nmos_rvt nfin=1 l=20n
Nband0_sp switch0 band0_b vring vring pmos_rvt nfin=4 l=20n  $ 4 fins: 32 switch gates
Nband0_sn switch0 band0_b vss vss nmos_rvt nfin=4 l=20n
Nband1_bp band1_b band1 vring vring pmos_rvt nfin=1 l=20n
Nband1_bn band1_b band1 vss vss nmos_rvt nfin=1 l=20n
Nband1_sp switch1 band1_b vring vring pmos_rvt nfin=4 l=20n
Nband1_sn switch1 band1_b vss vss nmos_rvt nfin=4 l=20n
Nband2_bp band2_b band2 vring vring pmos_rvt nfin=1 l=20n
Nband2_bn band2_b band2 vss vss nmos_rvt nfin=1 l=20n
Nband2_sp switch2 band2_b vring vring pmos_rvt nfin=4 l=20n
Nband2_sn switch2 band2_b vss vss nmos_rvt nfin=4 l=20n
Nband3_bp band3_b band3 vring vring pmos_rvt nfin=1 l=20n
Nband3_bn band3_b band3 vss vss nmos_rvt nfin=1 l=20n
Nband3_sp switch3 band3_b vring vring pmos_rvt nfin=4 l=20n
Nband3_sn switch3 band3_b vss vss nmos_rvt nfin=4 l=20n

* fixed load
* PMOS gate capacitors to vring stay inverted over most of the ring swing and follow the process instead of the passive spread.
Na1_load vring a1 vring vring pmos_lvt nfin=240 l=20n  $ 240 fins: band 0 near 6.3 GHz
Na2_load vring a2 vring vring pmos_lvt nfin=240 l=20n
Na3_load vring a3 vring vring pmos_lvt nfin=240 l=20n
Na4_load vring a4 vring vring pmos_lvt nfin=240 l=20n
Nb1_load vring b1 vring vring pmos_lvt nfin=240 l=20n
Nb2_load vring b2 vring vring pmos_lvt nfin=240 l=20n
Nb3_load vring b3 vring vring pmos_lvt nfin=240 l=20n
Nb4_load vring b4 vring vring pmos_lvt nfin=240 l=20n

* capacitor bank
* An open bit's bottom plates are pulled to vss, so the off-state load does not depend on leakage.
Na1_switch0 a1 switch0 a1_cap0 vss nmos_slvt nfin=6 l=20n  $ 6 fins a unit: RC under 5 ps
Na1_cap0 vring a1_cap0 vring vring pmos_lvt nfin=104 l=20n  $ 104 fins a unit: about 9 % step at band 0
Na1_clear0 a1_cap0 band0_b vss vss nmos_lvt nfin=1 l=20n  $ 1 fin a unit: holds an open bottom plate at vss
Na1_switch1 a1 switch1 a1_cap1 vss nmos_slvt nfin=12 l=20n
Na1_cap1 vring a1_cap1 vring vring pmos_lvt nfin=208 l=20n
Na1_clear1 a1_cap1 band1_b vss vss nmos_lvt nfin=2 l=20n
Na1_switch2 a1 switch2 a1_cap2 vss nmos_slvt nfin=24 l=20n
Na1_cap2 vring a1_cap2 vring vring pmos_lvt nfin=416 l=20n
Na1_clear2 a1_cap2 band2_b vss vss nmos_lvt nfin=4 l=20n
Na1_switch3 a1 switch3 a1_cap3 vss nmos_slvt nfin=48 l=20n
Na1_cap3 vring a1_cap3 vring vring pmos_lvt nfin=832 l=20n
Na1_clear3 a1_cap3 band3_b vss vss nmos_lvt nfin=8 l=20n
Na2_switch0 a2 switch0 a2_cap0 vss nmos_slvt nfin=6 l=20n
Na2_cap0 vring a2_cap0 vring vring pmos_lvt nfin=104 l=20n
Na2_clear0 a2_cap0 band0_b vss vss nmos_lvt nfin=1 l=20n
Na2_switch1 a2 switch1 a2_cap1 vss nmos_slvt nfin=12 l=20n
Na2_cap1 vring a2_cap1 vring vring pmos_lvt nfin=208 l=20n
Na2_clear1 a2_cap1 band1_b vss vss nmos_lvt nfin=2 l=20n
Na2_switch2 a2 switch2 a2_cap2 vss nmos_slvt nfin=24 l=20n
Na2_cap2 vring a2_cap2 vring vring pmos_lvt nfin=416 l=20n
Na2_clear2 a2_cap2 band2_b vss vss nmos_lvt nfin=4 l=20n
Na2_switch3 a2 switch3 a2_cap3 vss nmos_slvt nfin=48 l=20n
Na2_cap3 vring a2_cap3 vring vring pmos_lvt nfin=832 l=20n
Na2_clear3 a2_cap3 band3_b vss vss nmos_lvt nfin=8 l=20n
Na3_switch0 a3 switch0 a3_cap0 vss nmos_slvt nfin=6 l=20n
Na3_cap0 vring a3_cap0 vring vring pmos_lvt nfin=104 l=20n
Na3_clear0 a3_cap0 band0_b vss vss nmos_lvt nfin=1 l=20n
Na3_switch1 a3 switch1 a3_cap1 vss nmos_slvt nfin=12 l=20n
Na3_cap1 vring a3_cap1 vring vring pmos_lvt nfin=208 l=20n
Na3_clear1 a3_cap1 band1_b vss vss nmos_lvt nfin=2 l=20n
Na3_switch2 a3 switch2 a3_cap2 vss nmos_slvt nfin=24 l=20n
Na3_cap2 vring a3_cap2 vring vring pmos_lvt nfin=416 l=20n
Na3_clear2 a3_cap2 band2_b vss vss nmos_lvt nfin=4 l=20n
Na3_switch3 a3 switch3 a3_cap3 vss nmos_slvt nfin=48 l=20n
Na3_cap3 vring a3_cap3 vring vring pmos_lvt nfin=832 l=20n
Na3_clear3 a3_cap3 band3_b vss vss nmos_lvt nfin=8 l=20n
Na4_switch0 a4 switch0 a4_cap0 vss nmos_slvt nfin=6 l=20n
Na4_cap0 vring a4_cap0 vring vring pmos_lvt nfin=104 l=20n
Na4_clear0 a4_cap0 band0_b vss vss nmos_lvt nfin=1 l=20n
Na4_switch1 a4 switch1 a4_cap1 vss nmos_slvt nfin=12 l=20n
Na4_cap1 vring a4_cap1 vring vring pmos_lvt nfin=208 l=20n
Na4_clear1 a4_cap1 band1_b vss vss nmos_lvt nfin=2 l=20n
Na4_switch2 a4 switch2 a4_cap2 vss nmos_slvt nfin=24 l=20n
Na4_cap2 vring a4_cap2 vring vring pmos_lvt nfin=416 l=20n
Na4_clear2 a4_cap2 band2_b vss vss nmos_lvt nfin=4 l=20n
Na4_switch3 a4 switch3 a4_cap3 vss nmos_slvt nfin=48 l=20n
Na4_cap3 vring a4_cap3 vring vring pmos_lvt nfin=832 l=20n
Na4_clear3 a4_cap3 band3_b vss vss nmos_lvt nfin=8 l=20n
Nb1_switch0 b1 switch0 b1_cap0 vss nmos_slvt nfin=6 l=20n
Nb1_cap0 vring b1_cap0 vring vring pmos_lvt nfin=104 l=20n
Nb1_clear0 b1_cap0 band0_b vss vss nmos_lvt nfin=1 l=20n
Nb1_switch1 b1 switch1 b1_cap1 vss nmos_slvt nfin=12 l=20n
Nb1_cap1 vring b1_cap1 vring vring pmos_lvt nfin=208 l=20n
Nb1_clear1 b1_cap1 band1_b vss vss nmos_lvt nfin=2 l=20n
Nb1_switch2 b1 switch2 b1_cap2 vss nmos_slvt nfin=24 l=20n
Nb1_cap2 vring b1_cap2 vring vring pmos_lvt nfin=416 l=20n
Nb1_clear2 b1_cap2 band2_b vss vss nmos_lvt nfin=4 l=20n
Nb1_switch3 b1 switch3 b1_cap3 vss nmos_slvt nfin=48 l=20n
Nb1_cap3 vring b1_cap3 vring vring pmos_lvt nfin=832 l=20n
Nb1_clear3 b1_cap3 band3_b vss vss nmos_lvt nfin=8 l=20n
Nb2_switch0 b2 switch0 b2_cap0 vss nmos_slvt nfin=6 l=20n
Nb2_cap0 vring b2_cap0 vring vring pmos_lvt nfin=104 l=20n
Nb2_clear0 b2_cap0 band0_b vss vss nmos_lvt nfin=1 l=20n
Nb2_switch1 b2 switch1 b2_cap1 vss nmos_slvt nfin=12 l=20n
Nb2_cap1 vring b2_cap1 vring vring pmos_lvt nfin=208 l=20n
Nb2_clear1 b2_cap1 band1_b vss vss nmos_lvt nfin=2 l=20n
Nb2_switch2 b2 switch2 b2_cap2 vss nmos_slvt nfin=24 l=20n
Nb2_cap2 vring b2_cap2 vring vring pmos_lvt nfin=416 l=20n
Nb2_clear2 b2_cap2 band2_b vss vss nmos_lvt nfin=4 l=20n
Nb2_switch3 b2 switch3 b2_cap3 vss nmos_slvt nfin=48 l=20n
Nb2_cap3 vring b2_cap3 vring vring pmos_lvt nfin=832 l=20n
Nb2_clear3 b2_cap3 band3_b vss vss nmos_lvt nfin=8 l=20n
Nb3_switch0 b3 switch0 b3_cap0 vss nmos_slvt nfin=6 l=20n
Nb3_cap0 vring b3_cap0 vring vring pmos_lvt nfin=104 l=20n
Nb3_clear0 b3_cap0 band0_b vss vss nmos_lvt nfin=1 l=20n
Nb3_switch1 b3 switch1 b3_cap1 vss nmos_slvt nfin=12 l=20n
Nb3_cap1 vring b3_cap1 vring vring pmos_lvt nfin=208 l=20n
Nb3_clear1 b3_cap1 band1_b vss vss nmos_lvt nfin=2 l=20n
Nb3_switch2 b3 switch2 b3_cap2 vss nmos_slvt nfin=24 l=20n
Nb3_cap2 vring b3_cap2 vring vring pmos_lvt nfin=416 l=20n
Nb3_clear2 b3_cap2 band2_b vss vss nmos_lvt nfin=4 l=20n
Nb3_switch3 b3 switch3 b3_cap3 vss nmos_slvt nfin=48 l=20n
Nb3_cap3 vring b3_cap3 vring vring pmos_lvt nfin=832 l=20n
Nb3_clear3 b3_cap3 band3_b vss vss nmos_lvt nfin=8 l=20n
Nb4_switch0 b4 switch0 b4_cap0 vss nmos_slvt nfin=6 l=20n
Nb4_cap0 vring b4_cap0 vring vring pmos_lvt nfin=104 l=20n
Nb4_clear0 b4_cap0 band0_b vss vss nmos_lvt nfin=1 l=20n
Nb4_switch1 b4 switch1 b4_cap1 vss nmos_slvt nfin=12 l=20n
Nb4_cap1 vring b4_cap1 vring vring pmos_lvt nfin=208 l=20n
Nb4_clear1 b4_cap1 band1_b vss vss nmos_lvt nfin=2 l=20n
Nb4_switch2 b4 switch2 b4_cap2 vss nmos_slvt nfin=24 l=20n
Nb4_cap2 vring b4_cap2 vring vring pmos_lvt nfin=416 l=20n
Nb4_clear2 b4_cap2 band2_b vss vss nmos_lvt nfin=4 l=20n
Nb4_switch3 b4 switch3 b4_cap3 vss nmos_slvt nfin=48 l=20n
Nb4_cap3 vring b4_cap3 vring vring pmos_lvt nfin=832 l=20n
Nb4_clear3 b4_cap3 band3_b vss vss nmos_lvt nfin=8 l=20n

* output and dummy stages
* Each stage compares a ring node with its antiphase partner, so it switches where the two rings
* cross (near 0.23 V at tt). A vdd inverter on the node alone trips near 0.35 V on the 0 to 0.5 V
* swing and ran at 41 to 45 % duty (failure note "VCO output duty below 50 %"). The pair is PMOS
* because an NMOS pair has no headroom there.
Na1_tail a1_tail vss vdd vdd pmos_lvt nfin=2 l=20n  $ 2 fins: about 23 uA at tt, gate at vss so no bias is needed
Na1_minus a1_mirror a1 a1_tail vdd pmos_slvt nfin=4 l=20n  $ 4 fins SLVT: headroom for the tail above the 0.23 V crossing
Na1_plus a1_pair b1 a1_tail vdd pmos_slvt nfin=4 l=20n
Na1_diode a1_mirror a1_mirror vss vss nmos_lvt nfin=2 l=20n  $ 2 fins: small gate load on the mirror node
Na1_sink a1_pair a1_mirror vss vss nmos_lvt nfin=2 l=20n
Na1_b1p a1_buffer a1_pair vdd vdd pmos_lvt nfin=2 l=20n  $ 2 fins: light load on the pair
Na1_b1n a1_buffer a1_pair vss vss nmos_lvt nfin=2 l=20n
Na1_b2p out a1_buffer vdd vdd pmos_lvt nfin=6 l=20n  $ 6 fins: drives the divider or the DCC and 1 fF
Na1_b2n out a1_buffer vss vss nmos_lvt nfin=6 l=20n
Na2_tail a2_tail vss vdd vdd pmos_lvt nfin=2 l=20n
Na2_minus a2_mirror a2 a2_tail vdd pmos_slvt nfin=4 l=20n
Na2_plus a2_pair b2 a2_tail vdd pmos_slvt nfin=4 l=20n
Na2_diode a2_mirror a2_mirror vss vss nmos_lvt nfin=2 l=20n
Na2_sink a2_pair a2_mirror vss vss nmos_lvt nfin=2 l=20n
Na2_b1p a2_buffer a2_pair vdd vdd pmos_lvt nfin=2 l=20n
Na2_b1n a2_buffer a2_pair vss vss nmos_lvt nfin=2 l=20n
Na2_b2p a2_dummy a2_buffer vdd vdd pmos_lvt nfin=6 l=20n
Na2_b2n a2_dummy a2_buffer vss vss nmos_lvt nfin=6 l=20n
Na3_tail a3_tail vss vdd vdd pmos_lvt nfin=2 l=20n
Na3_minus a3_mirror a3 a3_tail vdd pmos_slvt nfin=4 l=20n
Na3_plus a3_pair b3 a3_tail vdd pmos_slvt nfin=4 l=20n
Na3_diode a3_mirror a3_mirror vss vss nmos_lvt nfin=2 l=20n
Na3_sink a3_pair a3_mirror vss vss nmos_lvt nfin=2 l=20n
Na3_b1p a3_buffer a3_pair vdd vdd pmos_lvt nfin=2 l=20n
Na3_b1n a3_buffer a3_pair vss vss nmos_lvt nfin=2 l=20n
Na3_b2p a3_dummy a3_buffer vdd vdd pmos_lvt nfin=6 l=20n
Na3_b2n a3_dummy a3_buffer vss vss nmos_lvt nfin=6 l=20n
Na4_tail a4_tail vss vdd vdd pmos_lvt nfin=2 l=20n
Na4_minus a4_mirror a4 a4_tail vdd pmos_slvt nfin=4 l=20n
Na4_plus a4_pair b4 a4_tail vdd pmos_slvt nfin=4 l=20n
Na4_diode a4_mirror a4_mirror vss vss nmos_lvt nfin=2 l=20n
Na4_sink a4_pair a4_mirror vss vss nmos_lvt nfin=2 l=20n
Na4_b1p a4_buffer a4_pair vdd vdd pmos_lvt nfin=2 l=20n
Na4_b1n a4_buffer a4_pair vss vss nmos_lvt nfin=2 l=20n
Na4_b2p a4_dummy a4_buffer vdd vdd pmos_lvt nfin=6 l=20n
Na4_b2n a4_dummy a4_buffer vss vss nmos_lvt nfin=6 l=20n
Nb1_tail b1_tail vss vdd vdd pmos_lvt nfin=2 l=20n
Nb1_minus b1_mirror b1 b1_tail vdd pmos_slvt nfin=4 l=20n
Nb1_plus b1_pair a1 b1_tail vdd pmos_slvt nfin=4 l=20n
Nb1_diode b1_mirror b1_mirror vss vss nmos_lvt nfin=2 l=20n
Nb1_sink b1_pair b1_mirror vss vss nmos_lvt nfin=2 l=20n
Nb1_b1p b1_buffer b1_pair vdd vdd pmos_lvt nfin=2 l=20n
Nb1_b1n b1_buffer b1_pair vss vss nmos_lvt nfin=2 l=20n
Nb1_b2p outb b1_buffer vdd vdd pmos_lvt nfin=6 l=20n
Nb1_b2n outb b1_buffer vss vss nmos_lvt nfin=6 l=20n
Nb2_tail b2_tail vss vdd vdd pmos_lvt nfin=2 l=20n
Nb2_minus b2_mirror b2 b2_tail vdd pmos_slvt nfin=4 l=20n
Nb2_plus b2_pair a2 b2_tail vdd pmos_slvt nfin=4 l=20n
Nb2_diode b2_mirror b2_mirror vss vss nmos_lvt nfin=2 l=20n
Nb2_sink b2_pair b2_mirror vss vss nmos_lvt nfin=2 l=20n
Nb2_b1p b2_buffer b2_pair vdd vdd pmos_lvt nfin=2 l=20n
Nb2_b1n b2_buffer b2_pair vss vss nmos_lvt nfin=2 l=20n
Nb2_b2p b2_dummy b2_buffer vdd vdd pmos_lvt nfin=6 l=20n
Nb2_b2n b2_dummy b2_buffer vss vss nmos_lvt nfin=6 l=20n
Nb3_tail b3_tail vss vdd vdd pmos_lvt nfin=2 l=20n
Nb3_minus b3_mirror b3 b3_tail vdd pmos_slvt nfin=4 l=20n
Nb3_plus b3_pair a3 b3_tail vdd pmos_slvt nfin=4 l=20n
Nb3_diode b3_mirror b3_mirror vss vss nmos_lvt nfin=2 l=20n
Nb3_sink b3_pair b3_mirror vss vss nmos_lvt nfin=2 l=20n
Nb3_b1p b3_buffer b3_pair vdd vdd pmos_lvt nfin=2 l=20n
Nb3_b1n b3_buffer b3_pair vss vss nmos_lvt nfin=2 l=20n
Nb3_b2p b3_dummy b3_buffer vdd vdd pmos_lvt nfin=6 l=20n
Nb3_b2n b3_dummy b3_buffer vss vss nmos_lvt nfin=6 l=20n
Nb4_tail b4_tail vss vdd vdd pmos_lvt nfin=2 l=20n
Nb4_minus b4_mirror b4 b4_tail vdd pmos_slvt nfin=4 l=20n
Nb4_plus b4_pair a4 b4_tail vdd pmos_slvt nfin=4 l=20n
Nb4_diode b4_mirror b4_mirror vss vss nmos_lvt nfin=2 l=20n
Nb4_sink b4_pair b4_mirror vss vss nmos_lvt nfin=2 l=20n
Nb4_b1p b4_buffer b4_pair vdd vdd pmos_lvt nfin=2 l=20n
Nb4_b1n b4_buffer b4_pair vss vss nmos_lvt nfin=2 l=20n
Nb4_b2p b4_dummy b4_buffer vdd vdd pmos_lvt nfin=6 l=20n
Nb4_b2n b4_dummy b4_buffer vss vss nmos_lvt nfin=6 l=20n

* wire load
Cw_a1 a1 vss {0.15e-15*wire_scale}
Cw_a2 a2 vss {0.15e-15*wire_scale}
Cw_a3 a3 vss {0.15e-15*wire_scale}
Cw_a4 a4 vss {0.15e-15*wire_scale}
Cw_b1 b1 vss {0.15e-15*wire_scale}
Cw_b2 b2 vss {0.15e-15*wire_scale}
Cw_b3 b3 vss {0.15e-15*wire_scale}
Cw_b4 b4 vss {0.15e-15*wire_scale}
Cw_a1_pmid a1_pmid vss {0.15e-15*wire_scale}
Cw_a1_nmid a1_nmid vss {0.15e-15*wire_scale}
Cw_a2_pmid a2_pmid vss {0.15e-15*wire_scale}
Cw_a2_nmid a2_nmid vss {0.15e-15*wire_scale}
Cw_a3_pmid a3_pmid vss {0.15e-15*wire_scale}
Cw_a3_nmid a3_nmid vss {0.15e-15*wire_scale}
Cw_a4_pmid a4_pmid vss {0.15e-15*wire_scale}
Cw_a4_nmid a4_nmid vss {0.15e-15*wire_scale}
Cw_b1_pmid b1_pmid vss {0.15e-15*wire_scale}
Cw_b1_nmid b1_nmid vss {0.15e-15*wire_scale}
Cw_b2_pmid b2_pmid vss {0.15e-15*wire_scale}
Cw_b2_nmid b2_nmid vss {0.15e-15*wire_scale}
Cw_b3_pmid b3_pmid vss {0.15e-15*wire_scale}
Cw_b3_nmid b3_nmid vss {0.15e-15*wire_scale}
Cw_b4_pmid b4_pmid vss {0.15e-15*wire_scale}
Cw_b4_nmid b4_nmid vss {0.15e-15*wire_scale}
Cw_a1b1_pmid a1b1_pmid vss {0.15e-15*wire_scale}
Cw_a1b1_nmid a1b1_nmid vss {0.15e-15*wire_scale}
Cw_b1a1_pmid b1a1_pmid vss {0.15e-15*wire_scale}
Cw_b1a1_nmid b1a1_nmid vss {0.15e-15*wire_scale}
Cw_a2b2_pmid a2b2_pmid vss {0.15e-15*wire_scale}
Cw_a2b2_nmid a2b2_nmid vss {0.15e-15*wire_scale}
Cw_b2a2_pmid b2a2_pmid vss {0.15e-15*wire_scale}
Cw_b2a2_nmid b2a2_nmid vss {0.15e-15*wire_scale}
Cw_a3b3_pmid a3b3_pmid vss {0.15e-15*wire_scale}
Cw_a3b3_nmid a3b3_nmid vss {0.15e-15*wire_scale}
Cw_b3a3_pmid b3a3_pmid vss {0.15e-15*wire_scale}
Cw_b3a3_nmid b3a3_nmid vss {0.15e-15*wire_scale}
Cw_a4b4_pmid a4b4_pmid vss {0.15e-15*wire_scale}
Cw_a4b4_nmid a4b4_nmid vss {0.15e-15*wire_scale}
Cw_b4a4_pmid b4a4_pmid vss {0.15e-15*wire_scale}
Cw_b4a4_nmid b4a4_nmid vss {0.15e-15*wire_scale}
Cw_start_b start_b vss {0.15e-15*wire_scale}
Cw_band0_b band0_b vss {0.15e-15*wire_scale}
Cw_band1_b band1_b vss {0.15e-15*wire_scale}
Cw_band2_b band2_b vss {0.15e-15*wire_scale}
Cw_band3_b band3_b vss {0.15e-15*wire_scale}
Cw_switch0 switch0 vss {0.15e-15*wire_scale}
Cw_switch1 switch1 vss {0.15e-15*wire_scale}
Cw_switch2 switch2 vss {0.15e-15*wire_scale}
Cw_switch3 switch3 vss {0.15e-15*wire_scale}
Cw_a1_cap0 a1_cap0 vss {0.15e-15*wire_scale}
Cw_a1_cap1 a1_cap1 vss {0.15e-15*wire_scale}
Cw_a1_cap2 a1_cap2 vss {0.15e-15*wire_scale}
Cw_a1_cap3 a1_cap3 vss {0.15e-15*wire_scale}
Cw_a2_cap0 a2_cap0 vss {0.15e-15*wire_scale}
Cw_a2_cap1 a2_cap1 vss {0.15e-15*wire_scale}
Cw_a2_cap2 a2_cap2 vss {0.15e-15*wire_scale}
Cw_a2_cap3 a2_cap3 vss {0.15e-15*wire_scale}
Cw_a3_cap0 a3_cap0 vss {0.15e-15*wire_scale}
Cw_a3_cap1 a3_cap1 vss {0.15e-15*wire_scale}
Cw_a3_cap2 a3_cap2 vss {0.15e-15*wire_scale}
Cw_a3_cap3 a3_cap3 vss {0.15e-15*wire_scale}
Cw_a4_cap0 a4_cap0 vss {0.15e-15*wire_scale}
Cw_a4_cap1 a4_cap1 vss {0.15e-15*wire_scale}
Cw_a4_cap2 a4_cap2 vss {0.15e-15*wire_scale}
Cw_a4_cap3 a4_cap3 vss {0.15e-15*wire_scale}
Cw_b1_cap0 b1_cap0 vss {0.15e-15*wire_scale}
Cw_b1_cap1 b1_cap1 vss {0.15e-15*wire_scale}
Cw_b1_cap2 b1_cap2 vss {0.15e-15*wire_scale}
Cw_b1_cap3 b1_cap3 vss {0.15e-15*wire_scale}
Cw_b2_cap0 b2_cap0 vss {0.15e-15*wire_scale}
Cw_b2_cap1 b2_cap1 vss {0.15e-15*wire_scale}
Cw_b2_cap2 b2_cap2 vss {0.15e-15*wire_scale}
Cw_b2_cap3 b2_cap3 vss {0.15e-15*wire_scale}
Cw_b3_cap0 b3_cap0 vss {0.15e-15*wire_scale}
Cw_b3_cap1 b3_cap1 vss {0.15e-15*wire_scale}
Cw_b3_cap2 b3_cap2 vss {0.15e-15*wire_scale}
Cw_b3_cap3 b3_cap3 vss {0.15e-15*wire_scale}
Cw_b4_cap0 b4_cap0 vss {0.15e-15*wire_scale}
Cw_b4_cap1 b4_cap1 vss {0.15e-15*wire_scale}
Cw_b4_cap2 b4_cap2 vss {0.15e-15*wire_scale}
Cw_b4_cap3 b4_cap3 vss {0.15e-15*wire_scale}
Cw_a1_tail a1_tail vss {0.15e-15*wire_scale}
Cw_a1_mirror a1_mirror vss {0.15e-15*wire_scale}
Cw_a1_pair a1_pair vss {0.15e-15*wire_scale}
Cw_a2_tail a2_tail vss {0.15e-15*wire_scale}
Cw_a2_mirror a2_mirror vss {0.15e-15*wire_scale}
Cw_a2_pair a2_pair vss {0.15e-15*wire_scale}
Cw_a3_tail a3_tail vss {0.15e-15*wire_scale}
Cw_a3_mirror a3_mirror vss {0.15e-15*wire_scale}
Cw_a3_pair a3_pair vss {0.15e-15*wire_scale}
Cw_a4_tail a4_tail vss {0.15e-15*wire_scale}
Cw_a4_mirror a4_mirror vss {0.15e-15*wire_scale}
Cw_a4_pair a4_pair vss {0.15e-15*wire_scale}
Cw_b1_tail b1_tail vss {0.15e-15*wire_scale}
Cw_b1_mirror b1_mirror vss {0.15e-15*wire_scale}
Cw_b1_pair b1_pair vss {0.15e-15*wire_scale}
Cw_b2_tail b2_tail vss {0.15e-15*wire_scale}
Cw_b2_mirror b2_mirror vss {0.15e-15*wire_scale}
Cw_b2_pair b2_pair vss {0.15e-15*wire_scale}
Cw_b3_tail b3_tail vss {0.15e-15*wire_scale}
Cw_b3_mirror b3_mirror vss {0.15e-15*wire_scale}
Cw_b3_pair b3_pair vss {0.15e-15*wire_scale}
Cw_b4_tail b4_tail vss {0.15e-15*wire_scale}
Cw_b4_mirror b4_mirror vss {0.15e-15*wire_scale}
Cw_b4_pair b4_pair vss {0.15e-15*wire_scale}
Cw_a1_buffer a1_buffer vss {0.15e-15*wire_scale}
Cw_a2_buffer a2_buffer vss {0.15e-15*wire_scale}
Cw_a3_buffer a3_buffer vss {0.15e-15*wire_scale}
Cw_a4_buffer a4_buffer vss {0.15e-15*wire_scale}
Cw_b1_buffer b1_buffer vss {0.15e-15*wire_scale}
Cw_b2_buffer b2_buffer vss {0.15e-15*wire_scale}
Cw_b3_buffer b3_buffer vss {0.15e-15*wire_scale}
Cw_b4_buffer b4_buffer vss {0.15e-15*wire_scale}
Cw_a2_dummy a2_dummy vss {0.15e-15*wire_scale}
Cw_a3_dummy a3_dummy vss {0.15e-15*wire_scale}
Cw_a4_dummy a4_dummy vss {0.15e-15*wire_scale}
Cw_b2_dummy b2_dummy vss {0.15e-15*wire_scale}
Cw_b3_dummy b3_dummy vss {0.15e-15*wire_scale}
Cw_b4_dummy b4_dummy vss {0.15e-15*wire_scale}

.ends vco
