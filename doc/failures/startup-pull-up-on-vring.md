# Start-up bench: the start pull-up on b1 runs from vring

The VCO's start-up PMOS on b1 (48 fins) and its dummy on a1 moved from vdd to vring with the
regulator. With 0.43 to 0.47 V of gate drive in place of vdd the pull-up no longer lifts b1
against the ring's NMOS. In a scratch run of the latched deck at tt (schematic) with start held
for 4 ns, a1 sat near 0.13 V and b1 near 0.07 V, both low, and stages 2 to 4 of ring b drifted
while start was high. Released there, both rings fell back in phase (a1 = b1 = 26 mV) and out
never toggled.

The latched case keeps its 0.4 ns start pulse. It passes at tt, ss_cold, ss_hot and ff_cold and
fails at ff_hot, where the rings are still in phase 3 ns after the release. At ff_hot a 4.8 ns
pulse let the ring start, while at tt a 4 ns pulse failed, so whether the latch breaks depends on
where the drifting held state is at the release, and no pulse length that the bench could use
shows what the controller's 64 ns would do.

With Nstart_b1 and Nstart_a1_dummy back on vdd in a copy of the netlist, the held state at tt was
a1 = 0.08 V, b1 = 0.48 V, a2 = 0.44 V and b2 = 0 V, and the ring started 0.075 ns after a 4 ns
pulse at tt and 0.069 ns after the 0.4 ns pulse at ff_hot. Both devices are now back on vdd
in spice/vco.sp. Off, their gates sit at vdd, so they only add their junction and overlap to b1
and a1, matched on the two nodes.
