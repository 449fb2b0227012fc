# Pump bench: a pieced-together start for the cp_en deck ran to NaN at the cold corners

To save the cp_en deck's gmin stepping, we gave it a `.nodeset` built from two DC sweeps: the drivers from the sweep with both halves off, the pump and bias from the sweep with cp_en low, and the cp_en inverter copied from the UP driver, whose input is also high. At tt the deck ran, but still with gmin stepping. At ss_cold and ff_cold ngspice found every node at NaN and stopped on "Timestep too small; initial timepoint: trouble with node cpen" (`signoff sim signoff/maklink.toml pump --corner X`, revision 4b9e8c6 with that start). With cp_en low the tails and the nodes around them are held only by leakage, and the sweep with cp_en low had UP and DN on, so the guess for those nodes was far off.

The cp_en deck now starts from scratch, as it did before. The decks that do take a start (charge, timing and replica step) take the state of their own code and vctrl from the sweep with both halves off, which covers every node of the deck that the sweep has. At tt none of them needed gmin stepping, and at ff_hot two of the six charge decks still did (revision a8bdb3b).
