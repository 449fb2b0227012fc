# Spur bench: eight seeds in one deck never reached their operating point

The first form of the spur bench put seeds 1 to 8 in one deck at vctrl 0.24 V, each as its own PFD, pump, bias and filter with renamed subcircuits, started as the pump bench's charge decks are (PFD in reset and the filter at vctrl by `.ic`, the rest solved). In a scratch run of that deck at tt (schematic, estimated wire loads) dynamic gmin stepping failed and true gmin stepping was still running after 13 CPU-minutes, so the run was stopped. The same deck with one seed converged, but its operating point alone took 9.5 of its 21.6 s (2581 iterations, from `rusage`).

The bench now runs one deck for each seed. Every deck gets the nominal pump and bias at rest (the model bench's `rest_state` deck) as a `.nodeset`, which cuts the operating point to a few iterations. A seed that fails now costs only its own case.
