# DCC bench: larger step and paused runs

A larger step limit was tried first, on scratch copies of the bench's 45 % deck at tt (60 ns, schematic with estimated wire loads). At 5 ps the duty moved by -0.049 % against the 4 ps run and settle_ns went from 15.1 to 12.4 ns, while a 3 ps run gave -0.020 % and 13.5 ns, so the step noise at 4 ps is already a few hundredths of a percent. At 6 ps the run stopped with "Timestep too small" at the driver inverter after 6.4 ns, and at 8 ps after 0.19 ns. The step limit stays at 4 ps.

The first way of cutting each run once the duty had settled paused ngspice every 300 time points (`stop after` and `resume` in the control block) and measured the pin there. At tt (`signoff sim signoff/maklink.toml dcc --corner tt` on a copy of the project) it gave the same figures within 0.005 % at 0.72 times the CPU. Each resume moves the solution by up to 2e-5 V, though, and at ff_cold the 55 % case then stopped with "Timestep too small" at the driver inverter at 8.39 ns, where the uninterrupted run completes. Scratch copies of that deck to 12 ns failed or completed depending only on where the pauses fell. A pause by time (`stop when time > T`) is worse, because it also puts a breakpoint at T. The bench now lets ngspice run uninterrupted into a raw file, reads the file while it runs and kills the process once the check passes, so each case follows exactly the time points of a run to 60 ns.
