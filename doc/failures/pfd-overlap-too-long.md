# PFD overlap too long at the slow corners

The first sizing gave an up and dn overlap (t_on_ps of the pfd bench) of 94 ps at tt and 108 ps at ss_cold, above the 100 ps allowed at ss_cold. Most of it was not the added delay but the output path, where a single-fin pull-up on the latch node and a pass gate fighting the alignment pair took about 40 ps to clear up. With wider pull-ups and pass gates the overlap fell to 83 ps at ss_cold and 54 ps at ff_cold, but ss_hot then gave 98 ps, so the slow corner that sets the overlap is the hot one and not the cold one. The two long-gate delay stages were changed to minimum length, which brought ss_hot to 88 ps and kept ff_cold at 49 ps. The final detector clears the output latch straight from the reset line and uses three minimum inverters of added delay.
