# Loop: the regulator's slow state between the two runs

The settling run's behavioural oscillator follows vctrl through the regulator's response as the
AC run measured it at the preset: the rail's pole, and the reference filter's doublet, whose slow
state takes 6.6 us at tt. At tt (band 1, code 40, preset 0.36 V) that state started at the preset
and had hardly moved after 450 ns, so the loop settled with vctrl at 384.0 mV, where the fast part
alone brought the oscillator to 4.5 GHz. The transistor run starts from the operating point at
that vctrl, with vref settled, and there the ring ran at 4.483 to 4.49 GHz. Its offset grew from
+18.8 ps to +40.1 ps over the four cycles and `check_locked` was 0. A held start of the model
bench's VCO deck at 0.384 V gave 4.4839 GHz, as the fitted cubic does.

Fix: the doublet's state starts at the vctrl where the fitted cubic runs at N times the reference
(`lock_drive` in the loop bench), and the settling run records both regulator states, which the
model takes at its quiet instant before the step.

With that start, the same tt settling run lost its time step at 65.9 ns, 2.9 ns after the step,
under the 50 ps grid ("Timestep too small ... trouble with node xtiehi.n_m0_g"). A settling run
that loses its step is now run again at the 10 ps limit throughout, as one whose feedback edges
leave the grid's windows already was.
