Charge pump
===========

The pump (``spice/cp.sp``) is the low-mismatch pump of "Design of a Low-Mismatch Charge
Pump for High-Performance Integrated Phase-Locked Loops" (sections 4.1 to 4.3), rebuilt for
0.7 V FinFETs. The VCO gain is negative, so DN raises vctrl and UP lowers it. At code 36 the
bias block's DAC gives the pump about 100 µA at tt.

Operation
---------

Both halves are NMOS differential pairs on matched tails of 96 fins at l=160n. The tails
copy the DAC current from the diode Nbiasdiode, and a transmission gate driven by cp_en
passes the diode voltage to the tail gates (nbias). The UP half steers its tail between vctrl (UP on) and
offn (UP off), so the UP current is sunk straight from vctrl. The DN half steers its tail
between dnop (DN on) and offn. A small amplifier holds offn at vctrl, so a tail node sits at
the same voltage whichever side carries the current. During the overlap neither tail draws
from offn, and a constant 8 µA sink on offn brings it back down afterwards.

The DN current reaches vctrl through a PMOS mirror. Its input is a symmetric load on dnop: a
2-fin diode beside a 16-fin device whose gate is bp. A half-size replica of the DN branch
(tail, switch and load) and a two-stage amplifier set bp so that the replica's diode node,
bp2, sits at vctrl at the DAC current. When DN is on, dnop then sits at vctrl too, the input
and output devices of the mirror see the same Vds, and the copy (Noutload and Noutbias)
delivers the tail current. Over vctrl 0.2 to 0.5 V the UP and DN currents agree to 0.03 %
at tt.

A plain mirror would be slow, because the tail current alone would have to discharge dnop
before the copy conducts. Here the copy is switched at its gates. While DN is off, the MUX
ties dnop to vdd and a matching switch ties bpo (the gate of Noutbias) to vdd, so the copy is
off and leaks only its subthreshold current. When DN turns on, dnop is connected to the
replica level and bpo to the bp level, and the copy turns on as fast as those gates move.

The charge that leaves dnop and bpo at each DN edge goes into two reservoirs. bp2r is about
1 pF of MOS capacitance fed from bp2 through 5 kΩ, and bpr is 2 pF fed from bp through
2.5 kΩ. A DN edge moves each by under a millivolt, and the resistors keep the capacitors away
from the replica loop's crossover. On average the precharge has to leave through the
resistors, so each reservoir settles a little above its source, and rbpr is kept small for
that reason (failure note "Precharge reservoir settled above bp"). Before the reservoirs, dnop and bpo were
switched straight onto bp2 and bp. bp then rose by 3.5 to 7 mV for the whole pulse and the DN
copy ran about 5 % low through the overlap (failure note "DN copy sagged during every pulse").

The replica amplifier is Miller compensated with 450 fF in series with 10 kΩ, and the
resistor puts a zero below the crossover. With the earlier 150 fF alone the replica loop
oscillated near 170 MHz (failure note "Replica loop rang after every DN pulse").

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - function
   * - up, upb
     - in
     - UP and its complement from the PFD. UP on sinks the tail current from vctrl
   * - dn, dnb
     - in
     - DN and its complement. DN on sources the mirrored tail current into vctrl
   * - cp_en
     - in
     - low turns the main tails off and pulls dnop and bpo to vdd, which opens both outputs
   * - ibias
     - in
     - DAC current from the bias block, into the diode Nbiasdiode
   * - vctrl
     - in/out
     - pump output, on the filter

Each of up, upb, dn and dnb drives one 12-fin switch and the gates of two NMOS pass devices,
two PMOS pass devices and two pull-ups of the MUX sizes, real or dummy, so the PFD sees four
equal loads. dnb's PMOS pass devices conduct with their channels near bp2 and bp, so upb's two
PMOS dummies have their source on offn, which the buffer holds at vctrl, and their drain tied
to offn through 1 MΩ. With the source on vdd they inverted fully whenever upb was low and
moved more charge at each edge than dnb's real devices, which is worth about 0.1 ps of net
charge at tt (failure note "Pump: upb's dummy pass devices carry more gate charge than dnb's
real ones").

Static phase error
------------------

The static phase error is budgeted as

   t_e = −[(δup − δdn) + (Δi/Icp)·t_on + I_lk·T/Icp + Q_sw/Icp + Q_sag/Icp] + skew

where δ is a path's turn-off minus turn-on delay, Δi the static current mismatch (UP minus
DN), t_on the whole UP and DN overlap, I_lk the leakage out of vctrl, T the reference period,
Q_sw the charge the tail and offn nodes give up when the current steers, and skew the PFD's
input skew. Q_sag is the term that the gate-switched copy adds: the charge lost while the DN
copy runs below its DC current during the overlap. For example, 5 µA short for 70 ps is
0.35 fC, or 3.5 ps at 100 µA. t_e is positive when the feedback edge lags. The loop settles
where the net charge a cycle into vctrl is cancelled, so the bracket is minus the net charge
at zero phase error over Icp.

The pump bench measures the bracket in one piece. The transistor PFD, fed with aligned ref
and fb edges through kit inverters, drives the pump into the filter, the bias block supplies
the current at code 36, and vctrl is preset with ``.ic`` to 0.24 or 0.46 V (C1 holds it
nearly still). The bench integrates the current into vctrl over the second cycle and prints
it as ``net_charge_0p24_fc`` and ``net_charge_0p46_fc``. Divided by the DC pump current at
that vctrl, (I_up + I_dn)/2, it gives ``net_charge_0p24_ps`` and ``net_charge_0p46_ps``.
``net_charge_ps`` prints both, and the project's row ``pump_net_charge`` holds them within
±5 ps at every corner. ``bp_step_0p24_mv`` and ``bp_step_0p46_mv`` give the largest move of
bp during the DN pulse, and ``t_on_0p24_ps`` the overlap that the PFD gives.

Before and after the reservoirs
-------------------------------

The same bench on the pump before the change (150 fF compensation, dnop and bpo switched
onto bp2 and bp) and after it. Each figure comes from ``signoff sim signoff/maklink.toml
pump --corner X`` on the schematic.

.. list-table::
   :header-rows: 1

   * - corner
     - net charge at 0.24 V
     - net charge at 0.46 V
     - bp step at 0.24 / 0.46 V
   * - tt, before
     - −0.341 fC, −3.65 ps
     - −0.265 fC, −2.66 ps
     - 4.6 / 5.9 mV
   * - tt, after
     - −0.131 fC, −1.40 ps
     - +0.035 fC, +0.35 ps
     - 1.1 / 0.8 mV
   * - ss_hot, before
     - −0.176 fC, −2.44 ps
     - −0.018 fC, −0.23 ps
     - 5.0 / 7.2 mV
   * - ss_hot, after
     - −0.040 fC, −0.56 ps
     - +0.166 fC, +2.14 ps
     - 1.2 / 0.8 mV

The figures before the change are not steady from cycle to cycle, because the replica loop
was ringing. At tt and 0.46 V three successive cycles gave −0.26, −0.03 and +0.03 fC in a
scratch copy of the same deck, so a single figure there says little. After the change the
cycles converge within about five reference cycles, as bpr settles a little above bp. In a
seven-cycle scratch run at tt and 0.24 V the net charge settled at −0.151 fC, against the
−0.131 fC that the bench reads in its second cycle, so the bench figures can be about 0.2 ps
short of the settled ones.

What remains at 0.24 V is mostly the turn-on and turn-off skew of the two paths.
``delta_up_minus_dn_0p2_ps`` is 1.4 ps at tt, or 0.13 fC at 93 µA, against a net charge of
−0.13 fC.

Results at every corner
-----------------------

The pump as it stands, from ``signoff sim signoff/maklink.toml pump --corner X`` run one
corner at a time on the schematic. The net charge is the row ``pump_net_charge`` of this
project (±5 ps at both vctrl). CPU is the bench's own ``cpu_s``, with other simulations
sharing the machine.

.. list-table::
   :header-rows: 1

   * - corner
     - net_charge_ps at 0.24 / 0.46 V
     - t_on at 0.24 V
     - nominal mismatch
     - leakage
     - current with cp_en low
     - bp_settle_ns
     - CPU
   * - tt
     - −2.56 / −0.24
     - 69 ps
     - 0.03 %
     - 0.08 nA
     - 1.2 nA
     - 1.27
     - 78 s
   * - ss_cold
     - −1.65 / +0.41
     - 79 ps
     - 0.11 %
     - 0.04 nA
     - 0.2 nA
     - 1.35
     - 89 s
   * - ss_hot
     - −1.65 / +1.22
     - 94 ps
     - 3.71 %
     - 7.11 nA
     - 16.5 nA
     - 0.91
     - 75 s
   * - ff_cold
     - −3.00 / −1.05
     - 52 ps
     - 0.02 %
     - 0.05 nA
     - 0.4 nA
     - 1.04
     - 86 s
   * - ff_hot
     - −3.19 / −0.88
     - 62 ps
     - 0.13 %
     - 11.07 nA
     - 42.1 nA
     - 0.92
     - 101 s

The mismatch at ss_hot sits at 0.5 V, where the replica loop has only about 26 dB of gain
left (scratch AC run of the pump before the resizing) and dnop lies 10.7 mV below vctrl.

Sizing for matching
-------------------

The first pump had 24-fin tails at l=40n and missed the stretch row by about three times
(table below). We made the bias diode and both main tails four times wider and four times
longer (96 fins at l=160n) and the replica tail the same (48 fins). The width halves each
tail's threshold spread, and the length keeps the current per fin, so nbias only falls from
356 to 341 mV at tt. Every device that copies ibias (the replica amplifier's tail, the bp
sink and the offn buffer's tail and sink) was scaled the same way to keep its current. The
replica amplifier's inputs went from 8 to 32 fins and its mirror from 2 fins at l=40n to 8
fins at l=160n. The PMOS mirror stays as it was, because its copy is switched at its gates
and a larger copy slows the DN turn-on (failure note "Pump mismatch: sizing tries toward the
3 % stretch row", try T4). The resized devices take 65 fin·µm against 6 before, in a pump of
about 1360 fin·µm that the MOS capacitors dominate.

The figures before the change come from the pump bench of the whole ``signoff run`` of
``.ci/run`` on a clean clone of revision 5493435, whose netlists are those of the pump
before the change. The figures after it come from the runs of the table above.

.. list-table::
   :header-rows: 1

   * - corner
     - mismatch_pct, before / after
     - mismatch_sigma_pct, before / after
     - net_charge_ps at 0.24 / 0.46 V, before
     - bp_settle_ns, before / after
     - current with cp_en low, before / after
   * - tt
     - 8.73 / 5.34 %
     - 4.62 / 2.80 %
     - −2.26 / −0.53
     - 0.62 / 1.27
     - 1.0 / 1.2 nA
   * - ss_cold
     - 10.14 / 6.24 %
     - 5.44 / 3.47 %
     - −1.17 / +0.44
     - 0.71 / 1.35
     - 0.1 / 0.2 nA
   * - ss_hot
     - 11.18 / 7.77 %
     - 4.81 / 3.00 %
     - −1.54 / +1.17
     - 0.47 / 0.91
     - 13.7 / 16.5 nA
   * - ff_cold
     - 8.42 / 6.32 %
     - 4.46 / 2.85 %
     - −2.74 / −1.33
     - 0.60 / 1.04
     - 0.2 / 0.4 nA
   * - ff_hot
     - 7.39 / 4.36 %
     - 3.87 / 2.32 %
     - −2.94 / −1.24
     - 0.45 / 0.92
     - 35.8 / 42.1 nA

The worst seed falls by 25 to 41 % and the spread over the seeds by 36 to 40 % at every
corner. The net charge moves by −0.5 to +0.4 ps and keeps its margin to the ±5 ps row.
nbias and bp take about twice as long to settle after cp_en, because the 2-fin pass gate now
drives 16 times the tail gate capacitance. The current with cp_en low grows by up to 6 nA
at ff_hot, which we have not traced. At ss_hot the nominal mismatch grew from 2.92 to 3.71 %
and dnop at 0.5 V sits 10.7 mV below vctrl against 8.3 mV before. The DC currents at code 36
rose by 0.1 to 3.8 %, most at vctrl 0.2 V, so the pump current at tt now falls by 8.2 % from
vctrl 0.5 to 0.2 V against 10.0 % before.

The loop benches that carry the pump moved little at tt (``signoff sim signoff/maklink.toml
model --corner tt`` and ``spur --corner tt`` on the schematic, against the same clean-clone
run). The model bench gives a bandwidth of 11.97 to 12.56 MHz and a phase margin of 68.5 to
68.6° over N, 0.07 to 0.11 MHz and under 0.03° from before. The spur bench, whose seeds carry
the pump's mismatch, gives −68.5 dBc against −68.9 dBc, worst at seed 3 and vctrl 0.46 V.

Timing mismatch
---------------

The timing decks pulse UP or DN alone for 60 ps through a kit INVx2, with the pump on the
filter at vctrl 0.2 and 0.5 V. A path's turn-on delay runs from its line crossing vdd/2 to
its current crossing half its DC value, and the turn-off delay is taken the same way on the
falling edges (``t_on_up_0p2_ps``, ``t_off_dn_0p5_ps`` and so on). The bench prints UP minus
DN for each edge as ``on_delay_up_minus_dn_0p2_ps`` and ``off_delay_up_minus_dn_0p2_ps``.
``delta_up_minus_dn_0p2_ps`` is the second minus the first, which is δup − δdn in the
static-error budget above. The same names without a vctrl give the larger of the two points
in magnitude, with its sign. All of them come from the netlist without mismatch.

.. list-table::
   :header-rows: 1

   * - corner
     - turn-on, UP − DN, at 0.2 / 0.5 V
     - turn-off, UP − DN
     - δup − δdn
   * - tt
     - −6.76 / −6.39 ps
     - −5.47 / −8.64 ps
     - +1.29 / −2.25 ps
   * - ss_cold
     - −8.38 / −7.50 ps
     - −7.76 / −10.49 ps
     - +0.62 / −2.99 ps
   * - ss_hot
     - −7.61 / −6.96 ps
     - −7.41 / −12.43 ps
     - +0.20 / −5.47 ps
   * - ff_cold
     - −5.72 / −5.66 ps
     - −3.95 / −6.55 ps
     - +1.77 / −0.89 ps
   * - ff_hot
     - −5.43 / −5.47 ps
     - −3.74 / −7.11 ps
     - +1.70 / −1.64 ps

These come from the runs of section "Results at every corner". DN turns on 5.4 to 8.4 ps
after UP, because the copy conducts only once dnop and bpo have come down from vdd, and it
turns off 3.7 to 12.4 ps after UP as well. Most of that cancels in the pulse width. What is
left is +0.2 to +1.8 ps at 0.2 V and −0.9 to −5.5 ps at 0.5 V. The static-error budget
allows 2 ps for this term, which is kept at 0.2 V at every corner and missed at 0.5 V at tt,
ss_cold and ss_hot.

Before the tails were resized the same bench gave +1.4 to +2.5 ps at 0.2 V and −3.0 to +1.3
ps at 0.5 V (the clean-clone run of revision 5493435). At 0.5 V every corner moved by 2.1 to
2.5 ps, most of it in the UP turn-off, which now comes about 2 ps earlier, and the rest in a
UP turn-on about 0.4 ps later. The tail node has four times its former drain capacitance,
and as the current steers the UP current now overshoots at turn-on (141 µA peak at tt and
0.5 V in a scratch run with the resizing alone, against 108 µA in the clean-clone run) and
falls faster at turn-off. The delays at half current move, but the charge of the pulse does
not follow them. Integrated over the pulse at 0.5 V, UP gains 0.08 fC on DN at tt (same
scratch run) and 0.10 fC at ff_hot, about +0.8 ps at the pump current, which is the opposite
sign to the delays. Behind the PFD the net charge at 0.46 V moved by −0.03 to +0.36 ps. The
net charge, which the project's row holds, contains all of this and is the figure to judge
the static error by.

Mismatch run
------------

ASAP7 has no mismatch models, so the bench draws its own. For each of seeds 1 to 8,
``maklink/mismatch.py`` writes a copy of the sign-off netlist in which every transistor of
the pump and of the bias block carries a threshold shift (delvtrand) drawn with
σ = 10 mV/√nfin. The bias block is included because its DAC sets ibias, although it moves
the UP and DN currents together and adds under 0.03 % of mismatch. Each seed repeats the UP
and DN DC sweeps over vctrl 0.2 to 0.5 V.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - figure
     - meaning
   * - ``mismatch_seed1_pct`` to ``mismatch_seed8_pct``
     - UP minus DN current over their mean, at the vctrl where its magnitude is largest,
       with its sign (positive when UP sinks more than DN sources)
   * - ``mismatch_pct``
     - the largest magnitude of the eight, the figure of the stretch row pump_mismatch (3 %)
   * - ``mismatch_sigma_pct``
     - standard deviation over the seeds at each vctrl point, the largest over vctrl. From
       eight seeds it is good to about ±25 %
   * - ``nominal_mismatch_pct``
     - the same as ``mismatch_pct`` for the netlist without shifts

The timing decks and the runs behind the PFD use the netlist without shifts. Each seed's
sweeps start from the nominal sweep's first operating point, given as ``.nodeset``, because
from scratch each one needed gmin stepping and 2300 to 2900 Newton iterations (failure note
"Pump mismatch run: each seed's operating point from scratch"). The sixteen seed sweeps then
took 2.5 to 4.6 CPU seconds a corner on the pump before the resizing, timed by rerunning the
decks of each corner, and landed within 0.05 percentage points of sweeps from scratch.

.. list-table::
   :header-rows: 1

   * - corner
     - seeds 1 to 8 (%)
     - mismatch_pct
     - mismatch_sigma_pct
     - worst × t_on at 0.24 V
   * - tt
     - +5.34, +0.46, −1.07, +4.58, −0.33, −2.93, +3.55, −0.86
     - 5.34 %
     - 2.80 %
     - 3.7 ps
   * - ss_cold
     - +6.24, +1.30, −1.72, +5.17, −0.38, −4.95, +3.86, −1.22
     - 6.24 %
     - 3.47 %
     - 4.9 ps
   * - ss_hot
     - +5.38, +6.51, +1.18, +7.77, +5.32, −2.34, +5.40, +1.85
     - 7.77 %
     - 3.00 %
     - 7.3 ps
   * - ff_cold
     - +6.32, +0.72, −0.52, +4.89, −0.44, −1.82, +4.14, −0.53
     - 6.32 %
     - 2.85 %
     - 3.3 ps
   * - ff_hot
     - +4.36, +0.36, −0.78, +3.94, +0.43, −2.24, +3.19, −1.28
     - 4.36 %
     - 2.32 %
     - 2.7 ps

These come from the runs of section "Results at every corner". The pump still misses the
stretch row at every corner, by 1.5 to 2.6 times. Seed 1 is now the worst except at ss_hot,
where the nominal mismatch of 3.7 % adds to the seeds' and seed 4 is the worst. Before the
resizing seed 4 was the worst everywhere, with 7.4 to 11.2 % (section "Sizing for
matching"), which bore out design review case R7's estimate by hand of σ near 6 % and the
worst of eight seeds near 9 %. The last column is the static error that the worst seed alone
would give over the PFD's overlap (Δi/Icp · t_on), against 10 ps for the whole error. The
loop has not been run with a mismatch netlist.

What is left comes mostly from the PMOS mirror (Ndnbias, Noutbias, Nrepbias and the diode
loads), about 2.9 % of linear σ at tt (failure note "Pump mismatch: sizing tries toward the
3 % stretch row"). Its copy is switched at its gates, so growing it slows the DN turn-on and
pushes the net charge at 0.24 V outside ±5 ps. Reaching 3 % needs the copy's switching moved
off its gates, or a stronger drive for bpo and dnop, which is a change of topology.

Tail and DN bias after cp_en
----------------------------

The bench's last deck raises cp_en through a kit inverter with the bias block already
running and vctrl on the filter at 0.35 V, and runs 300 ns. ``nbias_settle_ns`` and
``bp_settle_ns`` are the times from the cp_en edge until each node stays within 1 mV of its
mean over the last 50 ns. A node still moving by more than half a millivolt there has no
figure, and the bench fails and says so.

nbias used to be passed by an NMOS alone, which would be nearly off with nbias at 0.45 V and
0.665 V on its gate. With the real DAC current at code 36, nbias sat at 0.37 V at ss_cold
and settled in 1.22 ns before the change and 0.62 ns after it, with a PMOS added beside the
NMOS (failure note "Tail-bias pass device at ss_cold"). With the tails at 96 fins and
l=160n the same pass gate drives 16 times the gate capacitance, and nbias now sits at
0.36 V and settles in 1.22 ns at ss_cold (0.70 to 1.22 ns over the corners).

cp_en low stops only the two main tails. The replica, its amplifier, the bp sink and the offn
buffer take their bias from the diode directly and keep running, so bp and bp2 hold their
levels while the pump is disabled. The DN copy is held off by the pull-ups on dnop and bpo,
and the paths from the reservoirs to the MUX and the bpo switch pass through static
transmission gates that cp_en opens, so those pull-ups win even with dn held high. bp then
settles within 0.91 to 1.35 ns of the enable edge at every corner (0.45 to 0.71 ns before the
tails were resized). An earlier version pulled
bp to vdd while disabled, and after the enable the amplifier had to pull bp and the 2 pF on
bpr down by about 0.5 V, which took 92 to 194 ns, while the DN copy delivered less than its
DC current (failure note "The DN bias takes over 100 ns to settle after cp_en at ss_cold").
In the loop bench that showed as a phase excursion far larger than the loop model's, because
the bench holds cp_en low through its reset pair.

Leakage of the reservoir gates
------------------------------

The 20 000-fin capacitor on bpr draws about 17 nA of gate current at tt and 31 nA at ff_hot
(scratch DC runs of the capacitor alone). Through 2.5 kΩ that is under 0.1 mV between bpr
and bp. The output leakage and the current with cp_en low were unchanged by the reservoirs
(11.1 nA and 36.0 nA at ff_hot, before and after).
