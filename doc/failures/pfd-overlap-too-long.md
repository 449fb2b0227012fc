# PFD overlap too long at the slow corners

The first sizing gave an up and dn overlap (t_on_ps of the pfd bench) of 94 ps at tt and 108 ps at ss_cold, above the 100 ps allowed at ss_cold. Most of it was not the added delay but the output path, where a single-fin pull-up on the gate that forms up and a pass gate fighting the alignment pair took about 40 ps to clear up. With two-fin pull-ups and pass gates the overlap fell to 83 ps at ss_cold and 54 ps at ff_cold, but ss_hot then gave 98 ps, so the hot slow corner and not the cold one sets the longest overlap. The two long-gate delay stages were changed to minimum length, which gave 88 ps at ss_hot and 49 ps at ff_cold. The output latch that replaced that gate later clears straight from the reset line, and three minimum inverters of added delay bring the final detector back to 89 ps at ss_hot, 76 ps at ss_cold and 49 ps at ff_cold.
