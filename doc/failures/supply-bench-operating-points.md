# Supply bench: operating points of the ring decks

A deck with vreg, the VCO and the loop's loads, the ring held for its kick, often found no
operating point. At ss_cold and ff_cold the load points solved only under the second to sixth
setting of spice.SOLVER_OPTIONS, and at ss_hot one run spent 455 s of CPU going through the
settings, with the band step failing under all of them (supply bench, schematic). The singular-matrix warnings named the divider's
dynamic nodes (count_clk, half_ys), the DCC's hold device, the VCO's outputs and the internal
nodes of the MOS capacitors.

vreg alone has a second operating point with the rail near 0.13 V, where the start-up detector
and the amplifier balance. Into a resistor of 200 to 350 Ohm at vctrl 0.35 and 0.5 V at ss_hot,
and 200 Ohm at 0.5 V at ff_hot, gmin and source stepping ended there, and a free operating point
started from the running state's nets failed at ss_cold. The VCO held by start alone has no DC
state at ss_cold: in a transient with start high, ring b kept moving, and an AC deck's operating
point with start high failed after 27 to 35 s at ss_cold and ff_cold.

Fix: the bench finds vreg's state with its rail held by a source, swept 60 mV either side of the
expected rail, which solves by continuation, and reads every node where the source carries no
current. The ring decks hold every net of vreg at that state, the ring in its kick, out low and
outb high, and solve with KLU, gmin 1e-10 and 100 MOhm from every node to ground. The shunt
would take hundreds of microseconds to move the held reference, so it leaves the run alone. The
decks of vreg on the ring model start Newton from every net of the state and have no shunts. The
AC deck of the ring's capacitance holds a1 and b1 with sources, as the kick does.
