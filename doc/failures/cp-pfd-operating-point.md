# Pump bench behind the PFD stopped at the operating point at ss_cold

The first run of the pump bench with the transistor PFD driving the pump (`signoff sim signoff/maklink.toml pump --corner ss_cold`) stopped in its first PFD deck with "Transient op failed, timestep too small". Dynamic gmin, true gmin and source stepping all gave up, with the singular-matrix warnings on the PFD's reset gate. The same deck converged at tt and ss_hot, and `.option gminsteps`, `srcsteps`, `itl6` and a lower `rshunt` did not help. A `.nodeset` of the latch nodes did not help either. An `.ic` that starts the PFD's internal nodes in the reset state (every latch node at 0 or vdd as the tt operating point has them, ref and fb low) lets the operating point converge at ss_cold, and at tt it gives the same state as before. The bench now sets that `.ic`.

The DC sweeps at ss_cold had a related failure. With 16 points from 0.2 to 0.5 V, the case with cp_en low stopped at vctrl 0.22 V on an internal node of the TIELO cell, and `itl2=300` (the DC sweep's iteration limit) lets it through.
