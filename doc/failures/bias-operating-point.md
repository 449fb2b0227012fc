# Bias operating point diverged at the cold corners

At ss_cold the DC deck of the bias bench failed every fallback (gmin stepping, source stepping, transient operating point) with NaN on every node, and at ff_cold it did the same once the first fix was in. Replacing the tie cells with sources did not help, and almost any small change to the netlist made the same deck converge, so Newton was running away on nodes held only by leakage (tie cell internals and the middle nodes of off stacks). The bench decks now set rshunt=1e11, which puts 100 GOhm from every node to ground and moves the measured currents by at most 7 pA, and itl1=300. With both, all five corners converge. A deck that includes the bias block without these options may meet the same failure at the cold corners.
