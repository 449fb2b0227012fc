Duty-cycle corrector
====================

The DCC (``spice/dcc.sp``) sits between the VCO and the output buffer (``spice/outbuf.sp``)
and pulls the pin's duty cycle to 50 %. It senses the buffer's output, averages the pin and
its complement in two RC filters, integrates their difference and moves the edges of a
delay stage until the two averages agree.

Operation
---------

The edge-delay stage is an inverter whose pull-up and pull-down each run through a trimmed
device in parallel with a fixed stack, followed by a restoring inverter. A higher trim
voltage weakens the PMOS head and strengthens the NMOS foot, so the rising edge of ``out``
comes earlier and its falling edge later, and the duty goes up. The fixed stacks (80 nm of
PMOS, 120 nm of NMOS) set the two ends of the trim range.

The detector compares the pin (``sense``) with its complement from a 5-by-4-fin inverter.
Each goes through 100 kΩ into 20 fF, which leaves about 2 ns of averaging. The integrator is
a 2 µA NMOS pair with a mirror load, followed by a PMOS common-source stage with a 4 µA sink.
The 240 fF integrating capacitor sits in series with 10 kΩ to keep the Miller zero away from
the loop's crossover (failure note "DCC trim ringing from the Miller zero"). A pin duty above
50 % raises the true average, lifts the first stage's output and pulls the trim down.

With ``dcc_en`` low the first stage's output is tied to vdd, which turns the second stage
off, and the trim node is held at mid-supply through a transmission gate from a resistor
divider.

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - function
   * - vdd, vss
     - supply
     - 0.7 V ±5 %
   * - in
     - in
     - clock from the VCO's output buffer
   * - dcc_en
     - in
     - low holds the trim at mid-range
   * - sense
     - in
     - the pin, after the output buffer
   * - out
     - out
     - corrected clock into the output buffer

Bench
-----

``benches/dcc.py`` drives ``in`` from a kit INVx2, whose input is a pulse with 20 ps edges
at 4.5 GHz, and ties ``dcc_en`` high with a kit TIEHI cell. The output buffer drives 50 fF
plus 1 fF of wire. Its cases make up three benches, each run as ``python3 benches/dcc.py
PART``:

.. list-table::
   :header-rows: 1

   * - bench
     - part
     - cases
     - row
   * - ``dcc``
     - ``duty``
     - the nominal 45 % and 55 % inputs, then the same two inputs with each of five mismatch
       seeds (threshold shifts on every transistor of the DCC and the buffer)
     - ``duty_cycle``
   * - ``dcc_vco``
     - ``vco``
     - the nominal 45 % and 55 % inputs, then the DCC driven by the transistor VCO
     - ``duty_vco_driven``
   * - ``dcc_range``
     - ``range``
     - 30 % and 70 % inputs, which ask for more correction than the trim gives and so measure
       its range
     - none

The whole run leaves ``dcc_range`` out, because no row reads it (``make dcc_range`` runs it).
``dcc_vco`` runs the nominal cases again for its preset (about 17 s of CPU at tt), so that the
two benches do not depend on each other and run as separate jobs.

Each case runs until the pin's mean level has stopped moving and is then cut. The nominal and
range cases start with the trim at mid-range and the first stage at its balance point, which
an operating point of the same netlist gives, and last between about 20 and 60 ns. Each seed
case starts from the settled integrator of the nominal case at the same input, sampled at the
start of the source's period, where every deck begins. The seed then only has to take out its
own mismatch, and at tt its cut comes after 22 to 40 ns instead of 30 to 54 ns. Figures are
read over the last 20 periods.

The last case of ``dcc_vco`` drives the DCC from the transistor VCO instead of the kit inverter,
as in the loop.
The VCO runs at its 4.5 GHz point for the corner, a band code and vctrl that the bench holds in
a small table (``VCO_POINTS``), taken from the VCO bench's duty runs:

.. list-table::
   :header-rows: 1

   * - corner
     - band
     - vctrl (V)
   * - tt
     - 4
     - 0.4375
   * - ss_cold
     - 3
     - 0.4154
   * - ss_hot
     - 0
     - 0.3906
   * - ff_cold
     - 8
     - 0.4341
   * - ff_hot
     - 5
     - 0.4105

The band code and the divider select come from kit tie cells, and vctrl from a DC source. The
divider loads ``out``, and ``outb`` feeds the DCC, whose output buffer drives 50 fF plus 1 fF of
wire. The ring starts from a kick (a1 at 0 V, b1 at vdd). The step limit is 2 ps instead of 4 ps,
to suit the ring. The VCO bench at 2 ps lost the time step only in bands 0 to 2 at ff_cold,
where the ring runs fastest. A case that loses it here is run again at 1.5 ps. At ff_cold the
2 ps run lost it at 15.6 ns every time, so that corner starts at 1.5 ps. As in the loop bench, the operating point with the ring held for its kick can be
singular, so the case tries the same list of solver settings in turn, source stepping alone
first, and says which one solved it when the first did not.

Each time point of this case costs about six times as much as in a kit-driven case, so it
does not start from mid-range. The nominal 45 % and 55 % cases run first, and the bench saves
the integrator's nodes (``trim``, ``first``, ``zero``, ``average_true``, ``average_bar``) in
them. Over their last 20 periods it takes each node's mean value 31 ps before each fall of
``in``, which is where the VCO's ``outb`` first falls after the kick at tt. It interpolates
those values linearly to a 50 % input with the measured ``in_45_pct`` and ``in_55_pct`` and
presets the VCO case's integrator with the result. The preset is printed as
``vco_preset_NODE_v``. Sampling at this point of the period, and not the nodes' mean, matters
because the averaging nodes ripple by about 16 mV peak to peak. A preset at their mean kicked
the trim by 2.5 mV at tt as soon as the ring started. Since the case starts close to its final
state, ``vco_settle_ns`` now measures the settling from that preset, not from mid-range.

The case is cut by the same settled test as the others, with two changes. The pin's mean is
taken over its own last 10 whole periods instead of 10 periods of 4.5 GHz. The VCO runs up to
0.5 % off 4.5 GHz, and a fixed window then ends at a different place in the clock's period at
each check. The part of a period that it catches can move the mean by up to about 0.25 % of
vdd, more than ten times the case's threshold. The case also passes at a drift of 0.02 % of
vdd instead of 0.005 %, because its points cost six times as much. That cut it at 18 ns
instead of 26 ns at tt and at 23 ns instead of 38 ns at ff_hot, and moved ``vco_duty_pct`` by
0.006 % and 0.025 % (bench run time notes, "Cuts after the clean-clone run of 57337ee"). The bench prints the frequency of
``outb`` and fails if it lies more than 2 % from 4.5 GHz, because the table then needs new
points.

Each bench runs one ngspice process at a time.

.. list-table::
   :header-rows: 1

   * - figure
     - bench
     - meaning
   * - ``in_45_pct``, ``in_55_pct``
     - ``dcc``, ``dcc_vco``
     - input duty at ``in`` in the nominal cases
   * - ``duty_45_pct``, ``duty_55_pct``
     - ``dcc``, ``dcc_vco``
     - pin duty in the nominal cases
   * - ``duty_pct``
     - ``dcc``
     - the pin duty farthest from 50 % over the nominal and seeded cases, judged by the row
       ``duty_cycle``
   * - ``duty_mismatch_spread_pct``
     - ``dcc``
     - highest minus lowest pin duty over those cases
   * - ``settle_ns``
     - ``dcc``
     - latest time after which the duty stays within 0.2 % of its final value. The seeds start
       near their balance, so it comes from the nominal cases, which start from mid-range.
   * - ``power_dcc_uw``, ``power_outbuf_uw``, ``power_uw``
     - ``dcc``
     - supply power of the nominal cases, the larger of the two
   * - ``range_pct``
     - ``dcc_range``
     - the smaller correction reached with the 30 % and 70 % inputs
   * - ``vco_band``, ``vco_vctrl_v``
     - ``dcc_vco``
     - the VCO's band code and vctrl in the VCO-driven case
   * - ``vco_f_ghz``
     - ``dcc_vco``
     - frequency of ``outb`` in that case
   * - ``vco_in_pct``
     - ``dcc_vco``
     - duty of ``outb`` into the DCC
   * - ``vco_duty_pct``
     - ``dcc_vco``
     - pin duty in that case, judged by the row ``duty_vco_driven``
   * - ``vco_settle_ns``
     - ``dcc_vco``
     - settling time of that case from its preset, as ``settle_ns``
   * - ``vco_preset_trim_v`` and the other ``vco_preset_NODE_v``
     - ``dcc_vco``
     - the integrator's preset in that case
   * - ``wire_scale``, ``cpu_s``
     - all three
     - the wire scale of the decks, and CPU seconds of the bench and its simulations

Two special cases make the benches behave differently. When the nominal cases already miss
the row ``duty_cycle``, the seeds cannot bring the worst case back inside it, so ``dcc``
skips the seed loop, says so, and prints ``duty_pct`` and ``settle_ns`` from the nominal cases.
``dcc_vco`` then skips the VCO-driven case and says so, and ``duty_vco_driven`` fails for want
of its figure. The planted fault ``fault_dcc_detector_swapped``, which swaps the detector's
inputs, ends this way. And a case that loses its time step at the 4 ps limit is run again from
the start at 2 ps (failure note "DCC bench: time step lost at ff_cold").

Results
-------

The figures below come from ``signoff sim signoff/maklink.toml dcc --corner X`` on copies of
the working tree, on the schematic with estimated wire loads. CPU is user plus system time
of the whole command while other benches shared the machine, and it varies from run to run
by up to 20 % at the same corner. At ff_cold the 70 % range case lost its time step at
8.359 ns and was run again at 2 ps.

.. list-table::
   :header-rows: 1

   * - corner
     - duty_45_pct
     - duty_55_pct
     - duty_pct
     - duty_mismatch_spread_pct
     - settle_ns
     - power_uw
     - range_pct
     - CPU s
   * - tt
     - 50.02
     - 50.04
     - 49.53
     - 0.72
     - 27.5
     - 149.1
     - 15.00
     - 285
   * - ss_cold
     - 49.96
     - 49.98
     - 49.47
     - 0.79
     - 35.7
     - 128.7
     - 17.71
     - 319
   * - ss_hot
     - 50.37
     - 50.37
     - 50.66
     - 0.81
     - 44.6
     - 131.0
     - 19.13
     - 425
   * - ff_cold
     - 49.91
     - 49.90
     - 49.40
     - 0.69
     - 16.4
     - 170.5
     - 10.83
     - 221
   * - ff_hot
     - 50.09
     - 50.11
     - 49.62
     - 0.71
     - 27.7
     - 176.9
     - 14.16
     - 262

Every corner meets the row ``duty_cycle`` (48 to 52 %). The nominal cases differ by 0.02 %
at most, so the spread of 0.69 to 0.81 % comes from the mismatch seeds.

With the fault applied, the same command gave the following. Each run stopped after the
nominal cases.

.. list-table::
   :header-rows: 1

   * - corner
     - duty_45_pct
     - duty_55_pct
     - duty_pct
     - CPU s
   * - tt
     - 28.81
     - 39.31
     - 28.81
     - 41
   * - ss_cold
     - 24.82
     - 36.28
     - 24.82
     - 34
   * - ss_hot
     - 16.62
     - 34.27
     - 16.62
     - 60
   * - ff_cold
     - 33.97
     - 44.10
     - 33.97
     - 24
   * - ff_hot
     - 30.00
     - 73.32
     - 73.32
     - 39

At ss_hot the pin's duty was still moving at the end of the 60 ns run, so that run printed no
settle_ns and said why. With the VCO-driven case in place, the faulted bench at tt gave the
same figures, skipped that case as well and said so (29 s of CPU). The other corners were not
rerun with the fault.

VCO-driven case
~~~~~~~~~~~~~~~

The runs below are the same command with the case in place and its integrator preset from the
nominal cases, on copies of the working tree (schematic with estimated wire loads), three
benches at a time on a shared machine. The earlier figures come from the same command with the
case starting from mid-range. The kit-driven cases gave the figures of the first table to the
printed digits, except ``range_pct`` at ff_hot (14.1549 against 14.16), and ``duty_pct``
matched the bench run time notes to four decimals. The CPU column is the whole bench, and the
simulated time is that of the VCO-driven case.

.. list-table::
   :header-rows: 1

   * - corner
     - vco_f_ghz
     - vco_in_pct
     - vco_duty_pct, earlier / now
     - vco_settle_ns
     - simulated time, earlier / now
     - CPU s, earlier / now
   * - tt
     - 4.4992
     - 49.65
     - 50.01 / 50.01
     - 0.19
     - 40 ns / 26.1 ns
     - 557 / 531
   * - ss_cold
     - 4.4844
     - 49.77
     - 49.99 / 49.99
     - 0.22
     - 44 ns / 18.0 ns
     - 630 / 416
   * - ss_hot
     - 4.4977
     - 49.57
     - 50.41 / 50.37
     - 0.22
     - 60 ns / 29.1 ns
     - 805 / 760
   * - ff_cold
     - 4.4956
     - 49.63
     - 49.90 / 49.90
     - 0.18
     - 15.6 ns at 2 ps, then 28 ns / 21.0 ns at 1.5 ps
     - 663 / 587
   * - ff_hot
     - 4.5189
     - 49.39
     - 50.09 / 50.09
     - 0.18
     - 60 ns / 38.1 ns
     - 842 / 806

Every corner meets the row ``duty_vco_driven`` (48 to 52 %), and ``vco_duty_pct`` moved by
0.034 % at most. That largest move is at ss_hot, where the earlier run was never cut and its
pin still crept upward at 60 ns. The preset run there passed the settled test from 25 ns on
and was cut at 29.1 ns. At ss_cold and ff_cold the operating point needed the second solver
settings, and at ff_cold the 2 ps run again lost its time step at 15.64 ns, before the settled
test could pass, and was run again at 1.5 ps (failure note "DCC bench: the VCO-driven case").
``vco_settle_ns`` is now 0.18 to 0.22 ns, because the pin starts within 0.2 % of its final
duty.

The case took between 183 s (ss_cold) and 548 s (ff_hot) of wall time from the end of the last
range case to the end of the case, when the bench runs a single ngspice process, so about that
much CPU. Its simulated time fell to 0.41 to 0.65 of the earlier one (0.75 of the 1.5 ps run at
ff_cold), but the case is still over its budget of about 2 CPU-minutes at every corner (failure
note "DCC bench: the VCO-driven case"). With the fault applied, the bench at tt gave the
figures of the fault table above and skipped the VCO-driven case (34 s of CPU).

With the case in its own thread beside the seed and range cases, the same command at all five
corners, one corner at a time, printed every figure of the tables above to the printed digits,
with ``vco_duty_pct`` of 50.0116 (tt), 49.9941 (ss_cold), 50.3745 (ss_hot), 49.8990 (ff_cold)
and 50.0916 % (ff_hot). The VCO case was cut at the same points as before (26, 18, 29, 21 and
38 ns), and the whole bench took 273 to 360 s of wall time instead of 436 to 594 s for its parts
in series. The bench run time notes give the times of each corner. With the fault applied and
the thread in place, the bench at tt again stopped after the nominal cases with ``duty_pct`` of
28.81 %, failed the row ``duty_cycle``, skipped the VCO-driven case and said so (42 s of CPU).

Three benches
~~~~~~~~~~~~~

The split into ``dcc``, ``dcc_vco`` and ``dcc_range``, and the seed cases' start from the
nominal cases' settled state, came after the runs above. The nominal, range and VCO-driven
figures stayed the same to the printed digits where we ran them. ``duty_pct`` moved by
0.0034 % at most at every corner but ss_hot, and by 0.012 % there, where the earlier seed cases
had not settled by 60 ns. ``settle_ns`` now comes from the nominal cases (17.07 ns at
tt). The bench run time notes ("Cuts after the clean-clone run of c381db4") give the runs and
the CPU of each bench.
