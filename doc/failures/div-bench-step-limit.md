# Divider bench: step limit above 1 ps

To shorten the bench we ran its hardest cases at ff_cold (N = 14 at 3.5 GHz, N = 14 and N = 18 at 7.8 GHz) with coarser step limits in scratch copies of `signoff sim signoff/maklink.toml div --corner ff_cold`. At 3 ps all three counted exactly. At 4 ps N = 18 at 7.8 GHz stopped with "Timestep too small" at the drain of the kit INVx2 that drives clk, the same node as in the first ff_cold failure, and at 6 ps all three stopped there. The bench then ran at 3 ps (the present limits are in "Divider bench: step limits above 4 ps"). Its whole ff_cold run at 3 ps counted every case exactly, and power_uw moved by 0.17 % from the 1 ps run.
