# PFD bench stopped at the operating point

The first pfd bench run at tt stopped before the transient, because ngspice needed gmin stepping for the operating point and printed a singular matrix warning at the MOS load capacitors, which the run helper treats as an error. The warning came only from devices whose drain, source and bulk are all tied to one node (the pump switch gate loads in the bench and the dummy reset gate's load inside the block). The bench now starts the transient from power-up (uic) and leaves the first reference cycle out of every figure. Inside the block the dummy reset gate now drives a real inverter, the same as the first delay stage, so the block itself carries no tied MOS capacitor.
