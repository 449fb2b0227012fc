# Loop: settling run lost its operating point

In the first whole sign-off run the settling run failed at every corner before it started:
gmin stepping, source stepping and the transient operating point all failed, and ngspice
stopped with "The operating point could not be simulated successfully". The same deck had
converged at tt before the PFD's output drivers were widened for the pump's load, so the
operating point of the PFD latches and the bias loop was only marginal. The settling run now
starts from power-up (`uic`) with vctrl and the top of C1 preset, as the transistor runs do,
and its first reference edge waits 2.5 ns for the bias to come up.
