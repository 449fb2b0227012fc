# Spur bench: step grid cuts that moved the ripple

To bring the spur bench under 3 CPU-minutes a corner we tried several cuts to the 4 ps step grid around the edge pairs. Each was a scratch run of the bench's own decks, written by `signoff sim signoff/maklink.toml spur --corner X` (schematic, estimated wire loads), with only the grid or the step limit changed. The reference cases were seed 1 at 0.24 V at tt (42.40 µV) and seed 7 at 0.46 V at ff_hot (46.59 µV). The last column gives the change in time points of the deck that was cut. The runs without a grid around the first pair also had the 50 ps limit between the pairs, which on its own moved these cases by 0.02 % at most. Four of the cuts moved the figures by more than we accept.

| cut | tt, seed 1 | ff_hot, seed 7 | time points |
| --- | --- | --- | --- |
| grid every 10 ps around both pairs of the lock run | 40.86 µV (−3.6 %) | not run | −21 % |
| grid starting at the reference edge, not 20 ps before it | not run | 44.15 µV (−5.2 %) | −4 % |
| no grid around the lock run's first pair | 42.91 µV (+1.2 %) | 48.71 µV (+4.6 %) | −21 % |
| grid every 6 ps in the charge runs | see below | see below | −16 % |

The grid before the reference edge matters because the feedback edge leads it by up to 10 ps in the seeds with a negative offset, and at the fast corners the pump starts to move about 13 ps after that edge. With a 6 ps grid in the charge runs the charges moved by up to 0.003 fC (ff_cold, nominal cells, feedback 4 ps early), so the early slope moved by 0.6 % and a 10 ps offset would move by 0.06 ps. That is most of the 0.1 ps to which we hold the offsets when comparing benches, and the charge left in the lock run would move by about 0.008 fC, which is several microvolts of ripple.

The bench keeps the 4 ps grid around every measured pair (the charge runs and the lock run's second pair) and uses 10 ps only around the lock run's first pair, which read 42.45 µV (+0.1 %) and 47.04 µV (+1.0 %) on the same cases.
