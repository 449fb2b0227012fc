# Supply bench: the regulator's reference in ring runs

vref sits behind the reference filter (0.5 us on revision 32e9019, 5 us in the working tree of the
final runs), so a ring run of a few ns keeps the vref that its operating point gave it. Started from
the held operating point (a1 low, b1 at vdd, spice.regulator_nodeset), the rail at tt in band 0 at
vctrl 0.5 V settled within 1.2 ns at 414.96 mV, with the ring at 4.446 GHz drawing 0.916 mA
(schematic, vreg of 32e9019). Started from the regulator's own operating point into a resistor
that draws the ring's current, the same point settled at 412.09 mV, 4.374 GHz and 0.891 mA, and
vreg alone sits at 412.16 mV at DC with that load. The held start ran 2.9 mV and 1.6 % high,
because the held ring draws another current than the running one and the filter keeps the
reference of that state. The failure note "VCO decks with the regulator: held operating points"
saw the same.

Fix: every ring run of the supply bench first finds vreg's own operating point into a resistor
that draws about the ring's current, and holds every net of vreg there in the ring deck's
operating point, beside the ring's kick. The expected current and rail come from a small table
for each corner. A run that settles more than 1 mV from that operating point's rail, or draws
more than 20 % away from its current, is run again from what it measured. The bench prints the
start (`ring_start_*`) beside each load point, and for the lightest and heaviest load the
regulator's DC rail on the ring model (`light_vring_dc_mv`, `heavy_vring_dc_mv`), which
must agree with the settled rail.
