# Start-up bench: time step, cut, operating point and CPU

The first run at tt printed a failure for all seven cases. Each run was cut at the rising
edge that closes the steady cycles, and the waveform kept up to that time no longer held the
crossing, so the check after the run found one period too few. The cut is now at the first
time point after that edge.

With 3 ps steps the bench took 105.5 CPU-seconds at tt and 129.8 at ss_hot, over the 120
allowed a corner. Three steady cycles in place of four, a 4 ns slow ramp in place of 5 ns, a
shorter latched pulse and a slower poll of the raw file brought ss_hot to 107.9. ff_cold then
took 143.0 on a busy machine, and a 3 ns slow ramp brought it to 95.8 to 117.6.

Steps of 4 ps would have saved about a third of the held part of each run, but they lost the
time step in most cases at tt and ff_hot and in every case at ff_cold. At ff_cold every case
also lost it at 3 ps soon after the release, and the latched case lost it at 2.5 ps, with gear
at 4 ps and with reltol = 1e-4. ngspice named a node inside a kit tie cell each time, and the
tap node once the tie cells were replaced by sources in a copy of the deck, so the node it names
is not the cause. 1 fF of wire on the tie nets, gmin = 1e-10 and itl4 = 100 did not help either
(whole bench at ff_cold each). The latched case ran at 2 ps and at 1.5 ps. The VCO bench runs at
1.5 ps in its fast bands for the same reason. The bench now runs at 3 ps, and at 2 ps at
ff_cold, and a run that loses its step goes again at 2 ps (1.5 ps at ff_cold).

The latched case first held all eight ring nodes for its operating point, the high ones at
vdd. With the start-up devices removed that operating point failed at ss_hot with every solver
setting the project uses (``spice.SOLVER_OPTIONS``), and with the high nodes at 0.6 vdd it
failed at ss_hot with the devices in place. Holding only a1 and b1 low sets the same in-phase
state. It solved at every corner with the devices, and at tt and ss_hot without them.
