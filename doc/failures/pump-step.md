# Pump bench: charge runs at a plain 2 ps step

To cut the CPU of the two runs with the pump behind the transistor PFD, we ran the bench's charge deck at 0.24 V with the step limit raised from 1 ps to 2 ps and nothing else changed (scratch runs of that deck at tt and ff_cold, schematic with estimated wire loads). net_charge_0p24_ps moved from −2.272 to −2.367 ps at tt and from −2.694 to −2.864 ps at ff_cold, and t_on_0p24_ps grew by 0.19 and 0.32 ps. At ff_cold that is 7 % of the 2.3 ps between the figure and the row's −5 ps, which is too much for a change of step alone.

Nearly every step of both the 1 ps and the 2 ps runs sat at the limit (all but 49 of the 6582 points at 1 ps and tt). With the default chgtol of 10 fC the truncation-error control never acts on nodes this small, so the limit alone sets the accuracy on every edge. The bench now lowers chgtol to 1e-18 C in the charge decks and raises the limit to 4 ps. The control then keeps the step near 1 ps around each edge and lets it grow between them, and the net charge stays within 0.051 ps of the 1 ps bench at every corner (`signoff sim signoff/maklink.toml pump --corner X`).
