# Replica loop out of headroom at code 63 and ss_hot

At code 63, ss_hot and vctrl 0.46 V the replica loop cannot hold bp2 at vctrl. Before the step of the replica deck bp2 sits 24.3 mV below vctrl, and it takes only 48 % of a 5 mV step. The DN current there is 121.4 µA against 129.5 µA for UP, 6.5 % low (`signoff sim signoff/maklink.toml pump --corner ss_hot` on revision a8bdb3b, schematic with estimated wire loads, and the same on be604eb before the compensation change, since the DC state does not depend on it). At code 36 the same point gives 2.7 mV, and at tt and code 63 1.5 mV.

The replica's bp load (Nrepbias, 8 fins) has to carry half the tail current with only vdd − vctrl across it, 0.2 V at 0.665 V. That bp2 follows only half of a small step shows that the loop has lost most of its gain there, so the amplifier has run out of range. We did not probe bp at that point. The output copy (Noutbias) is short of current in the same way. The net charge behind the PFD still reads +1.53 ps at that point, inside the row, and no row of the project looks at the DC mismatch at the end codes.

Not fixed in this round. A wider replica load and copy would give the headroom, but the copy is switched at its gates, and growing it slowed the DN turn-on and moved the net charge at 0.24 V past its row (failure note "Pump mismatch: sizing tries toward the 3 % stretch row", try T4). In the model bench of the clean-clone run of c381db4 the trim gave 51 at most at ss_hot, which was not run here.
