# VCO decks with the regulator: held operating points

The latched case's operating point, with a1 and b1 held low as before, failed at tt under every
setting of spice.SOLVER_OPTIONS, with and without the regulator's nodeset (spice.regulator_nodeset),
after singular-matrix warnings at the internal nodes of the VCO's MOS capacitors. Holding all
eight ring nodes in the in-phase state (the high ones at 0.45 V) solved it at tt and ss_hot but
not at ss_cold. Holding vring at 0.45 V as well solved it at every corner under gminsteps=0, in
0.5 to 4.3 s.

The DCC bench's VCO-driven case holds the ring for its kick. In scratch runs of the same circuit
without the corrector's preset, at 0.35 V in bands 1 and 2 at ss_cold and bands 5 and 6 at
ff_cold, two points solved only after one and three settings had failed, and two failed under
all five. The case's first operating point now holds vring as well, at the level of a settled
run at the same point, and the later settings leave it free. At tt the held one solved where the
free one had needed the second setting. At ss_cold the held one failed and the free one solved
under the second setting.

Holding vring has a cost. The reference takes the operating point's value and keeps it for the
0.5 us of its filter, and the reference moves by about 0.14 mV for each mV of vring (vreg alone
at tt with 150 and 300 Ohm loads). At tt the latched case held at 0.45 V ran with vring 2.9 mV
higher and 1.5 % faster than without the hold, and the VCO-driven case at 4.4823 GHz in place of
4.5046 GHz, with the same duty within 0.004 %. A held start without the rail held has the same
kind of error, because the held ring draws a different current from the running one, and the DC
output of vreg moves by about 2.7 mV a mA.

The spur bench takes its gain from the model bench's held ring runs (maklink.fit.ring_point).
At ss_cold the first run at each vctrl (band 2 at 0.21 V, band 0 at 0.43 V) failed under every
setting. A run that fails that way now goes again with vring held as well, on a line through
settled runs of one band a corner at 0.30 and 0.40 V (VRING_LINE in the spur bench).
