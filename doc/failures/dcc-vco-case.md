# DCC bench: the VCO-driven case

The first runs of the VCO-driven case at ss_cold and ff_cold (`signoff sim signoff/maklink.toml dcc --corner ss_cold` and `--corner ff_cold`, on copies of the project) stopped in the operating point with "Transient op failed, timestep too small", after gmin and source stepping had failed. The log first warns of a singular matrix at internal nodes of the VCO's MOS capacitors, as in the loop bench, whose transistor run holds the ring the same way for its kick. The operating point at tt solved with the default settings. The case now tries the loop bench's solver settings in turn and says which one worked. At both corners the second set (gmin=1e-10 rshunt=1e9 itl1=500) solved it.

With those settings, the ff_cold run at the 2 ps step limit then lost its time step at 15.639 ns. The log names a node inside the band-0 tie cell, as in the failures of the VCO bench at 2 ps (failure note "VCO bench: largest step that converges"). The case was run again from the start at 1.5 ps and completed.

The case does not meet its budget of about 2 CPU-minutes a corner. At tt the case alone (the bench's own function run in a scratch folder with the VCO bench's netlists, schematic with estimated wire loads) took 315 s of CPU. It ran 40.1 ns in 20070 points, nearly all at the 2 ps limit, so a point costs about 16 ms against about 2.5 ms in the kit-driven cases, where the VCO's transistors are absent and the limit is 4 ps. The run is long because the settled test cuts it at 40 ns. From the mid-range trim the pin starts at 52.2 % and creeps down with a time constant of about 5 ns. Its duty over 20 periods was 50.13 % at 20 ns, 50.05 % at 25 ns, 50.02 % at 30 ns and 50.01 % at the cut. The preset, the settled test and the step range are kept as they are, so the case costs the CPU given in the DCC bench section of the bench run time notes.

The case now presets the integrator from the nominal cases' settled state, interpolated to a 50 % input. Scratch runs of the nominal cases and this case alone (copies of the bench whose main skipped the seeds and the range runs, run with `signoff sim signoff/maklink.toml dcc --corner X`) showed two things. With each node preset at its mean over the last 20 periods, the pin at tt started at 50.02 % but fell to 49.93 % within 4 ns. The averaging nodes ripple by about 16 mV peak to peak, and a preset at their mean put them about 3 mV off their ripple at the instant the ring started, which kicked the trim by 2.5 mV. Sampling the nodes 31 ps before each fall of `in` (where the VCO's `outb` first falls after the kick) removed the kick. What remains is the difference between the kit-driven and the VCO-driven balance. The first periods lie off the final duty by 0.07 % at tt, 0.15 % at ff_hot and 0.03 % (the other way) at ss_hot, and the loop takes that out with a time constant of 5 to 8 ns, more slowly at ss_hot.

In the full bench runs (`signoff sim signoff/maklink.toml dcc --corner X` on copies of the project) the settled test cut the case at 26.1 ns (tt), 18.0 ns (ss_cold), 29.1 ns (ss_hot) and 38.1 ns (ff_hot). At ff_cold the 2 ps run lost its time step at 15.64 ns again, before any cut, and the 1.5 ps run was cut at 21.0 ns. The case then took about 180 to 550 s of CPU a corner, still over its budget of about 2 CPU-minutes. Even a perfect preset could not bring it under about 14 ns, the earliest cut that the settled test allows, or about 110 s at 16 ms a point. We did not try a short probe run of the VCO case to correct the trim before the main run. The VCO-driven balance differs from the kit-driven one by 0.02 to 0.04 % of duty (the final duties against `duty_45_pct` and `duty_55_pct`), so a probe would have to measure that balance itself, and at ss_hot an error of that size already keeps the case running for 29 ns.

Since the 2 ps run at ff_cold lost its time step at 15.64 ns in both full runs, that corner now starts at 1.5 ps and skips the lost 15.6 ns. The other corners keep 2 ps with the 1.5 ps rerun.
