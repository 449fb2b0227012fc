# VCO corner spread larger than planned

The first bank used ideal capacitors of 7 fF a unit, scaled by cap_scale. The bench vco at ss_cold gave 19.5 % least overlap against 25 %, because the band 0 to band 1 step (13.6 %) was wider than the tuning span there. The same run put band 0 at 0.90 and band 15 at 0.72 of their tt frequencies at mid vctrl. Scratch runs after the bleeder was added found wider extremes, with band 15 at ff_cold running 1.63 times its tt frequency and band 0 at ss_hot 0.73 times, because the −20 % capacitor spread adds to the fast process. The bank and a fixed load on each node were changed to PMOS gate capacitors tied to vdd, which stay inverted over the ring swing and do not follow the passive spread, and band 15 at ff_cold fell to 1.26 times tt. The bench vco at tt now gives 6.34 GHz for band 0 and 2.70 GHz for band 15 at 0.35 V, with 41 % least overlap. The resized bank has not yet been run through the bench at the other corners.
