# Ring supply: why not current sources held against vdd

The first form considered kept the ring on current sources from vdd, with the floor source's gate
held against vdd by a filtered bias and the loop filter returned to vdd so that the control
header's drive holds. Scratch DC runs of a single PMOS source at 2 to 3 mA show why it can't reach
0.5 MHz/mV. With 0.165 to 0.2 V across it, the source's output conductance is 0.8 to 1.2 mS at
tt and 1.8 to 2.8 mS at ss_hot, whatever its width or length (6000 fins at l = 40 nm, 12000 at
160 nm and 20000 at 200 nm all gave the same), an Early voltage of 1.1 to 2.9 V. At about 2 mA the
ring's own rail conductance is 8 to 15 mS and its frequency moves by 19 MHz per mV of rail near
4.5 GHz (scratch runs of the ring with an ideal rail, band 5, tt), so the sources alone would leave
roughly 2 to 4 MHz/mV. A source also needs a bias current that does not follow vdd, which is the
same reference problem as a regulator's.

A reference from a filtered divider of vdd fails the static slope outright, since the filter
passes DC: 0.69 of vdd on the rail is 13 MHz/mV.

Fix: a regulated rail (spice/vreg.sp) whose reference and bias run from the rail itself, with
the tuning brought in through the feedback divider, so vctrl never has to act through a header
from vdd.
