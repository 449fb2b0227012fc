# Jitter estimate: solver settings of the level runs

The model bench's jitter part now compares runs of the ring on its regulator. A run at 101 % of vdd
and a run at a nearby vctrl are each read once settled, against the ISF run before its first kick.
In a scratch copy of that part at tt (band 2 at vctrl 0.406 V, with the hand-made design point as
the model), the ISF run's held operating point solved with `gmin=1e-10 rshunt=1e8 itl1=500` after
another set had failed, and the supply run's with `gminsteps=0`. The supply run's vring then stood
1.09 mV above the centre's and the pushing read 3.5 MHz/mV. Run again with the shunts in both decks,
the two stood 3 uV apart. The shunts' current through the reference filter moves vref, and vreg
passes that on to vring (failure note "Model bench: ring runs behind the regulator").

Fix: the level runs and the ISF run share one set of the model bench's settings for a held start.
The set is chosen by short runs of the three decks, one at a time, that stop a few time steps after
their operating points, and a set is dropped at its first failure. Choosing it with whole level runs
cost too much where a set failed on one deck only: at ss_hot, with an uncommitted revision of the
regulator, three sets failed on the supply run while the rail run ran to its end each time, and the
jitter part took 321 s of CPU against 135 to 177 s at the other corners. In a scratch sweep at tt
(band 2, vctrl 0.294, 0.342 and 0.406 V, at 100 % and 101 % of vdd) KLU with `gmin=1e-10 rshunt=1e9
itl1=500` solved all six held operating points in 0.6 s each, where `gminsteps=0` and the defaults
failed in 6 of the 12 cases after 5 to 14 s each. With one set for all runs the pushing at tt read
0.029 MHz/mV and vring moved 2.5 uV per mV of vdd, which agrees with the regulator's AC rejection of
-52 dB at 100 kHz.

At ss_hot, with the same revision of the regulator, the first of the settings that solved the supply
run was the sparse solver's `gmin=1e-10 rshunt=1e9`, and the ISF run then took 168 s against 80 to
85 s with KLU at the other corners. KLU with 100 MOhm shunts also solved it in a scratch run, with
the shift that those shunts give, and the bench does not use it.

The regulator's own AC and noise deck has no ring and no held start, but its operating point failed
at ss_cold and ff_cold with `gminsteps=0` (9 to 15 s each) and solved at every corner with
`gminsteps=0 gmin=1e-10 rshunt=1e9 itl1=500` in about 1 s, so that set comes first there. ngspice
reports the lost operating point of an AC run as a lost time step at frequency 0.
