# Start-up bench: the regulator's reference after a supply ramp

With vreg in the start-up decks, the ramp cases still release start 0.1 ns after the fast ramps.
In a scratch copy of ramp0p1 seed 1 at tt (schematic) vring was 10 mV at the release and the
start-up path then brought it to 0.49 V at 1 ns. The reference filter was still empty (vref
0.4 mV), so the amplifier shut the pass device once the detector let go, and vring fell to
0.43 V at 1.5 ns and 0.36 V at 6 ns while the ring ran. The bench counts the first three steady
periods, which came at 0.44 to 0.45 V, so startup_failures stayed at 0 on a rail that was still
falling. The bench now prints vring at the release and over the first steady cycle of every case.

Holding start as the controller does shows that the filter does not charge during BIAS either.
The same deck with start held from the ramp to 120 ns (3 ps steps) had vref at 0.031 V at 30 ns,
0.049 V at 80 ns and 0.062 V at 119 ns, against about 0.27 V in the operating point. From 40 ns
on, vring sat at 0.176 V, where the start-up detector and the amplifier balance, and the
reference branch that charges the 5 pF through the bypass runs from that rail. The bypass can
pass no more than the branch's own current (about 11 uA when the rail is up), which alone takes
about 120 ns for 0.27 V on 5 pF, and the branch starves while vring is low.

So after a fast supply ramp the ring is not on a regulated rail when start falls 64 ns later, and
the first band search would run on vring near 0.18 V. This is a fault of vreg, which this
change does not touch. The filter needs a charging path that does not depend on the reference
branch or on vring, or the start-up detector must hold the pass device on until vref is up.

Fix in vreg. The start-up detector now drives the pass gate through two inverters and a
200-fin pull-down, which the 1.35 mA amplifier can't hold off. The filter (now 2.5 MOhm and
2 pF) is charged from a tenfold copy of the reference branch, through switches that close while
start is high and for about 200 ns after a supply ramp (a 200 fF capacitor from vdd into 1 MOhm).
In scratch runs with a 1 ns ramp and start held to 65 ns, vring was within 1 mV of its final
level by 40 ns at tt, ss_cold, ss_hot and ff_hot, and the ring started at its settled frequency.
Released 0.1 ns after the ramp, the rail still took 20 ns or more and the ring ran slow while it
rose, because the copy runs from the rail it is bringing up.

The bench now releases start 64 ns after every ramp, the end of the controller's BIAS wait,
because reset holds start high through the supply ramp. The slow ramp no longer releases at 90 %
of the supply for the same reason.
