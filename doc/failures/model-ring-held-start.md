# Model bench: ring runs behind the regulator

The model bench's ring runs used to start under `uic` with a1 kicked and read two periods after
0.2 ns. With the ring on vreg that start is wrong, because vreg then comes up from 0 V and its
reference filter is not charged. The runs now start from an operating point with the ring held
(a1 low, b1 high), and are cut once three double periods agree within 0.01 % (0.05 % for the
bank's runs).

Two starts that keep `uic` were tried at ff_cold and tt and dropped. With every node of vreg
preset from an operating point of vreg alone (band 9 at 0.33 V, ff_cold), vring dipped to 345 mV
within 20 ps while the devices' internal nodes charged from 0 V, the start-up detector fired, and
vring ran up to 680 mV and was still at 537 mV after 3.3 ns. With every circuit node preset from
a settled run at tt (band 7 at 0.35 V), vring still dipped to 336 mV and the ring ran 0.2 % fast
2 ns later.

The held operating point was the next problem. In scratch decks of the bank and lock runs,
gminsteps=0 failed on four of six held starts at tt, the first four sets of spice.SOLVER_OPTIONS
failed on bands 0 and 7 at ss_cold, and at ff_cold band 9 solved only with 100 MOhm shunts at
0.35 V and only with 10 GOhm at 0.33 V. The singular-matrix warnings name the internal nodes of
the VCO's MOS capacitors. KLU with gmin stepping, gmin=1e-10 and 1 GOhm shunts solved eleven of
twelve starts over the five corners in 1 to 4 s, and 10 GOhm solved the twelfth (band 0 at
0.24 V, ss_hot).

The shunts also move the ring. In the second tt run of the bench the points of each lock gain
solved with different settings (100 MOhm, 1 GOhm and none), the gain at N = 14 read -1.90 GHz/V
against -2.37 GHz/V in the first run, and the bandwidth at N = 14 and 16 came out at 9.24 and
9.35 MHz, below the row's 9.375 MHz. Band 2 at 0.322 V (tt) ran at 4.5382 GHz with 100 MOhm and
at 4.5623 GHz with 1 GOhm. The shunt's current through the reference filter's resistor moves
vref, and vreg passes that on to vring.

The AC run of vreg alone at the loop bench's tt preset (band 2 at 0.325 V) settled with vring at
160.6 mV and passed 0.0002 of vctrl under every setting, although the same deck had solved at
436 mV with an earlier netlist. Started from the rail and vreg nodes of the settled ring run, it
solves at the ring run's level.

With the reference filter at 1 MOhm the shunts matter more. At ss_hot the loop bench's fit ran
with 10 GOhm and its transistor run with 1 GOhm, and the transistor ring ran 0.3 % slow against
the fit (3.9875 GHz where the fit gave 4.0 GHz). Its offset grew from +18.8 to +70.9 ps over the
four cycles and `check_locked` was 0.

Fix:

- The settings start with KLU and 10 GOhm (maklink.fit.HELD_OPTIONS), and the points of one lock
  gain and of the loop bench's fit share one set (maklink.fit.ring_group). A group whose later
  point fails starts again with the next set. The bank's points, which only place the bands, may
  take sets of their own when no one set solves a band. The loop bench's transistor run tries
  its fit's set first.
- Each ring run saves vreg's nodes, and the state of the last settled run starts the operating
  points of the next ring runs and of the regulator's AC run by `.nodeset`.
- The AC run counts as failed when its rail lies more than 10 mV from the ring run's or it passes
  less than 0.02 of vctrl, and the next setting is tried.
