# Spur bench: time step too small at ff_cold

In the first run of the spur bench at ff_cold (`signoff sim signoff/maklink.toml spur --corner ff_cold`, schematic, estimated wire loads), two of the 16 cases stopped with "Timestep too small" at 0.26 ns, on the first edge pair: the aligned-charge run of seed 5 at 0.46 V and the lock run of seed 7 at 0.46 V. Both named `xtiehi.n_m0_g`, the internal gate of the TIEHI kit cell that ties cp_en and the code bits, which only leakage holds. The other 14 cases at that corner and every case at tt and ss_cold ran with trap.

The same two decks with `method=gear` and nothing else changed ran to the end, and on seed 8 at 0.46 V, which trap completed, gear read 72.2 µV of ripple against 73.4 µV. The bench now runs a deck again with gear when trap stops with a time step too small, says so in its log, and keeps the gear run's figures for that case. After the 4 ps step grid around the edges was added (failure note "Spur bench: a plain 20 ps step limit read three times the ripple at ff_hot"), no deck at any corner needed gear.
