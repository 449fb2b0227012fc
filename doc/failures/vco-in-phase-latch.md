# VCO: ring latched with both halves in phase (R12)

The eight main stages of the VCO form a ring of eight inversions, which on its own is a latch.
The 50-fin antiphase latches are what make it oscillate, and they are a quarter of the
200/150-fin main stages, so they cannot pull the rings apart once both are in phase. Every
bench kicked the ring (a1 at 0 V, b1 at vdd) or started it with `uic`, so no bench saw this.
A part that wakes up in that state never runs cnt_clk, and the controller then set cal_fail
at its first search window. A new calibration could not help, because the band bits load both
rings alike.

## The fault

A deck run by hand at tt in a scratch folder (revision 7c9d155, schematic, ideal vctrl source
at 0.35 V, band 4, the divider on out and the DCC with the output buffer into 50 fF on outb)
started from the in-phase state (`.ic` a1 = b1 = a3 = b3 = 0, a2 = b2 = a4 = b4 = vdd, no
`uic`) and stayed there for the whole 8 ns. From 4 to 8 ns a1 and b1 sat at 30.2 mV, a2 and b2
at 0.422 V, the rail at 0.468 V, and out at 0.700 V.

The same deck with a 2 ns supply ramp from 0 V and no initial condition started at tt,
at 1 ps and at 1.5 ps steps, and ran at full swing from 4 to 8 ns. So did a copy with the VCO
bench's loads (an INVx2 on out and on outb) at 1.5 ps. A ramp alone therefore did not show the
hang in these decks, and we take the in-phase start as the case that shows it. With 5 ps steps
the ramp lost its time step at 1.88 ns.

## The fix

A start pin was added to the VCO. While start is high a 48-fin NMOS pulls a1 down and a 48-fin
PMOS from vdd pulls b1 up, through an inverter inside the VCO. The held state is a1 near
0.25 V and b1 near 0.22 V with a2 high and b2 low at tt, ss_cold and ff_hot, which is
antiphase from the second stage on. Released from there, the ring runs. At 24 fins the held
state at tt came out the other way round (a2 low, b2 high), which also started, but the ring
and not the device set it, so we took 48. An off PMOS on a1 and an off NMOS on b1 give each
node the same drain load. The controller holds start high in reset and in BIAS, and a band
search that times out goes back through BIAS once with start high again.

We did not take stronger antiphase latches, because they would have moved every tuning curve,
preset and filter of the project. The start-up devices moved the tuning curves by −0.18 to
−0.42 % at tt (start-up notes).

The start-up bench checks the fix at every corner. With the two start-up devices removed
(`signoff/faults/fault_startup_path_removed.patch`) its latched case stays stuck at tt,
ss_hot and ff_cold.
