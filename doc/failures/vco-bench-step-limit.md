# VCO bench: largest step that converges

To cut the bench's run time we tried step limits above the 1 ps that every point used before. In scratch runs at tt (one point a deck, otherwise the bench's deck), 2 ps ran at every point tried and 2.5 ps at band 0 and 0.2 V, but 3 ps stopped with "Timestep too small" at band 0 and 0.2 V and 4 ps at band 15 and 0.5 V. The bench at 2 ps (`signoff sim signoff/maklink.toml vco --corner ff_cold`) then stopped the same way in bands 0, 1 and 2, where the ring runs fastest.

Most of the failing scratch logs first warn of a singular matrix at an internal node of a MOS capacitor (a fixed load or a bank unit, whose drain, source and bulk share one net). Every one then names a node inside the band-0 tie cell as the trouble. The option changes we tried at 3 to 5 ps did not clear it: gear, itl4=100, xmu=0.1, trtol=1 and 3, gmin=1e-10, rshunt=1e9, KLU, pivrel=1e-2, pivtol=1e-18, and .ic on the band nets. We did not find the cause. Scratch runs at ff_cold with 1.5 and 1.75 ps completed in bands 0 to 7, so the bench now runs at 1.5 ps, three quarters of the smallest step that failed.
