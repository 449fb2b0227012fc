# DCC bench: time step lost at ff_cold in the range run

In the first whole sign-off run the DCC bench stopped at ff_cold with "Timestep too small" at
the kit INVx2 that drives the DCC input, in the range case with a 70 % input (4 ps step
limit, 8.4 ns into the run). The 45 % and 55 % cases and all five seeds had finished, with a
worst duty of 49.40 %, but a bench that fails gives no figures, so the duty row is open at that
corner. The divider bench met the same failure at ff_cold with the same driver and cleared it
with a 1 ps step limit. That is the next change to try here, at the cost of about four times
the run time, or a smaller step only in the range runs.
