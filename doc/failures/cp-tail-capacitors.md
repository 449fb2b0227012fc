# MOS capacitors on the tail drains skewed the UP timing

"Design of a Low-Mismatch Charge Pump for High-Performance Integrated Phase-Locked Loops" (section 4.3) places MOS capacitors on the drains of both tail current sources. We tried 100 fins of pmos_slvt (about 10 fF) on tailu and taild together with the precharge reservoirs. In scratch runs at tt, with the PFD driving the pump at vctrl 0.46 V, the UP current overshot to 148 uA for about 20 ps after each UP edge, because the tail node dips while both switches of a half conduct and the capacitor then recharges through the on switch. In a scratch run of the pump bench at tt, delta_up_minus_dn at vctrl 0.5 V went from -0.8 ps to -8.0 ps, against 2 ps in the static-error budget, and the net charge behind the PFD at 0.24 V was -0.22 fC a cycle with the capacitors against -0.14 fC without them. The capacitors were left out, and the reservoirs alone carry the fix.
