# Loop: settling run cut at the first passing settled test

The settling run has a fixed length at each corner (500 ns at tt, 650 ns at ss_cold), and we
looked at cutting it as soon as the settled test passes, as the DCC bench cuts its cases. We
applied the test to the stored offsets of `signoff sim signoff/maklink.toml loop --corner tt`
and `--corner ss_cold` (revision 3e9c89f, schematic with estimated wire loads), truncated
every 25 ns from 250 ns on.

At tt the test first passed at 400 ns, where the fit's final value was +0.03 ps with 0.48 ps
of uncertainty, against -0.93 ps from the whole 500 ns run. The final value then walked
toward the full run's figure (-0.42 ps at 425 ns, -0.68 ps at 450 ns, -0.76 ps at 475 ns). At
ss_cold the test first passed at 500 ns, with -0.36 ps against -0.37 ps. The uncertainty that
the test reads does not bound the error of an early fit, which at tt was twice the 0.5 ps
that the test allows. A cut at the first pass would have moved `phase_error_ps` by almost
1 ps, so the settling run keeps its fixed length at every corner.
