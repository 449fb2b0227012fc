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

The controller drives start (``doc/controller.rst``). It is high in reset and through the 16
cycles of BIAS, and falls one clk_ref cycle after SEARCH begins, three cycles (12 ns) before the
first window opens. If a search window still finds cnt_clk stopped, the controller goes back
through BIAS once with start high again, and sets cal_fail only at a second time-out. In the
analog top level (``spice/pll_top.sp``) start is a port, and every bench that instantiates the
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

Start-up bench
--------------

``benches/startup.py`` runs the transistor VCO
with the loads it has in the loop: the divider on out, and the DCC with the output buffer into
50 fF on outb. The band is 8, the controller's band in BIAS, from tie cells. vctrl is held at
the mid tap as in BIAS, through the filter cell's force switches from a source at vdd/2 behind
250 Ω. start comes from a kit inverter driven with 20 ps edges. No case uses ``uic``.

.. list-table::
   :header-rows: 1

   * - case
     - start
     - what it checks
   * - ramp0p1, two seeds
     - supply from 0 V in 0.1 ns, start high until 0.1 ns after the ramp
     - a supply faster than the ring nodes and the rail can follow
   * - ramp1, two seeds
     - 1 ns ramp, start high until 0.1 ns after it
     - a ramp about as long as the rail takes to settle
   * - ramp3, two seeds
     - 3 ns ramp, start released at 90 % of the supply
     - a ramp slow enough for the ring to follow its DC state, released while the supply still
       rises
   * - latched
     - supply at vdd, a1 and b1 held low for the operating point (``.ic``), which gives the
       in-phase state, then start low for 0.2 ns and high for 0.4 ns
     - the state of R12 and its release, on nominal devices

Slower ramps add CPU and nothing else, because start holds the ring until the release. The
seeds (1 and 2) shift the threshold of every VCO transistor (``maklink.mismatch``, 10 mV over
the square root of the fins). The fast ramps leave vctrl behind, because C1 charges through the
force switch, and at tt vctrl is still below 0.1 V when start falls in the 1 ns ramp, so
those cases start the ring at a higher frequency than the latched case.

A case fails if out shows no steady oscillation within 3 ns of the release. Steady means three
whole periods in a row, each within 5 % of their mean and each with one falling edge at vdd/2
(``maklink.startup.first_steady_cycle``). The bench prints the time from the release to the
first rising edge of those periods for every case (``CASE_start_ns``), their frequency
(``CASE_f_ghz``), ``failures``, the worst start time and ``cpu_s``.

The ramps and the latched start are two benches. Bench ``startup`` (``make startup CORNER=X``)
runs the six ramp cases, and the row ``startup_failures`` holds its failures at 0 at every
corner. Bench ``startup_latch`` (``make startup_latch CORNER=X``) runs the latched case alone,
and the row ``startup_latched`` holds its failures at 0. signoff reruns a planted fault's row at
one corner after another, so the fault of the start-up path (below) is aimed at the short
bench. The table below comes from the single bench that ran all seven cases.

Results
-------

``signoff sim signoff/maklink.toml startup --corner X`` at each corner, revision c518505,
schematic. Start times are from the release of start, in ns.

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

The start times fall into two groups, a few tens of ps and about 0.3 ns, because the first
period after the release is either already within 5 % of the next two or one period short of
it. The ring runs steadily within 0.40 ns of the release at every corner, well inside the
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

In the whole run of b7e8b2a the fault reruns ``startup_latch`` at every corner, and the latched
case stays stuck at all five. The same run holds ``startup_failures`` and ``startup_latched`` at 0
at every corner on the unpatched design, with steady oscillation 0.03 to 0.40 ns after start
falls.
