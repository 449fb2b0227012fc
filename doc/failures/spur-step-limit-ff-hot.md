# Spur bench: a plain 20 ps step limit read three times the ripple at ff_hot

The 20 ps step limit was chosen on a comparison at tt, where it moved the ripple by 2 % from a 4 ps run. In the first full run at ff_hot (`signoff sim signoff/maklink.toml spur --corner ff_hot`, schematic, estimated wire loads) the worst case was seed 7 at 0.46 V with 145.8 µV, −64.1 dBc and 0.124 fC of charge left, the largest leftover of that corner. The same lock deck run again at a 4 ps limit (scratch run) read 75.3 µV and −0.039 fC, and at a 10 ps limit 105.6 µV and −0.078 fC. The first edge pair's charge moved from −0.014 fC at 20 ps to −0.134 fC at 10 ps, so the error sits in the pulses, where the truncation-error control let the step grow too early at the fast corner.

A source on a node of its own with a breakpoint every 4 ps from 20 ps before to 200 ps after each reference edge, and the 20 ps limit elsewhere, read 74.4 µV and −0.038 fC on the same deck, the same as a 500 ps window (74.4 µV) and close to 5 ps over 300 ps (73.7 µV). It took 9.5 CPU-seconds against about 7 for the plain 20 ps limit. The bench now uses that grid in every lock and charge deck.
