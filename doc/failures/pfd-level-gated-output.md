# PFD output followed the input level

The first detector formed up as the AND of ref and an arm latch, and dn the same way from fb. The pfd bench passed at tt, but a scratch run with ref leading fb by 2.5 ns and 3.5 ns gave an average up minus dn of −0.375 and −0.125 of a period, where a tri-state detector gives +0.625 and +0.875. Because up fell with ref, dn was left high once the phase error passed half a period, and the detector pushed the loop the wrong way during acquisition. Each side now has a static latch that ref sets while armed and that holds until the reset, so up no longer depends on the ref level. The reset now clears that latch directly, which also took the arm latch out of the reset loop. The bench runs two more detectors at ±2.5 ns and prints wide_gain_error_ps, which was 1.8 ps at tt after the fix.
