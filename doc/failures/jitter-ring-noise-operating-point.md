# Jitter estimate: operating points of the ring noise deck

The ring noise deck holds the eight ring nodes and the rail at the ISF run's voltages and runs
`.noise` at 12 phases. At ff_cold (`signoff sim signoff/maklink.toml model --corner ff_cold`)
the first operating point failed after gmin and source stepping ("Transient op failed, timestep
too small") while every later one converged, and the bench exited with an error.

Three fixes were tried.

- `.option rshunt=1e9` alone: the ff_cold deck ran, but a 24-phase copy of the tt deck gave two
  phases with the floor header's mid node at -366 kV and 462 A in the rail's holding source, and
  one device 400 times noisier than the floor header. The free-running L(1 MHz) read -62.7 dBc/Hz
  there against -91.3 from the sound phases. `.option gmin=1e-10 itl1=500` gave the same kind of
  false point at tt and still failed the first operating point at ff_cold.
- One `op` with the 1 GOhm shunt before the noise runs, with the shunt then lifted to 1e20 Ohm:
  the tt copy gave the same densities as without it, and the first ff_cold phases ran, but the
  fourth phase failed in the bench's own ff_cold run.
- The shunt throughout, with the header nodes started from the ISF run's own levels by
  `.nodeset`: every phase of the 24-phase tt copy and of the ff_cold deck converged, the tt
  densities came out as without the shunt (L(1 MHz) -92.87 dBc/Hz both ways), and no device
  stood out. The deck keeps this.

The bench also fails when any device is more than three times noisier than the floor header's
median, which is how the false points showed.
