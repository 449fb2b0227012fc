# Spur bench: run time against the 4 CPU-minute budget

A single-seed lock deck at tt took 34 to 39 CPU-seconds for three reference periods at the pump bench's 4 ps step limit (scratch runs, schematic, estimated wire loads, on a machine with seven other simulations running). Sixteen such cases with an offset run each would have taken about 18 minutes a corner. With a 20 ps limit the deck took 21.6 s, and `rusage` put 9.5 s of that in the gmin stepping of the operating point.

What was tried on the lock deck at tt, seed 1 and 0.24 V, two periods, with the same offset in every run:

| change | ripple | net charge of the second period | CPU |
| --- | --- | --- | --- |
| 4 ps limit, chgtol 1e-18 (reference) | 110.8 µV | −0.145 fC | 18.6 s |
| 20 ps limit | 108.5 µV | −0.142 fC | 9.9 s |
| 50 ps limit | 100.3 µV | −0.130 fC | 8.3 s |

On a three-period run with aligned edges at the 20 ps limit, chgtol at 1e-17 instead of 1e-18 moved the net charge from −0.469 to −0.512 fC and the ripple from 350 to 382 µV, and saved 2.8 of 19.2 s.

The 50 ps limit and the larger chgtol moved the figures by about 10 % and saved little, because most of the CPU goes into the roughly 200 steps near 1 ps around each edge pair. The bench keeps chgtol at 1e-18 C and the 20 ps limit, and cuts the run time instead with a `.nodeset` from the nominal state at rest (the operating point then takes a few iterations), one edge pair for the aligned charge and two for the lock run.

With the plain 20 ps limit the whole bench took 223 to 258 s of CPU a corner (user and system time) in `signoff sim signoff/maklink.toml spur --corner X`, with seven other simulations on the machine. That limit proved wrong at the fast corners (failure note "Spur bench: a plain 20 ps step limit read three times the ripple at ff_hot"), and the 4 ps grid around every edge that replaced it brought the bench to 304 to 373 s a corner in the same kind of run, over the budget of 240 s. At ff_cold each vctrl took about 32 s for the VCO gain, 13 s for the nominal charge slopes and 17 s a seed (5 s for the aligned charge, 12 s for the lock run). Not tried for lack of time: a shorter grid after each edge (the pulse is over about 100 ps after it), and one VCO run a vctrl with the control voltage stepped half-way instead of two.

The next cuts left the 4 ps grid around every measured pair alone, because the cuts tried there moved single cases by up to 5 % of their ripple or a slope by 0.6 % (failure note "Spur bench: step grid cuts that moved the ripple"). A shorter grid after each edge does not hold either, since at ss_hot the pump current stays above 50 nA until 214 to 219 ps after the measured edge (lock runs of seeds 4 and 7 in the clean-clone run of 5493435). A 50 ps limit between the pairs, a 10 ps grid around the lock run's first pair and VCO runs stopped after two periods took 17 to 19 % of the time points off every corner in `signoff sim signoff/maklink.toml spur --corner X`. With five to seven simulations of other work on the machine the bench then took 159 to 264 s a corner, still over 240 s at ff_cold in that run, but about 150 to 170 s a corner at the CPU a time point of a nearly idle machine. One VCO run a vctrl with the control voltage stepped half-way was not tried.
