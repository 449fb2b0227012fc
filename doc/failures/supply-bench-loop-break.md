# Supply bench: the loop broken at the amplifier's feedback input

The first loop-gain deck of the supply bench split the feedback node at the gate of the pair's
feedback device and closed it again through 1 kH, with the AC injection through 1 F. In a run at
tt on the light load (band 0 at vctrl 0.5 V, schematic, vreg of revision 32e9019) the gain read
-3.8 at 1 kHz, a phase of -180 degrees, and rose to about 45 at 10 MHz.

The break leaves a second loop closed. The PTAT core and the reference branch run from vring, so
the rail moves the reference, and through the pair's other input that path feeds the rail back
with the positive sign. Below the reference filter's pole its gain is above 1, and the ratio that
the break measures is then T_fb / (1 - T_ref), which changes sign. The regulator as a whole is
still stable there, since the reference path only takes about a quarter of the DC loop gain at
tt, but no margin can be read from that ratio.

Fix: the bench breaks the loop at the pass device's gate, which every path from the rail back to
the rail goes through, and takes the gain by Middlebrook's double injection, with one copy of vreg
for the series voltage and one for the injected current in the same deck. The gate carries the
pass device's 2000 fins, so the voltage ratio alone is wrong near crossover: in a scratch deck of
the same point it crossed near 580 MHz with about 45 degrees of lag, where the double injection
gives 105 degrees at 650 MHz.
