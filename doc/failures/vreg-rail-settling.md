# Ring supply regulator: rail settling and operating points

With 150 pF on the rail and no zero, the loop's phase margin was 61 to 90 degrees, but at ss_hot it
crossed at only 112 to 126 MHz. When a deck released the ring from its held operating point, where
it drew no current, vring settled with a time constant near 1.5 ns and the frequency took about
4 ns to come within 0.01 % (scratch transient at ss_hot, band 0). Every VCO run of the benches
would have needed that much longer. 100 pF without a zero left 52 degrees at ss_cold.

Fix: 60 pF of MOS capacitor with 3 Ohm in series. The zero keeps 71 degrees or more at every corner
with the resistive load model, the loop crosses at 280 to 800 MHz, and the frequency settles within
about 1 ns at tt and 2 ns at ss_hot. The resistor costs nothing in rejection, 3 Ohm against the
pass device's 2 to 3 mS.

The held operating point of a deck with the ring and regulator failed at tt with vdd at 101 % and
at ss_hot under every solver option the benches use, with singular-matrix warnings at the MOS
capacitors' internal nodes. A .nodeset near the running state of the regulator's rail, gate, core
and reference (spice.regulator_nodeset) lets each of those options converge.
