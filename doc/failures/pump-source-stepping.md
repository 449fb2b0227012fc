# Pump bench: operating points by source stepping alone

The loop bench's transistor run and the DCC bench's VCO-driven case now try `gminsteps=0`
first, which skips gmin stepping and goes straight to source stepping. We tried the same on
every deck of the pump bench, with the deck run once more as written whenever that failed.
Both benches below ran at the same time on two copies of the project
(`signoff sim signoff/maklink.toml pump --corner X`, revision 3e9c89f against that revision
with the change, schematic with estimated wire loads).

At tt the pump's decks finish their dynamic gmin stepping, and source stepping alone gave the
same operating point within 20 µV in about a third of the time (4.8 s against 1.8 s for a
timing deck). The bench took 74 s of CPU against 101 s. `net_charge_ps` moved from -0.236 to
-0.220 ps and `mismatch_pct` not at all.

At ss_cold source stepping alone failed on every DC and timing deck ("source stepping failed",
then "Transient op failed, timestep too small" at a tie cell's gate), so each of those decks
ran twice and the bench took 223 s of CPU against 72 s, with the figures of the earlier bench.
The pump bench keeps ngspice's default sequence, in which gmin stepping solves these decks at
every corner.
