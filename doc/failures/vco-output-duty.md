# VCO output duty below 50 %

The VCO's output buffers are vdd inverters on a1 and b1, while the rings swing from 0 V to their own rail (0.45 to 0.56 V over the runs below, with peaks up to 0.59 V). The first inverter trips near 0.35 V, well above the ring's midpoint, and the ring edges are slow (about 16 mV/ps at tt), so out and outb rise late and fall early. They ran at 41.5 to 44.1 % duty at every band's 4.5 GHz point and corner, which is outside the 45 to 55 % input that the DCC bench tests. This is case R8 of the design review.

A stage that trips at the ring's own midpoint would not be enough. A ring node measured at the middle of its own swing runs at 47.0 to 49.6 %, because its rising and falling edges have different shapes. The difference a1 − b1 crosses zero exactly every half period, though, because the two rings are copies of each other in antiphase (50.000 % at tt, band 4). We therefore propose a differential first stage on each node pair. It is a PMOS pair on a1 and b1 with an NMOS mirror load and a tail tied on at vss, followed by the two inverters of the present buffer. The dummy buffers on a2 to a4 and b2 to b4 get the same stage, so every phase keeps an equal load. The change is a proposal and has not been applied to the VCO netlist.

## Runs

Every figure here comes from schematic netlists with the estimated wire loads, in scratch copies of the project. The study bench was `signoff sim signoff/maklink.toml vcoduty --corner X`, a bench that exists only in those copies and is not committed. It ran the present VCO and the proposed one (as a second cell) with the loads of the loop bench's VCO fit, which are the divider by 18 on out, and the enabled DCC with the output buffer into 50 fF on outb, plus 1 fF of wire on each. Each point starts from the ring kick (a1 at 0 V, b1 at vdd), runs at a 1.5 ps step limit for 0.1 ns plus 6.5 periods at 4.5 GHz, and measures duty at vdd/2 over the four or five whole periods after the second rising edge of out. The 4.5 GHz point of each band came from interpolating the VCO table of the last whole CI run at that corner, and every point landed within 0.7 % of 4.5 GHz. Only bands that reach 4.5 GHz within vctrl 0.2 to 0.5 V in that table were run.

## Duty at 4.5 GHz

| corner | band | vctrl (V) | f (GHz) | out, outb present (%) | out, outb proposed (%) | VCO supply present, proposed (mA) |
|---|---|---|---|---|---|---|
| tt | 4 | 0.438 | 4.501 | 42.9, 42.9 | 49.7, 49.7 | 2.13, 2.31 |
| tt | 5 | 0.321 | 4.514 | 43.3, 43.3 | 49.7, 49.7 | 2.16, 2.34 |
| ss_cold | 3 | 0.416 | 4.486 | 43.8, 43.8 | 49.8, 49.8 | 1.58, 1.71 |
| ss_cold | 4 | 0.304 | 4.523 | 44.1, 44.1 | 49.8, 49.8 | 1.60, 1.73 |
| ss_hot | 0 | 0.390 | 4.500 | 42.8, 42.8 | 49.6, 49.6 | 1.40, 1.53 |
| ss_hot | 1 | 0.215 | 4.511 | 43.6, 43.6 | 49.6, 49.6 | 1.44, 1.56 |
| ff_cold | 8 | 0.434 | 4.496 | 42.8, 42.8 | 49.6, 49.6 | 3.21, 3.48 |
| ff_cold | 9 | 0.342 | 4.505 | 43.1, 43.1 | 49.6, 49.6 | 3.26, 3.52 |
| ff_cold | 10 | 0.231 | 4.526 | 43.5, 43.4 | 49.6, 49.6 | 3.35, 3.61 |
| ff_hot | 5 | 0.420 | 4.500 | 41.5, 41.5 | 49.4, 49.4 | 2.92, 3.16 |
| ff_hot | 6 | 0.262 | 4.529 | 42.4, 42.4 | 49.4, 49.4 | 2.99, 3.22 |

The frequency column is the present VCO's. The proposed VCO ran at the same vctrl and came within 0.015 % of it. Over every point of the study, including bands 0 and 15 below from 1.8 to 8.6 GHz, the present VCO gave 41.0 to 45.2 % and the proposed one 49.2 to 49.9 %. We have not traced the offset of 0.1 to 0.8 % that is left, which is well inside the input range that the DCC bench tests.

## Band frequencies and supply

The new stage puts the same gate area on each ring node as the old first inverter (8 fins of gate on each node), so the bands do not move. Both VCOs ran in the same study bench at each corner.

| corner | band 0 at 0.2, 0.35, 0.5 V, present (GHz) | change, proposed (%) | band 15 at 0.2, 0.35, 0.5 V, present (GHz) | change, proposed (%) |
|---|---|---|---|---|
| tt | 6.702, 6.339, 5.896 | −0.01, −0.01, −0.02 | 2.907, 2.695, 2.451 | +0.01, +0.01, +0.01 |
| ss_cold | 6.237, 5.834, 5.401 | 0.00, −0.01, −0.02 | 2.774, 2.529, 2.281 | +0.01, 0.00, 0.00 |
| ss_hot | 4.872, 4.595, 4.245 | +0.01, +0.01, 0.00 | 2.170, 2.016, 1.831 | +0.02, +0.02, +0.02 |
| ff_cold | 8.617, 8.201, 7.675 | −0.01, −0.02, −0.03 | 3.644, 3.388, 3.086 | +0.01, +0.01, +0.01 |
| ff_hot | 6.905, 6.619, 6.242 | 0.00, 0.00, −0.01 | 2.979, 2.814, 2.607 | +0.02, +0.02, +0.02 |

The eight tails draw a static current, so the VCO supply rises by 0.12 mA (ss_hot) to 0.27 mA (ff_cold), about 8 % of the VCO, or 0.13 mW at tt.

The VCO bench itself was run with the proposed netlist at tt and ff_cold (`signoff sim signoff/maklink.toml vco`, in scratch copies whose VCO bench also ran the 4.5 GHz duty points). Its figures moved by no more than 0.02 % in frequency, 0.1 % in gain and 0.05 points in overlap, and power_mw rose from 1.506 to 1.631 mW at tt and from 2.396 to 2.589 mW at ff_cold. The bench's CPU rose by about 14 to 17 % (from 408 to 478 s at tt and from 431 to 491 s at ff_cold, on a shared machine), because the VCO has 40 more transistors in every run.

## Mismatch

The pair and its mirror are small, so their offsets are the main risk for this stage. Four ngspice runs at tt, band 4 and vctrl 0.4375 V, with the header that signoff wrote and random threshold shifts on every VCO transistor (seeds 1 to 4, 10 mV over the square root of the fin count), gave 48.9 to 50.0 % on out and 49.0 to 50.2 % on outb. They also show that the pair node reaches 0.68 V, so the PMOS of the inverter behind it is off while that node is high.

## Proposed netlist change

```diff
--- a/spice/vco.sp
+++ b/spice/vco.sp
@@ -209,37 +209,81 @@
 Nb4_cap3 vdd b4_cap3 vdd vdd pmos_lvt nfin=832 l=20n
 Nb4_clear3 b4_cap3 band3_b vss vss nmos_lvt nfin=8 l=20n
 
-* output and dummy buffers
-Na1_b1p a1_buffer a1 vdd vdd pmos_lvt nfin=4 l=20n  $ 4 fins: under 1 % of the node load
-Na1_b1n a1_buffer a1 vss vss nmos_lvt nfin=4 l=20n
-Na1_b2p out a1_buffer vdd vdd pmos_lvt nfin=6 l=20n  $ 6 fins: drives INVx2 and 1 fF
+* output and dummy stages
+* Each stage compares a node with its antiphase partner, so it switches where the two rings
+* cross (near 0.23 V at tt) instead of where a vdd inverter trips on the 0 to 0.5 V swing.
+* A ring node alone is no better at its own midpoint (47 to 49.6 %), because its edges differ.
+* The pair is PMOS because an NMOS pair has no headroom at that common mode.
+Na1_tail a1_tail vss vdd vdd pmos_lvt nfin=2 l=20n  $ 2 fins: about 23 uA at tt, gate at vss so no bias is needed
+Na1_minus a1_mirror a1 a1_tail vdd pmos_slvt nfin=4 l=20n  $ 4 fins SLVT: headroom for the tail above the 0.23 V crossing
+Na1_plus a1_pair b1 a1_tail vdd pmos_slvt nfin=4 l=20n
+Na1_diode a1_mirror a1_mirror vss vss nmos_lvt nfin=2 l=20n  $ 2 fins: small gate load on the mirror node
+Na1_sink a1_pair a1_mirror vss vss nmos_lvt nfin=2 l=20n
+Na1_b1p a1_buffer a1_pair vdd vdd pmos_lvt nfin=2 l=20n  $ 2 fins: light load on the pair
+Na1_b1n a1_buffer a1_pair vss vss nmos_lvt nfin=2 l=20n
+Na1_b2p out a1_buffer vdd vdd pmos_lvt nfin=6 l=20n  $ 6 fins: drives the divider or the DCC and 1 fF
 Na1_b2n out a1_buffer vss vss nmos_lvt nfin=6 l=20n
-Na2_b1p a2_buffer a2 vdd vdd pmos_lvt nfin=4 l=20n
-Na2_b1n a2_buffer a2 vss vss nmos_lvt nfin=4 l=20n
+Na2_tail a2_tail vss vdd vdd pmos_lvt nfin=2 l=20n
+Na2_minus a2_mirror a2 a2_tail vdd pmos_slvt nfin=4 l=20n
+Na2_plus a2_pair b2 a2_tail vdd pmos_slvt nfin=4 l=20n
+Na2_diode a2_mirror a2_mirror vss vss nmos_lvt nfin=2 l=20n
+Na2_sink a2_pair a2_mirror vss vss nmos_lvt nfin=2 l=20n
+Na2_b1p a2_buffer a2_pair vdd vdd pmos_lvt nfin=2 l=20n
+Na2_b1n a2_buffer a2_pair vss vss nmos_lvt nfin=2 l=20n
 Na2_b2p a2_dummy a2_buffer vdd vdd pmos_lvt nfin=6 l=20n
 Na2_b2n a2_dummy a2_buffer vss vss nmos_lvt nfin=6 l=20n
-Na3_b1p a3_buffer a3 vdd vdd pmos_lvt nfin=4 l=20n
-Na3_b1n a3_buffer a3 vss vss nmos_lvt nfin=4 l=20n
+Na3_tail a3_tail vss vdd vdd pmos_lvt nfin=2 l=20n
+Na3_minus a3_mirror a3 a3_tail vdd pmos_slvt nfin=4 l=20n
+Na3_plus a3_pair b3 a3_tail vdd pmos_slvt nfin=4 l=20n
+Na3_diode a3_mirror a3_mirror vss vss nmos_lvt nfin=2 l=20n
+Na3_sink a3_pair a3_mirror vss vss nmos_lvt nfin=2 l=20n
+Na3_b1p a3_buffer a3_pair vdd vdd pmos_lvt nfin=2 l=20n
+Na3_b1n a3_buffer a3_pair vss vss nmos_lvt nfin=2 l=20n
 Na3_b2p a3_dummy a3_buffer vdd vdd pmos_lvt nfin=6 l=20n
 Na3_b2n a3_dummy a3_buffer vss vss nmos_lvt nfin=6 l=20n
-Na4_b1p a4_buffer a4 vdd vdd pmos_lvt nfin=4 l=20n
-Na4_b1n a4_buffer a4 vss vss nmos_lvt nfin=4 l=20n
+Na4_tail a4_tail vss vdd vdd pmos_lvt nfin=2 l=20n
+Na4_minus a4_mirror a4 a4_tail vdd pmos_slvt nfin=4 l=20n
+Na4_plus a4_pair b4 a4_tail vdd pmos_slvt nfin=4 l=20n
+Na4_diode a4_mirror a4_mirror vss vss nmos_lvt nfin=2 l=20n
+Na4_sink a4_pair a4_mirror vss vss nmos_lvt nfin=2 l=20n
+Na4_b1p a4_buffer a4_pair vdd vdd pmos_lvt nfin=2 l=20n
+Na4_b1n a4_buffer a4_pair vss vss nmos_lvt nfin=2 l=20n
 Na4_b2p a4_dummy a4_buffer vdd vdd pmos_lvt nfin=6 l=20n
 Na4_b2n a4_dummy a4_buffer vss vss nmos_lvt nfin=6 l=20n
-Nb1_b1p b1_buffer b1 vdd vdd pmos_lvt nfin=4 l=20n
-Nb1_b1n b1_buffer b1 vss vss nmos_lvt nfin=4 l=20n
+Nb1_tail b1_tail vss vdd vdd pmos_lvt nfin=2 l=20n
+Nb1_minus b1_mirror b1 b1_tail vdd pmos_slvt nfin=4 l=20n
+Nb1_plus b1_pair a1 b1_tail vdd pmos_slvt nfin=4 l=20n
+Nb1_diode b1_mirror b1_mirror vss vss nmos_lvt nfin=2 l=20n
+Nb1_sink b1_pair b1_mirror vss vss nmos_lvt nfin=2 l=20n
+Nb1_b1p b1_buffer b1_pair vdd vdd pmos_lvt nfin=2 l=20n
+Nb1_b1n b1_buffer b1_pair vss vss nmos_lvt nfin=2 l=20n
 Nb1_b2p outb b1_buffer vdd vdd pmos_lvt nfin=6 l=20n
 Nb1_b2n outb b1_buffer vss vss nmos_lvt nfin=6 l=20n
-Nb2_b1p b2_buffer b2 vdd vdd pmos_lvt nfin=4 l=20n
-Nb2_b1n b2_buffer b2 vss vss nmos_lvt nfin=4 l=20n
+Nb2_tail b2_tail vss vdd vdd pmos_lvt nfin=2 l=20n
+Nb2_minus b2_mirror b2 b2_tail vdd pmos_slvt nfin=4 l=20n
+Nb2_plus b2_pair a2 b2_tail vdd pmos_slvt nfin=4 l=20n
+Nb2_diode b2_mirror b2_mirror vss vss nmos_lvt nfin=2 l=20n
+Nb2_sink b2_pair b2_mirror vss vss nmos_lvt nfin=2 l=20n
+Nb2_b1p b2_buffer b2_pair vdd vdd pmos_lvt nfin=2 l=20n
+Nb2_b1n b2_buffer b2_pair vss vss nmos_lvt nfin=2 l=20n
 Nb2_b2p b2_dummy b2_buffer vdd vdd pmos_lvt nfin=6 l=20n
 Nb2_b2n b2_dummy b2_buffer vss vss nmos_lvt nfin=6 l=20n
-Nb3_b1p b3_buffer b3 vdd vdd pmos_lvt nfin=4 l=20n
-Nb3_b1n b3_buffer b3 vss vss nmos_lvt nfin=4 l=20n
+Nb3_tail b3_tail vss vdd vdd pmos_lvt nfin=2 l=20n
+Nb3_minus b3_mirror b3 b3_tail vdd pmos_slvt nfin=4 l=20n
+Nb3_plus b3_pair a3 b3_tail vdd pmos_slvt nfin=4 l=20n
+Nb3_diode b3_mirror b3_mirror vss vss nmos_lvt nfin=2 l=20n
+Nb3_sink b3_pair b3_mirror vss vss nmos_lvt nfin=2 l=20n
+Nb3_b1p b3_buffer b3_pair vdd vdd pmos_lvt nfin=2 l=20n
+Nb3_b1n b3_buffer b3_pair vss vss nmos_lvt nfin=2 l=20n
 Nb3_b2p b3_dummy b3_buffer vdd vdd pmos_lvt nfin=6 l=20n
 Nb3_b2n b3_dummy b3_buffer vss vss nmos_lvt nfin=6 l=20n
-Nb4_b1p b4_buffer b4 vdd vdd pmos_lvt nfin=4 l=20n
-Nb4_b1n b4_buffer b4 vss vss nmos_lvt nfin=4 l=20n
+Nb4_tail b4_tail vss vdd vdd pmos_lvt nfin=2 l=20n
+Nb4_minus b4_mirror b4 b4_tail vdd pmos_slvt nfin=4 l=20n
+Nb4_plus b4_pair a4 b4_tail vdd pmos_slvt nfin=4 l=20n
+Nb4_diode b4_mirror b4_mirror vss vss nmos_lvt nfin=2 l=20n
+Nb4_sink b4_pair b4_mirror vss vss nmos_lvt nfin=2 l=20n
+Nb4_b1p b4_buffer b4_pair vdd vdd pmos_lvt nfin=2 l=20n
+Nb4_b1n b4_buffer b4_pair vss vss nmos_lvt nfin=2 l=20n
 Nb4_b2p b4_dummy b4_buffer vdd vdd pmos_lvt nfin=6 l=20n
 Nb4_b2n b4_dummy b4_buffer vss vss nmos_lvt nfin=6 l=20n
 
@@ -328,6 +372,30 @@
 Cw_b4_cap1 b4_cap1 vss {0.15e-15*wire_scale}
 Cw_b4_cap2 b4_cap2 vss {0.15e-15*wire_scale}
 Cw_b4_cap3 b4_cap3 vss {0.15e-15*wire_scale}
+Cw_a1_tail a1_tail vss {0.15e-15*wire_scale}
+Cw_a1_mirror a1_mirror vss {0.15e-15*wire_scale}
+Cw_a1_pair a1_pair vss {0.15e-15*wire_scale}
+Cw_a2_tail a2_tail vss {0.15e-15*wire_scale}
+Cw_a2_mirror a2_mirror vss {0.15e-15*wire_scale}
+Cw_a2_pair a2_pair vss {0.15e-15*wire_scale}
+Cw_a3_tail a3_tail vss {0.15e-15*wire_scale}
+Cw_a3_mirror a3_mirror vss {0.15e-15*wire_scale}
+Cw_a3_pair a3_pair vss {0.15e-15*wire_scale}
+Cw_a4_tail a4_tail vss {0.15e-15*wire_scale}
+Cw_a4_mirror a4_mirror vss {0.15e-15*wire_scale}
+Cw_a4_pair a4_pair vss {0.15e-15*wire_scale}
+Cw_b1_tail b1_tail vss {0.15e-15*wire_scale}
+Cw_b1_mirror b1_mirror vss {0.15e-15*wire_scale}
+Cw_b1_pair b1_pair vss {0.15e-15*wire_scale}
+Cw_b2_tail b2_tail vss {0.15e-15*wire_scale}
+Cw_b2_mirror b2_mirror vss {0.15e-15*wire_scale}
+Cw_b2_pair b2_pair vss {0.15e-15*wire_scale}
+Cw_b3_tail b3_tail vss {0.15e-15*wire_scale}
+Cw_b3_mirror b3_mirror vss {0.15e-15*wire_scale}
+Cw_b3_pair b3_pair vss {0.15e-15*wire_scale}
+Cw_b4_tail b4_tail vss {0.15e-15*wire_scale}
+Cw_b4_mirror b4_mirror vss {0.15e-15*wire_scale}
+Cw_b4_pair b4_pair vss {0.15e-15*wire_scale}
 Cw_a1_buffer a1_buffer vss {0.15e-15*wire_scale}
 Cw_a2_buffer a2_buffer vss {0.15e-15*wire_scale}
 Cw_a3_buffer a3_buffer vss {0.15e-15*wire_scale}
```

## Not done yet

The proposed stage has been through the VCO bench at tt and ff_cold only. It has not been run through the VCO bench at the other three corners, nor through the divider, DCC, model or loop benches, and no DCC case driven by the transistor VCO exists yet. The DCC ran in the study only as a load, for about 1.5 ns from power-up, so its clk_out duty was not measured.
