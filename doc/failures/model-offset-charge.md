# Model bench: the pump's net charge at zero phase error

The model takes the pump's net charge a cycle at zero phase error from the transistor PFD,
pump, bias and filter with aligned reference and feedback edges (the model bench's offset
deck). It took four tries to get a figure that means something.

1. The first deck started from the operating point and measured one cycle. At tt two runs gave
   -0.003 fC (third cycle) and -0.38 fC (second cycle). A twelve-cycle scratch run of that deck
   gave -0.29, -0.38, -0.004, 0.23, -1.48, 0.75, -0.51, -0.61, 0.46, -1.77, 1.51 and -1.19 fC
   with the pump of that time (before its precharge reservoirs), with 0.5 ps steps agreeing
   with 2 ps, so the spread was in the circuit.
2. At ss_cold and ff_cold the operating point of that deck failed (NaN on every node, trouble
   at a tie cell's internal node), and trap from power-up stopped with a time step too small at
   16 ns (`signoff sim signoff/maklink.toml model --corner ss_cold` and `--corner ff_cold`).
3. The deck then took the pump, bias and tie cells at rest from an operating point of their own,
   started from there with the PFD at zero, used gear with chgtol=1e-17, and averaged cycles 4
   and 5 of a 2 ns period. That gave about -5 fC at every corner (-5.5 fC at tt, -6.5 fC at
   ff_hot in `signoff sim signoff/maklink.toml model`), a static error of -50 to -67 ps in the
   model, and no cold start met the 20 ps lock window.
4. Scratch runs of the same start for 30 cycles at 4 ns showed that the -5 fC was the start of
   a slow settling, not the pump's steady state. At tt the charge went from -6.1 fC through
   -0.93 fC at 60 ns to -0.20 fC at 120 ns, and at ss_cold from -5.6 fC to -0.13 fC. The
   replica loop and the reservoirs (up to 2 pF behind 10 kOhm) take about 100 ns to reach
   their state under pulses. The deck now runs 28 cycles of the real 4 ns period with a 20 ps
   step limit and averages the last four, about 90 s of CPU, and the bench prints the drift
   over those four cycles.
5. That slow settling was not the pump's own. The deck started with uic, which puts the
   devices' internal nodes at zero, and the first step threw bpr to 0.81 V against 0.20 V at
   rest. With an operating point solved with the rest state and the PFD's reset held, the
   charge settles within four cycles, and the deck now runs 8 cycles (failure note "Model
   bench: shorter offset run and faster decks").
