# Divider bench: time step too small at ff_cold

The bench `div` stopped at ff_cold in its first case (N = 14 at 3.5 GHz) with "Timestep too small" at 0.76 ns, at the drain of the kit INVx2 that drives clk. The same deck ran at tt and ss_cold, and the divider had toggled normally up to that point.

The maximum step was a fiftieth of the clock period, 5.7 ps at 3.5 GHz, so ngspice crossed the clock edges in large steps. When the divider switched on the same edge, Newton failed to converge and the step was cut back to nothing. Adding gmin, rshunt or xmu, or tightening the tolerances, only moved the failure to another edge.

The bench then used a fixed maximum step of 1 ps in every case, which later cuts raised (see "Divider bench: step limit above 1 ps"). With it the ff_cold run completes every case with count_error = 0. A fast corner takes about 8 minutes with two simulations at a time.
