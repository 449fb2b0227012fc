# VCO bench start-up and time step

The first bench run at tt stopped at the first point with a failed operating point. The .ic kick on the ring nodes was applied through the DC solution, and with the tie cells' internal nodes the solver could not converge. The transients now start with uic, so the .ic values set the kick and the ring supply charges in well under a period. The next run at tt failed at band 14 with only two whole periods after start-up, because the 2 ns stop time was too short for the lowest bands, so the stop time now grows with the band code. After the bank moved to PMOS gate capacitors, the run at tt stopped at band 11 with "Timestep too small" at the extracted tie cell's internal node. Single-point reruns of that deck failed the same way with gmin, abstol, reltol and xmu changes, and also with the tie cells replaced by 1 Ohm resistors. They passed with ideal bank capacitors or with a 1 ps maximum step, so every point ran at 1 ps. The bench now runs at 1.5 ps, which was checked against 1 ps runs at tt and ff_cold (see the bench run time notes, and the failure note "VCO bench: largest step that converges" for the 2 ps failure at ff_cold).
