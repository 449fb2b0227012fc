# VCO bench: operating point with the regulator's loop closed

With b1 held at 0.35 V (failure note "VCO bench: the kick pumped the ring's rail"), the held ring's operating point solved at tt only. In scratch decks at ss_cold, ff_cold, ss_hot and ff_hot (sweep decks and decks with the loop's loads, eight in all), every deck lost it under KLU or the sparse solver, with gmin stepping or without, 1 GOhm or 100 MOhm shunts, pivot tolerances down to 1e-25, a gmin factor of 2, a .nodeset of the ring nodes at their held levels, and a .nodeset of every regulator node taken from an operating point of vreg alone. The same decks solved with b1 held at vdd, where the rail is pumped and vreg's loop is open. Holding b1 at 0.42 to 0.5 V solved exactly those decks whose regulated rail lay below the hold.

Fix: a DC sweep walks the hold on b1 from vdd down to 0.35 V in 10 mV steps, each point starting from the last, with every hold of the .ic line as a source. The transient then starts from the last point of the sweep through a .nodeset of every node. KLU with gmin=1e-10 and 1 GOhm shunts solved seven of the eight decks this way in 0.7 to 2 s. At ss_hot the decks with the loop's loads lost the sweep's first point under that set, and in the first whole run at ss_hot they solved only with the third or fourth set. Without the divider they solved, and with its TSPC stage held low (xdiv.half at 0 V, released with the ring) they solved under the first set, as did ten decks over the five corners in 0.6 to 4.4 s. The sweep also starts at or under vdd, because b1 above vdd forward-biases the drain of the start pull-up, which now sits on vdd.

Without the shunts the transient still lost the operating point of the decks with the loop's loads, even from that .nodeset, so the transient keeps them. 1 GOhm on the reference filter's node takes 0.7 mV off vref through the filter's 2.5 MOhm, which vreg passes on to vring at 19 MHz/mV. The transient therefore holds vref at the reference's own level in its operating point, and the filter's 5 us time constant moves it by about 1 uV in a run.

The step deck's supply was a PWL source without a DC value. The sweep then took vdd as 0 V and lost its first point under every setting, and the last set, with 100 MOhm shunts, solved the transient. Against a static pair that had solved with the first set, that run read 4.180 GHz in place of 4.498 GHz (ss_cold, band 0). The source now has a DC value, and the four pushing runs share one set of settings, so that a fallback set moves all of them alike.

In `make pushing` at ff_cold the continuation still lost its first point in some cases with one supply group moved, and not in others, under the same settings. One case then ran with the last set (100 MOhm shunts) while the rest shared the fifth, and its group read −8.5 MHz/mV. The runs that are compared now take the continuation at the corner's supply, with every group at vdd, and their transients solve their own operating point from its .nodeset. Runs that solve with different settings go again until all share one. The next `make pushing` at ff_cold solved every case under the first set.
