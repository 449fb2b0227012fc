# Model bench: shorter offset run and faster decks

The offset run used to start with uic from the pump's state at rest. In a 60-cycle scratch run of
that deck at tt, the first time point already had bpr at 0.81 V and bp at 0.46 V, against 0.20 V
at rest, because uic starts the devices' internal nodes at zero. The charge a cycle then rang for
about 100 ns (from -5.8 fC through +3.4 fC) and stayed within 0.004 fC of -0.144 fC only from
cycle 41 on. The 28-cycle bench had averaged cycles 24 to 27 of that ringing, so its Q0 was off by
0.04 fC at tt and by up to 0.50 fC at ss_hot (60-cycle scratch runs of the same deck at every corner). Listing the internal nodes in `.ic` did not help, because ngspice
ignores an `.ic` on them ("IC on non-existent node"). The deck now lets ngspice find the operating
point with the rest state and the PFD's reset state held, as the pump bench does, and the charge
settles within four cycles.

Two other cuts did not work.

- The pump DC decks spend most of their time in the operating point (about 3500 iterations of
  dynamic gmin stepping at tt). With `gminsteps=0`, source stepping found the same currents
  (within 2e-5) in a quarter of the time at tt, ss_hot and ff_hot. At ss_cold and ff_cold it
  failed with "Transient op failed, timestep too small" in scratch runs of
  `maklink.fit.measure_pump_dc`, so the decks keep gmin stepping.
- A 50 ps step limit in the 8-cycle offset run gave the same charges as 20 ps at tt (within
  0.001 fC) but no less CPU (28 s against 29 s in a scratch run), because the time goes into the
  pulses. The limit stays at 20 ps.
