# DN current turned on 6 ps after UP

The pump bench at tt first gave delta_up_minus_dn of 4.7 ps at vctrl 0.2 V and 3.9 ps at 0.5 V, with a net charge of -0.5 fC a cycle. The DN current waits for bpo to fall from vdd to bp, and with lvt pass gates and lvt pull-ups of 4 fins the pull-up kept fighting the pass gate until late in the dn edge. The UP switch, in contrast, conducts as soon as its gate clears the tail node by a threshold. We made the pass gates slvt with 6 fins, so they conduct at mid-rail, and the pull-ups rvt with 4 fins, so they release earlier on the rising edge and grip later on the falling one. The dummies on up, upb and dnb were changed to the same device types so that all four lines still see equal loads. The bench now gives 1.5 and -0.7 ps at tt, 0.7 and -1.7 ps at ss_cold, and 1.7 and -0.2 ps at ff_hot.
