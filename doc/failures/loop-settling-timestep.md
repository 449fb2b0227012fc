# Loop: settling run stopped with "timestep too small"

The settling run (transistor PFD, pump, filter and bias around the behavioural oscillator)
stopped at tt with "Timestep too small" after 0.7 to 66 ns, naming a tie cell, the reference
inverter or a supply branch as the trouble node. The time moved with every change to the deck,
and the failure stayed when the pump, the bias, the filter, the behavioural sources or the kit
cells were taken out one at a time, but not when the PFD was taken out. With the default
charge tolerance ngspice grows the step to the 10 ps limit and then steps into the PFD's
femtofarad edges, where Newton does not recover. Tightening `chgtol` to 1e-17 (or a 4 ps step
limit, which is slower) removed it at tt, but at ff_hot trap with `chgtol=1e-17` still stopped
after 46 ns, with the tie cells replaced by sources as well. The settling run, which has no
ring, now uses gear with `chgtol=1e-17` and the 10 ps limit, which ran through at tt and
ff_hot.
