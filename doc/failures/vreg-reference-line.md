# Ring supply regulator: the reference followed vdd

The reference is a PTAT current from a beta multiplier into a resistor and an NMOS diode. With the
core on vdd, cascoded on both sides, the reference still moved by 6 mV per volt of vdd at tt and
27 mV/V at ss_hot, and vring by 1.6 times that (scratch DC runs at 99 % and 101 % of vdd). The
core's eight-unit device sees its drain move with vdd through its cascode, and its drain-induced
barrier lowering lands on a PTAT drop of only 60 to 100 mV. Taking the reference branch from vring
instead fed vring back into its own reference with a gain of about 0.7 at ss_hot, since that
branch's mirror had 0.12 V of headroom there.

Fix: the whole core and reference branch run from vring, so they only see the part of vdd that the
loop leaves on the rail. A core that runs from the rail it sets has a zero state and can also sit
at a low rail where it is starved, so a detector (a copy of the core's current against 1 MOhm from
vdd) holds the pass device's gate low and kicks the core until the core runs. The reference's own
line sensitivity then drops out of the static slope, which came to 0 to 13 mV of vring per volt
of vdd at every corner.
