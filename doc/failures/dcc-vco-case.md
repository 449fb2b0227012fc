# DCC bench: the VCO-driven case

The first runs of the VCO-driven case at ss_cold and ff_cold (`signoff sim signoff/maklink.toml dcc --corner ss_cold` and `--corner ff_cold`, on copies of the project) stopped in the operating point with "Transient op failed, timestep too small", after gmin and source stepping had failed. The log first warns of a singular matrix at internal nodes of the VCO's MOS capacitors, as in the loop bench, whose transistor run holds the ring the same way for its kick. The operating point at tt solved with the default settings. The case now tries the loop bench's solver settings in turn and says which one worked. At both corners the second set (gmin=1e-10 rshunt=1e9 itl1=500) solved it.

With those settings, the ff_cold run at the 2 ps step limit then lost its time step at 15.639 ns. The log names a node inside the band-0 tie cell, as in the failures of the VCO bench at 2 ps (failure note "VCO bench: largest step that converges"). The case was run again from the start at 1.5 ps and completed.

The case does not meet its budget of about 2 CPU-minutes a corner. At tt the case alone (the bench's own function run in a scratch folder with the VCO bench's netlists, schematic with estimated wire loads) took 315 s of CPU. It ran 40.1 ns in 20070 points, nearly all at the 2 ps limit, so a point costs about 16 ms against about 2.5 ms in the kit-driven cases, where the VCO's transistors are absent and the limit is 4 ps. The run is long because the settled test cuts it at 40 ns. From the mid-range trim the pin starts at 52.2 % and creeps down with a time constant of about 5 ns. Its duty over 20 periods was 50.13 % at 20 ns, 50.05 % at 25 ns, 50.02 % at 30 ns and 50.01 % at the cut. The preset, the settled test and the step range are kept as they are, so the case costs the CPU given in the DCC bench section of the bench run time notes.
