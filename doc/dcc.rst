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
plus 1 fF of wire. The trim and the integrator start at their balance point, which an
operating point of the same netlist gives for each seed.

Each case runs until the pin's mean level has stopped moving and is then cut, so a case
lasts between about 30 and 60 ns. The bench runs the nominal 45 % and 55 % inputs, the same
two inputs with each of five mismatch seeds (threshold shifts on every transistor of the DCC
and the buffer), and 30 % and 70 % inputs, which ask for more correction than the trim
gives and so measure its range. Figures are read over the last 20 periods.

A last case drives the DCC from the transistor VCO instead of the kit inverter, as in the loop.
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
wire. The trim and the integrator start at the same balance point as in the other cases, and
the ring starts from a kick (a1 at 0 V, b1 at vdd). The step limit is 2 ps instead of 4 ps,
to suit the ring. The VCO bench at 2 ps lost the time step only in bands 0 to 2 at ff_cold,
where the ring runs fastest. A case that loses it here is run again at 1.5 ps, which happens
at ff_cold. As in the loop bench, the operating point with the ring held for its kick can be
singular, so the case tries the loop bench's solver settings in turn and says which one
solved it.

The case is cut by the same settled test as the others, except that the pin's mean is taken
over its own last 10 whole periods instead of 10 periods of 4.5 GHz. The VCO runs up to 0.5 %
off 4.5 GHz, and a fixed window then ends at a different place in the clock's period at each
check. The part of a period that it catches can move the mean by up to about 0.25 % of vdd,
fifty times the test's threshold. The bench prints the frequency of ``outb`` and fails if it
lies more than 2 % from 4.5 GHz, because the table then needs new points.

.. list-table::
   :header-rows: 1

   * - figure
     - meaning
   * - ``in_45_pct``, ``in_55_pct``
     - input duty at ``in`` in the nominal cases
   * - ``duty_45_pct``, ``duty_55_pct``
     - pin duty in the nominal cases
   * - ``duty_pct``
     - the pin duty farthest from 50 % over the nominal and seeded cases, judged by the row
       ``duty_cycle``
   * - ``duty_mismatch_spread_pct``
     - highest minus lowest pin duty over those cases
   * - ``settle_ns``
     - latest time after which the duty stays within 0.2 % of its final value
   * - ``power_dcc_uw``, ``power_outbuf_uw``, ``power_uw``
     - supply power of the nominal cases, the larger of the two
   * - ``range_pct``
     - the smaller correction reached with the 30 % and 70 % inputs
   * - ``vco_band``, ``vco_vctrl_v``
     - the VCO's band code and vctrl in the VCO-driven case
   * - ``vco_f_ghz``
     - frequency of ``outb`` in that case
   * - ``vco_in_pct``
     - duty of ``outb`` into the DCC
   * - ``vco_duty_pct``
     - pin duty in that case, judged by the row ``duty_vco_driven``
   * - ``vco_settle_ns``
     - settling time of that case, as ``settle_ns``
   * - ``cpu_s``
     - CPU seconds of the bench and its simulations

Two special cases make the bench behave differently. When the nominal cases already miss the
row ``duty_cycle``, the seeds cannot bring the worst case back inside it, so the bench skips
the seed loop, the range runs and the VCO-driven case, says so, and prints ``duty_pct`` and
``settle_ns`` from the nominal cases. The planted fault ``fault_dcc_detector_swapped``, which
swaps the detector's inputs, ends this way. And a case that loses its time step at the 4 ps
limit is run again from the start at 2 ps (failure note "DCC bench: time step lost at
ff_cold").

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

The runs below are the same command with the case in place, on copies of the working tree
(schematic with estimated wire loads). The kit-driven cases in these runs gave the figures of
the first table to the printed digits. The CPU column is now the whole bench, two benches at
a time on a shared machine, and the simulated time is that of the VCO-driven case.

.. list-table::
   :header-rows: 1

   * - corner
     - vco_f_ghz
     - vco_in_pct
     - vco_duty_pct
     - vco_settle_ns
     - simulated time
     - CPU s
   * - tt
     - 4.4992
     - 49.66
     - 50.01
     - 15.5
     - 40 ns
     - 557
   * - ss_cold
     - 4.4844
     - 49.77
     - 49.99
     - 17.2
     - 44 ns
     - 630
   * - ss_hot
     - 4.4977
     - 49.56
     - 50.41
     - 28.9
     - 60 ns
     - 805
   * - ff_cold
     - 4.4956
     - 49.63
     - 49.90
     - 9.1
     - 15.6 ns at 2 ps, then 28 ns at 1.5 ps
     - 663
   * - ff_hot
     - 4.5189
     - 49.39
     - 50.09
     - 23.2
     - 60 ns
     - 842

Every corner meets the row ``duty_vco_driven`` (48 to 52 %), and the pin lies within 0.05 % of
the kit-driven nominal cases at the same corner. At ss_cold and ff_cold the operating point
needed the second solver settings, and at ff_cold the 2 ps run lost its time step and was run
again at 1.5 ps (failure note "DCC bench: the VCO-driven case"). At ss_hot and ff_hot the
settled test never passed five checks in a row (the last checks saw 0.002 to 0.009 % of vdd
against 0.005 %), so those runs went on to 60 ns. Alone at tt the case took 315 s of CPU, about
16 ms for each time point, and by their point counts the other corners take about 350 to
470 s, well over the case's budget of about 2 minutes.
