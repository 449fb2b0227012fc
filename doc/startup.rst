VCO start-up
============

The VCO is two rings of four inverters, crossed at the end (ring b takes a4 and ring a takes
b4) and held in antiphase by a 50-fin latch at every stage. Followed once around, that is a
ring of eight inversions, which is also a latch. It has two DC states in which the rings are
in phase, for example a1 = b1 low, a2 = b2 high, a3 = b3 low and a4 = b4 high. The 200/150-fin
main stages hold that state against the antiphase latches, so a ring that wakes up there
never oscillates, cnt_clk never runs and the controller cannot calibrate.

Start-up path
-------------

The VCO has a start pin (active high, the last port of the subcircuit). While start is high, a
48-fin NMOS pulls a1 down and a 48-fin PMOS from vdd pulls b1 up. The main stages still fight
them, and in a deck run by hand at tt (band 4, schematic) the held ring sat at a1 = 0.25 V, b1 =
0.23 V, a2 = 0.50 V and b2 = 0.05 V. That is antiphase from the second stage on, which is the
state the benches' kick (a1 at 0 V, b1 at vdd) also leads to, and the ring runs once start
falls. An off PMOS on a1 and an off NMOS on b1 match the drain loads of the two nodes, so the
rings stay copies of each other and out and outb keep their duty. The inverter that makes the
PMOS gate is inside the VCO.

The controller drives start (controller notes). It is high in reset and through the 16
cycles of BIAS, and falls one clk_ref cycle after SEARCH begins, three cycles (12 ns) before the
first window opens. If a search window still finds cnt_clk stopped, the controller goes back
through BIAS once with start high again, and sets cal_fail only at a second time-out. In the
analog top level (``spice/pll_top.sp``) start is a port that also reaches the ring supply
regulator (vreg), where it charges the reference filter (below). Every bench that instantiates the
VCO alone ties it low with a kit TIELO cell.

The devices add drain capacitance to a1 and b1 and slow the ring a little. The VCO bench
before and after the change (schematic, every band and vctrl point it runs):

.. list-table::
   :header-rows: 1

   * - corner
     - frequency change
     - band 4 at 0.2 / 0.5 V
     - band 8 at 0.2 / 0.5 V
     - run after, against the whole run of c381db4
   * - tt
     - −0.18 % (band 15) to −0.42 % (band 0)
     - −0.32 / −0.31 %
     - −0.26 / −0.25 %
     - ``signoff sim signoff/maklink.toml vco --corner tt``, revision ff8501f
   * - ss_hot
     - −0.17 % to −0.42 %
     - −0.32 / −0.31 %
     - −0.26 / −0.25 %
     - same command at ss_hot, revision dd3f0a2
   * - ff_cold
     - −0.15 % to −0.41 %
     - −0.29 / −0.30 %
     - −0.22 / −0.24 %
     - same command at ff_cold, revision dd3f0a2

At 4.5 GHz and about 2.5 GHz/V the largest shift is some 8 mV of vctrl. The loop presets and
the filter, which were sized on the ring before the change, were left as they were.

Start-up of the ring supply
---------------------------

The ring runs from vring, which vreg regulates from vdd (supply noise notes, section "Regulated
ring supply"), so at power-up vreg must come up from 0 V beside the ring's own start path. Its
PTAT core and reference run from vring, the rail they set, so vreg has a state with no current in
the core and no rail, and the amplifier's cascodes, whose gates sit on vring, can't work until the
rail is up. Three devices of ``spice/vreg.sp`` bring it out of that state:

- Detect. 100 kΩ from vdd pulls the node detect high, and an 8-fin copy of the core's diode
  device (two core units, 10 µA against 7 µA from the resistor) pulls it low once the core runs.
  detect only falls below the pull-down's threshold when the core carries about half its current,
  so a rail too low for the core can't hold.
- Pass-gate pull-down. While detect is high, a 300-fin rvt NMOS in series with a 200-fin switch
  on en pulls the pass gate down. It outpulls the amplifier's 1.35 mA load mirror at the first
  ramp, so the pass device turns fully on and vring rises from 0 V.
- Kick. A 1-fin NMOS from vring into the core's diode node, gated by detect as well, lifts the
  core out of its zero state as soon as vring is up.

The reference reaches the amplifier through 1 MΩ and 5 pF, which would take 5 µs to charge
through its resistor (failure note "Start-up bench: the regulator's reference after a supply
ramp"). A copy of the reference branch (110 µA into 750 Ω and a 160-fin diode) therefore charges
the filter through two 16-fin switches, which fill 5 pF in about 15 ns, and keeps that current
out of the branch that the filter settles to. One switch is closed while start is high. The other takes its gate from a 200 fF capacitor
from vdd into 1 MΩ, which holds it closed for a time after a supply ramp, so the filter also
charges at power-up if start falls early (failure note "Ring supply regulator: charging the
reference filter").

At power-up the controller holds start high through reset and the 16 cycles of BIAS, so both
switches are closed and the ring is held by its start path while vreg comes up. A scratch copy of
the start-up bench's ramp3 case at tt on 5c7d86c without the seeds' threshold shifts (schematic with
estimated wire loads, 3 ns ramp, start released at 67 ns) shows the sequence. vring rose to
0.68 V at 4.4 ns while detect held the pass gate low, fell to 0.33 V at 17.5 ns once the amplifier
took over with vref still rising, and stayed within 1 mV of its final 425.7 mV from 54 ns on.
vref stayed within 1 mV of its final 271.1 mV from 51 ns on. The ring then ran at 3.35 GHz in band
8. That leaves about 13 ns at tt before start falls.

While start is high, the held ring draws less than the running one, and the pull-up on b1 runs from
vdd, so vring sits above regulation. When start falls, the filter keeps what the copy gave it. A
calibration without a supply ramp (a change of N) charges it through start alone, and scratch
transients put vref −0.71 to +1.48 mV off the unfiltered reference 20 ns after start fell, about 1
to 2 % of the ring's frequency, which drifts away over microseconds while the band search and the
gain measurement run (failure note "Ring supply regulator: the reference when start falls"). No
bench runs that case, and it is the pending item ``case_recalibration_reference``. The copy's own
mismatch leaves the same kind of offset after a supply ramp. In the seed-1 copy of the scratch run
above, vref sat 4.4 mV below the unfiltered reference at the release (251.5 against 255.9 mV). The
filter then closes that gap over its 5 µs and moves vring by about 7 mV, 1.66 times as much, while
the loop follows.

With en low (``ring_en`` of ``pll_top``), the pass device's gate is tied to vdd, the core is held
in its zero state and the pull-down's series switch is open, so the pass device stays off.

Start-up bench
--------------

``benches/startup.py`` runs vreg and the transistor VCO with the loads the VCO has in the loop:
the divider on out, and the DCC with the output buffer into 50 fF on outb. The band is 8, the
controller's band in BIAS, from tie cells, and a tie cell holds vreg's en high. vctrl is held at
the mid tap as in BIAS, through the filter cell's force switches from a source at vdd/2 behind
250 Ω. start comes from a kit inverter driven with 20 ps edges and reaches both vreg and the VCO.
No case uses ``uic``.

.. list-table::
   :header-rows: 1

   * - case
     - start
     - what it checks
   * - ramp0p1, two seeds
     - supply from 0 V in 0.1 ns, start high from the beginning until 64 ns after the ramp
     - a supply faster than the ring nodes and vreg can follow
   * - ramp1, two seeds
     - 1 ns ramp, start high until 64 ns after it
     - a ramp about as long as the ring's own rail took to settle before the regulator
   * - ramp3, two seeds
     - 3 ns ramp, start high until 64 ns after it
     - a ramp slow enough for the ring to follow its DC state
   * - latched
     - supply at vdd, the ring held in phase for the operating point (``.ic`` of a1, b1, a3 and
       b3 at 0 V, the other nodes and vring at 0.45 V, and vreg's nodes from a ``.nodeset``), then
       start low for 0.2 ns and high for 0.4 ns
     - the state of R12 and its release, on nominal devices

Slower ramps add CPU and nothing else, because start holds the ring until the release. The
release comes 64 ns after the ramp, the end of the controller's BIAS wait, because reset holds
start high through the ramp and vreg needs most of that time (above). The seeds (1 and 2) shift
the threshold of every transistor of vreg and the VCO (``maklink.mismatch``, 10 mV over the square
root of the fins). The fast ramps leave vctrl behind, because C1 charges through the force switch,
but by the release it has settled at the tap. The latched case holds vring at 0.45 V for its
operating point, because without it that point failed at ss_cold, and the reference keeps the
operating point's value for the 5 µs of its filter (failure note "VCO decks with the regulator:
held operating points").

A case fails if out shows no steady oscillation within 3 ns of the release. Steady means three
whole periods in a row, each within 5 % of their mean and each with one falling edge at vdd/2
(``maklink.startup.first_steady_cycle``). The bench prints the time from the release to the
first rising edge of those periods for every case (``CASE_start_ns``), their frequency
(``CASE_f_ghz``), vring at the release and over the first steady period (``CASE_vring_release_mv``,
``CASE_vring_mv``), ``failures``, the worst start time and ``cpu_s``.

The ramps and the latched start are two benches. Bench ``startup`` (``make startup CORNER=X``)
runs the six ramp cases, and the row ``startup_failures`` holds its failures at 0 at every
corner. Bench ``startup_latch`` (``make startup_latch CORNER=X``) runs the latched case alone,
and the row ``startup_latched`` holds its failures at 0. signoff reruns a planted fault's row at
one corner after another, so the fault of the start-up path (below) is aimed at the short
bench.

Results
-------

The ramps from ``signoff sim`` of startup at tt on 5c7d86c (schematic with estimated wire loads).
The whole run of c2fe506 repeats these figures at tt, and the table after this one gives
every corner of that run. Start times are from the release of start.

.. list-table::
   :header-rows: 1

   * - case
     - vring at the release (mV)
     - start (ns)
     - frequency (GHz)
     - vring over the first steady period (mV)
   * - ramp0p1, seed 1
     - 393.5
     - 0.091
     - 2.744
     - 392.2
   * - ramp0p1, seed 2
     - 380.8
     - 0.097
     - 2.516
     - 379.3
   * - ramp1, seed 1
     - 393.5
     - 0.091
     - 2.744
     - 392.2
   * - ramp1, seed 2
     - 380.8
     - 0.097
     - 2.516
     - 379.3
   * - ramp3, seed 1
     - 393.6
     - 0.091
     - 2.744
     - 392.2
   * - ramp3, seed 2
     - 380.8
     - 0.097
     - 2.516
     - 379.3

``failures`` is 0, so the row startup_failures holds at tt, and the worst start is 0.097 ns. The
bench took 749 s of CPU, against 54 to 100 s a corner before the regulator (table below), because
every case now runs 64 ns of held ring before its release. The three ramps end in the same
state, within 0.05 mV of vring and 0.03 % of frequency for each seed, since 64 ns is long enough
for vreg to settle after any of them.

Every corner of the whole run of c2fe506 (schematic with estimated wire loads), ramp3's
figures for the seeds, which the other two ramps repeat within 0.4 mV and 0.2 %:

.. list-table::
   :header-rows: 1

   * - corner
     - vring at the release, seed 1 and 2 (mV)
     - frequency, seed 1 and 2 (GHz)
     - worst start (ns)
     - failures
   * - tt
     - 393.6, 380.8
     - 2.744, 2.516
     - 0.097
     - 0
   * - ss_cold
     - 403.5, 390.2
     - 2.482, 2.223
     - 0.105
     - 0
   * - ss_hot
     - 418.6, 405.2
     - 2.819, 2.655
     - 0.102
     - 0
   * - ff_cold
     - 380.0, 368.0
     - 2.711, 2.416
     - 0.092
     - 0
   * - ff_hot
     - 392.4, 379.6
     - 3.276, 3.080
     - 0.089
     - 0

The seeds set the rail. Both run well below the 425.7 mV and 3.35 GHz of the same deck without
the threshold shifts (scratch run above), by 32 mV and 18 % (seed 1) and 45 mV and 25 % (seed 2).
In the seed-1 run the unfiltered reference sat at 255.9 mV against 271.3 mV, so most of the
difference is vreg's reference, whose core devices have 4 and 8 fins. The VCO bench and the loop
run on nominal devices, and no bench runs the VCO's range with vreg's mismatch.

The latched case from ``signoff sim`` of startup_latch at each corner on 5c7d86c (schematic with
estimated wire loads):

.. list-table::
   :header-rows: 1

   * - corner
     - failures
     - vring at the release (mV)
     - start (ns)
     - frequency (GHz)
     - vring over the first steady period (mV)
     - cpu_s
   * - tt
     - 0
     - 430.9
     - 0.079
     - 3.412
     - 429.1
     - 9.1
   * - ss_cold
     - 0
     - 441.6
     - 0.084
     - 3.241
     - 441.1
     - 8.9
   * - ss_hot
     - 0
     - 453.9
     - 0.079
     - 3.256
     - 453.4
     - 12.4
   * - ff_cold
     - 0
     - 426.9
     - 0.071
     - 3.647
     - 420.5
     - 10.3
   * - ff_hot
     - 0
     - 435.4
     - 0.073
     - 3.900
     - 432.9
     - 6.0

The row startup_latched holds at every corner. The ring runs steadily 0.07 to 0.09 ns after the
0.4 ns start pulse ends, with the start path's b1 pull-up on vdd (failure note "Start-up bench:
the start pull-up on b1 runs from vring"). At tt the latched case runs at 3.41 GHz with vring at
429.1 mV, 3.4 mV above the ramp case without shifts, because it holds vring at 0.45 V for its
operating point.

Before the regulator
^^^^^^^^^^^^^^^^^^^^

The ring then ran from vdd through its own headers, and the start-up bench ran the seven cases
in one bench with start released 0.1 ns after the fast ramps and at 90 % of the supply in the
slow one. ``signoff sim signoff/maklink.toml startup --corner X`` at each corner, revision
c518505, schematic. Start times are from the release of start, in ns.

.. list-table::
   :header-rows: 1

   * - corner
     - failures
     - ramp0p1
     - ramp1
     - ramp3
     - latched
     - worst
     - latched frequency (GHz)
     - cpu_s
   * - tt
     - 0
     - 0.283, 0.282
     - 0.277, 0.276
     - 0.299, 0.298
     - 0.312
     - 0.312
     - 3.724
     - 80.0
   * - ss_cold
     - 0
     - 0.036, 0.030
     - 0.298, 0.297
     - 0.320, 0.319
     - 0.335
     - 0.335
     - 3.513
     - 75.5
   * - ss_hot
     - 0
     - 0.060, 0.058
     - 0.378, 0.376
     - 0.055, 0.396
     - 0.057
     - 0.396
     - 2.776
     - 99.5
   * - ff_cold
     - 0
     - 0.224, 0.223
     - 0.180, 0.171
     - 0.240, 0.239
     - 0.250
     - 0.250
     - 4.677
     - 95.8
   * - ff_hot
     - 0
     - 0.025, 0.275
     - 0.274, 0.272
     - 0.291, 0.290
     - 0.039
     - 0.291
     - 3.836
     - 53.5

The start times fell into two groups, a few tens of ps and about 0.3 ns, because the first
period after the release was either already within 5 % of the next two or one period short of
it. The ring ran steadily within 0.40 ns of the release at every corner, well inside the
12 ns before the first search window.

cpu_s depends on how busy the machine is. These runs shared it with other benches, and the
same command at ff_cold took 117.6 CPU-seconds in a run a few minutes earlier, when the
machine was busier, against 95.8 here. ff_cold costs most, because it runs at a 2 ps step
limit, where larger steps lose the time step soon after the release (failure note "Start-up
bench: time step, cut, operating point and CPU"). The other corners run at 3 ps.

With ``signoff/faults/fault_startup_path_removed.patch`` applied to a copy (the two start-up
devices removed, the pin, the inverter and the dummies left), the bench printed
``failures = 1`` at tt, ss_hot and ff_cold (revision c518505). Each time the latched case
showed no oscillation within 3 ns of the release, while the six ramp cases started 0.02 to
0.32 ns after it, because their seeds break the symmetry of the rings. The latched case is
therefore what catches the fault. The fault was not run at ss_cold and ff_hot.

In the whole run of b7e8b2a the fault reran ``startup_latch`` at every corner, and the latched
case stayed stuck at all five. The same run held ``startup_failures`` and ``startup_latched`` at 0
at every corner on the unpatched design, with steady oscillation 0.03 to 0.40 ns after start
fell.
