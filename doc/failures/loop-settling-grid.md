# Loop: coarser steps between the edges of the settling run

To cut the settling run's CPU we tried larger steps away from the edges. Every trial below is
a scratch run of the settling deck that the whole `signoff run` of revision 5493435 wrote for
`loop` (schematic, estimated wire loads), cut at 140 ns, which holds 19 reference edges after
the step. Each was compared edge by edge with that run's offsets. The uniform 10 ps limit took
54,200 Newton iterations on the tt cut.

1. A 40 or 50 ps limit, with windows of breakpoints around the reference edges only, stopped
   at tt with "Timestep too small" at 2.06 ns. The first feedback edge comes there while the
   pump is still held off, and that edge of the behavioural divider has no breakpoint, so the
   step ran into it at full size, as the 60 ps limit did in the failure note "Loop bench:
   larger step limits". Windows around the predicted feedback edges before the step cleared
   it.
2. Breakpoints every 80 ps inside the windows instead of 40 ps, with a 50 ps limit, stopped
   with "Timestep too small" at 72.9 ns at tt.
3. A 100 ps limit between the windows instead of 50 ps saved 4 % of the iterations and moved
   the offsets by up to 0.35 ps, against 0.20 ps at 50 ps (42,200 iterations).
4. A sine of 100 ps period on a capacitor of its own, switched on inside the windows, holds the
   step near 10 ps there without breakpoints. It took 45,800 iterations, because each switch
   of the window cost about 20 time points.
5. The same kind of sine, but tied to the behavioural divider's phase and faded out more than
   half a VCO cycle from each feedback edge, follows the real feedback edge, so the windows
   around the reference edges can go. It took 41,600 iterations and moved the offsets by up
   to 1.2 ps at tt and 0.55 ps at ff_cold, so the quiet parts of the windows do matter.
6. `chgtol` at 1e-16 instead of 1e-17, with the breakpoint grid, took 30,500 iterations but
   moved the offsets by up to 1.5 ps, and the last ten by 1.0 ps on average, so the run keeps
   1e-17.

The bench keeps the 40 ps breakpoints in windows from 350 ps before to 400 ps after each
edge and the 50 ps limit. The pre-run of the transistor check could also be shorter. With
ngspice's `stop when` it stopped at 4.3163 ns at tt, on the same edge as the whole 5 ns
pre-run. ngspice then logs the pause as "doAnalyses: pause requested", which the shared
ngspice error-line lookup takes for a failure, so the bench does not use it. The operating
point, about half of that pre-run's CPU at tt, would have stayed in any case.
