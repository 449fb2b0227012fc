# DCC bench: time step lost at ff_cold

In the whole sign-off run of the earlier CI the DCC bench stopped at ff_cold in the range case with a 70 % input. ngspice reported "Timestep too small" at 8.359 ns, at the drain of the kit INVx2 that drives the DCC input (xdriver.n_m0_d), with the 4 ps step limit. The nominal cases and all five seeds had finished, with a worst duty of 49.40 %, but a bench that fails gives no figures, so the duty row had no figure at that corner.

We ran the deck of that run alone in ngspice (schematic with estimated wire loads, 60 ns), and it stopped at the same point. The source is flat at 0 V there, 137 ps into the period, while the output buffer switches the pin's 50 fF. The nodes of the driver's input net, which the extraction ties to the source through milliohm resistors and attofarad capacitors, swing by about ±60 µV with the sign flipping on every 4 ps step, which is trapezoidal ringing on a stiff net. The step is cut all the way to 5e-24 s without Newton converging.

Each option was tried on its own in the same deck:

| change | result |
| --- | --- |
| itl4=100 | same failure at 8.359 ns |
| reltol=1e-4 | failed earlier, at 5.239 ns |
| xmu=0.4 (damped trapezoidal) | failed earlier, at 5.906 ns |
| xmu=0.45 | completed |
| gmin=1e-13, gmin=1e-15 | completed |
| abstol=1e-11, abstol=1e-10 | completed |
| method=gear | completed |
| 3 ps step limit | completed |
| 2 ps step limit | completed |

More Newton iterations and a damped trapezoidal rule did not help, while small changes to gmin or abstol in either direction cleared it. We take these passes to come from a different set of time points, not from a removed cause. The divider bench found the same with gmin, rshunt and xmu. We did not find the cause inside the driver cell.

The completed runs also showed that the step matters in this case. At the end of the 60 ns run, the 4 ps runs (gmin, abstol and xmu variants) and the gear run gave a correction of 10.43 to 10.45 %, the 3 ps run gave 10.82 % and the 2 ps run 10.83 %. Near the end of the trim range the 4 ps step understates the correction by about 0.4 %. For the 45 % and 55 % cases the step study in the note "DCC bench: larger step and paused runs" found 0.02 % between 4 and 3 ps.

The bench now runs a case that loses its time step again from the start at 2 ps and prints a line saying so. Every other case keeps the 4 ps limit, so its figures and run time stay as before. With this change, two runs of `signoff sim signoff/maklink.toml dcc --corner ff_cold` on copies of the project each reran only range_70 and gave range_pct = 10.83 % and duty_pct = 49.40 %, in 232 and 221 CPU seconds (schematic with estimated wire loads). A 2 ps limit for every case would cost about twice the run time.
