# Loop: preset vctrl lost at the operating point

The first 20 ns timing run of the whole transistor loop at tt started with vctrl at 0.218 V
although `.ic` asked for 0.35 V. The operating point of the full loop did not converge (gmin
and source stepping both failed on the ring and the PFD latches), ngspice fell back to its
transient operating point, and that one does not hold the `.ic` nodes. The transistor runs of
the loop bench now start from `uic`, with vctrl, the top of C1, one ring node and the duty
corrector's trim given as initial conditions. vctrl then starts at the preset to within 3 mV.
