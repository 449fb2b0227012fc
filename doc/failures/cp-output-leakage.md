# DN output leaked 170 nA into vctrl at ff_hot

With lvt PMOS loads and outputs at l=20n, a scratch run of the pump bench decks at ff_hot showed 170 nA flowing into vctrl at 0.2 V with UP and DN both off. The two output devices (18 fins in all) sit with their gates at vdd and 0.535 V across them, and lvt at l=20n leaks about 9.5 nA a fin there. At the lowest pump current of 55 uA that leakage alone would cost about 12 ps of static phase error, against 1 ps in the budget. We moved the symmetric loads, the output copies and the replica loads to rvt at l=40n, which leaks 0.63 nA a fin at ff_hot and still drives 9.8 uA a fin at 0.165 V at ss_cold. The pump bench now reports 11 nA at ff_hot and 0.09 nA at tt.
