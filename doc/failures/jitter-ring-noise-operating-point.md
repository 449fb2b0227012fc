# Jitter estimate: operating points of the ring noise deck

The ring noise deck holds the eight ring nodes and the rail at the ISF run's voltages and runs
`.noise` at 12 phases. At ff_cold (`signoff sim signoff/maklink.toml model --corner ff_cold`)
the first operating point failed after gmin and source stepping ("Transient op failed, timestep
too small") while every later one converged, and the bench exited with an error.

Two fixes were tried in scratch runs of the deck and dropped, because they converge to false
points. With `.option rshunt=1e9` the ff_cold deck ran, but a 24-phase copy of the tt deck gave
two phases with the floor header's mid node at -366 kV and 462 A in the rail's holding source,
and one device 400 times noisier than the floor header. The free-running L(1 MHz) read -62.7
dBc/Hz there against -91.3 from the sound phases. `.option gmin=1e-10 itl1=500` gave the same
kind of false point at tt and still failed the first operating point at ff_cold.

The deck now starts the header nodes from the ISF run's own levels (`.nodeset`), and runs one
`op` with 1 GOhm from every node to ground before the noise runs, with the shunt then lifted to
1e20 Ohm. The 24-phase tt copy gave the same densities with and without that first `op` (L(1 MHz)
-91.32 dBc/Hz both ways), and ff_cold runs. The bench also fails when any device is more than
three times noisier than the floor header's median, which is how the false points showed.
