# Pump: upb's dummy pass devices carry more gate charge than dnb's real ones

The dummies on upb were sized to match dnb's loads in fins, but not in charge. dnb drives the two PMOS pass devices of the MUX and the bpo switch, whose channels sit near bp2 and bp (0.2 to 0.5 V) while DN is on. upb's two PMOS dummies (Ndumupbp1 and Ndumupbp2) have their source and drain at vdd, so their channels invert fully whenever upb is low and the line moves more charge at each edge than dnb does.

A fix is to put those two dummies' source on offn, which the offn buffer holds at vctrl, with their drain tied to offn through 1 MOhm as the NMOS dummies already are. We tried that in a scratch copy of `spice/cp.sp` (`signoff sim signoff/maklink.toml pump --corner tt`, schematic with estimated wire loads). UP turned on 0.16 ps and off 0.09 ps earlier at vctrl 0.2 V, the DN timing did not move, and the net charge behind the PFD went from -0.211 to -0.208 fC at 0.24 V and from -0.053 to -0.047 fC at 0.46 V (-2.26 to -2.23 ps and -0.53 to -0.48 ps). The error is real but worth about 0.05 ps at tt, so the fix can go in with the pump's resizing.

The fix is now in `spice/cp.sp`, with the pump's resizing of note "Pump mismatch: sizing tries toward the 3 % stretch row" (T4). Rerun alone on the first pump in a scratch copy at tt, it gave the figures above to the printed digits. On the resized pump the two changes do not add: T4 alone reads -2.44 / -0.15 ps and T4 with the fix -2.56 / -0.24 ps at tt, so with the longer tails the fix moves the net charge by about 0.1 ps the other way. Both shifts are far inside the row of +-5 ps. The fix was not run alone at the other corners, and the figures of both changes at every corner are in the pump's sizing note.
