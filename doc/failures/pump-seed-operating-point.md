# Pump mismatch run: each seed's operating point from scratch

The first version of the seed loop ran each seed's UP and DN DC sweeps from scratch, like the nominal ones. At tt (`signoff sim signoff/maklink.toml pump --corner tt` in a scratch copy, schematic) the bench then took 189 CPU seconds against 115 for the bench without the loop, which is past the minute that the mismatch run may add. Nearly all of it was the operating points. ngspice needs dynamic gmin stepping for each one, with about 2300 to 2900 Newton iterations, and that is 3.4 s of the 3.6 s that one 16-point sweep takes. The sweep points after it cost almost nothing.

Each seed's sweeps now start from the first point of the nominal sweep of the same case, given as `.nodeset` on every node except the devices' and kit cells' internal ones. The operating point of seed 1 then takes 6 iterations and its 16-point sweep 0.15 s, and its UP current at 0.2 V differs from the sweep from scratch by 5 pA in 85 uA. All eight seeds' figures agree with the version from scratch to six digits (seed 2 reads -0.819857 against -0.819855 %), and the bench took 122 CPU seconds at tt, on a machine shared with other runs. At the other four corners we reran each seed deck of the bench's own run without its `.nodeset` lines. The currents differ by at most 4.6e-4 of their value (ff_cold, seed 2, at 0.2 V), inside ngspice's default reltol of 1e-3, and no seed's mismatch moves by more than 0.05 percentage points.
