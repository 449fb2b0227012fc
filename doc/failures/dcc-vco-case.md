# DCC bench: the VCO-driven case

The first runs of the VCO-driven case at ss_cold and ff_cold (`signoff sim signoff/maklink.toml dcc --corner ss_cold` and `--corner ff_cold`, on copies of the project) stopped in the operating point with "Transient op failed, timestep too small", after gmin and source stepping had failed. The log first warns of a singular matrix at internal nodes of the VCO's MOS capacitors, as in the loop bench, whose transistor run holds the ring the same way for its kick. The operating point at tt solved with the default settings. The case now tries the loop bench's solver settings in turn and says which one worked. At both corners the second set (gmin=1e-10 rshunt=1e9 itl1=500) solved it.

With those settings, the ff_cold run at the 2 ps step limit then lost its time step at 15.639 ns. The log names a node inside the band-0 tie cell, as in the failures of the VCO bench at 2 ps (failure note "VCO bench: largest step that converges"). The case was run again from the start at 1.5 ps and completed.

The case does not meet its budget of about 2 CPU-minutes a corner. At tt the case alone (the bench's own function run in a scratch folder with the VCO bench's netlists, schematic with estimated wire loads) took 315 s of CPU. It ran 40.1 ns in 20070 points, nearly all at the 2 ps limit, so a point costs about 16 ms against about 2.5 ms in the kit-driven cases, where the VCO's transistors are absent and the limit is 4 ps. The run is long because the settled test cuts it at 40 ns. From the mid-range trim the pin starts at 52.2 % and creeps down with a time constant of about 5 ns. Its duty over 20 periods was 50.13 % at 20 ns, 50.05 % at 25 ns, 50.02 % at 30 ns and 50.01 % at the cut. The preset, the settled test and the step range are kept as they are, so the case costs the CPU given in the DCC bench section of the bench run time notes.

The case now presets the integrator from the nominal cases' settled state, interpolated to a 50 % input. Scratch runs of the nominal cases and this case alone (copies of the bench whose main skipped the seeds and the range runs, run with `signoff sim signoff/maklink.toml dcc --corner X`) showed two things. With each node preset at its mean over the last 20 periods, the pin at tt started at 50.02 % but fell to 49.93 % within 4 ns. The averaging nodes ripple by about 16 mV peak to peak, and a preset at their mean put them about 3 mV off their ripple at the instant the ring started, which kicked the trim by 2.5 mV. Sampling the nodes 31 ps before each fall of `in` (where the VCO's `outb` first falls after the kick) removed the kick. What remains is the difference between the kit-driven and the VCO-driven balance. The first periods lie off the final duty by 0.07 % at tt, 0.15 % at ff_hot and 0.03 % (the other way) at ss_hot, and the loop takes that out with a time constant of 5 to 8 ns, more slowly at ss_hot.

In the full bench runs (`signoff sim signoff/maklink.toml dcc --corner X` on copies of the project) the settled test cut the case at 26.1 ns (tt), 18.0 ns (ss_cold), 29.1 ns (ss_hot) and 38.1 ns (ff_hot). At ff_cold the 2 ps run lost its time step at 15.64 ns again, before any cut, and the 1.5 ps run was cut at 21.0 ns. The case then took about 180 to 550 s of CPU a corner, still over its budget of about 2 CPU-minutes. Even a perfect preset could not bring it under about 14 ns, the earliest cut that the settled test allows, or about 110 s at 16 ms a point. The VCO-driven balance differs from the kit-driven one by 0.02 to 0.04 % of duty (the final duties against `duty_45_pct` and `duty_55_pct`), and at ss_hot an error of that size already keeps the case running for 29 ns.

Since the 2 ps run at ff_cold lost its time step at 15.64 ns in both full runs, that corner now starts at 1.5 ps and skips the lost 15.6 ns. The other corners keep 2 ps with the 1.5 ps rerun.

We then tried to correct the preset for the VCO's own input duty. A probe run of the same VCO-driven deck (1.5 ns, from the 50 % preset) measured the duty of `in` over its whole periods after the first, and the main run was preset at that duty instead of 50 %. The probe itself works: it read 49.654 % at tt and 49.565 % at ss_hot, where the case's last 20 periods give 49.654 % and 49.565 %. The preset got worse at every corner. Interpolating at the lower input raises the trim (0.3411 V to 0.3459 V at tt, 0.3589 V to 0.3742 V at ff_hot), and the pin's first periods then start farther from the final duty, as in the table below. In a `signoff sim signoff/maklink.toml dcc --corner tt` run of that version the pin was still 0.20 % above its final duty at 6.6 ns, where we stopped the run. The other corners were scratch runs of the probe and 4.5 ns of the case, preset from the nominal cases of that corner's bench run. So the kit-driven and the VCO-driven cases do not balance at the same duty of `in` measured at vdd/2, probably because the VCO's `outb` edges differ from those of the kit inverter. The 50 % preset lies closer at every corner, so the bench keeps it and has no probe. A better preset would need a measure of the VCO-driven balance itself, such as the drift of the trim in two short runs from different presets, which we have not tried.

| corner | probe duty of `in` (%) | start off the final duty, 50 % preset | start off, preset at the probe's duty |
|---|---|---|---|
| tt | 49.654 | +0.075 % | +0.377 % |
| ss_cold | 49.774 | -0.099 % | +0.109 % |
| ss_hot | 49.565 | -0.001 % | +0.369 % |
| ff_cold | 49.631 | +0.039 % | +0.327 % |
| ff_hot | 49.394 | +0.161 % | +0.535 % |

The start is the mean pin duty of periods 2 to 4 of the case, and the final duty is `vco_duty_pct` of the bench runs described under "Running the case beside the seed loop" in the DCC bench section of the bench run time notes (schematic with estimated wire loads).
