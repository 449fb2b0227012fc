# Pump net charge past −5 ps at code 20

The first runs of the pump bench at the ends of the trim range took code 20, the lower end of the plan's range, and code 63. At 0.24 V the net charge behind the PFD read −5.49 ps at ss_hot and −5.10 ps at ff_hot, outside the ±5 ps of pump_net_charge (`signoff sim signoff/maklink.toml pump --corner X` on revision 4b9e8c6, schematic with estimated wire loads). The same runs gave −4.88 ps at tt, −4.52 ps at ss_cold and −4.46 ps at ff_cold, against −1.65 to −3.16 ps at code 36. In femtocoulombs the charge changes much less than the current does (−0.264 fC at code 20 and −0.242 fC at code 36, tt), so at a low code the same charge is divided by a smaller Icp. It is the fixed switching charge of the budget, not a current mismatch.

The trim cannot reach code 20. With the plan's largest gain (3 GHz/V), N = 14, vdd at +5 % and the count two high, |dcount| is 163 and the divider returns 24, so 24 is the lowest code that the controller can set. The bench now runs 24 and 63 (see the pump notes, section "Trim codes"). At code 24 and tt the same bench read −4.22 ps at 0.24 V (revision be604eb). The margin at code 24 is the smallest of the row, and a larger gain than the plan's would take the code below 24.
