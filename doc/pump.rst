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

The replica amplifier is Miller compensated with 450 fF in series with 30 kΩ, and the
resistor puts a zero at about 12 MHz, below the crossover. With the earlier 150 fF alone the
replica loop oscillated near 170 MHz (failure note "Replica loop rang after every DN pulse").
The amplifier's tail, the bp sink and the offn buffer all copy ibias, so the loop's crossover
follows the pump code, while the zero and the corners of the two reservoirs stay where they
are. With 10 kΩ the loop was well damped at code 63 but still rang 100 ns after a small step
at code 24, and 30 kΩ damps both ends (section "Trim codes", failure note "Replica loop rang
at the low trim codes").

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
the current at code 36 (and at the trim's end codes, section "Trim codes"), and vctrl is preset with ``.ic`` to 0.24 or 0.46 V (C1 holds it
nearly still). The bench integrates the current into vctrl over the second cycle and prints
it as ``net_charge_0p24_fc`` and ``net_charge_0p46_fc``. Divided by the DC pump current at
that vctrl, (I_up + I_dn)/2, it gives ``net_charge_0p24_ps`` and ``net_charge_0p46_ps``.
``net_charge_ps`` prints both, and the same figures at the end codes, so the project's row
``pump_net_charge`` holds all six within ±5 ps at every corner. ``bp_step_0p24_mv`` and ``bp_step_0p46_mv`` give the largest move of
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

The pump as it stands, at code 36, from ``signoff sim signoff/maklink.toml pump --corner X``
run one corner at a time on revision a8bdb3b (schematic with estimated wire loads). The net
charge at code 36 is part of the row ``pump_net_charge`` of this project, and the end codes
are in section "Trim codes". CPU is the bench's own ``cpu_s`` for the whole bench, all three
codes included, with other simulations sharing the machine.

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
     - −2.55 / −0.21
     - 69 ps
     - 0.03 %
     - 0.08 nA
     - 1.2 nA
     - 0.85
     - 107 s
   * - ss_cold
     - −1.67 / +0.42
     - 79 ps
     - 0.11 %
     - 0.04 nA
     - 0.2 nA
     - 0.78
     - 146 s
   * - ss_hot
     - −1.66 / +1.23
     - 94 ps
     - 3.71 %
     - 7.11 nA
     - 16.5 nA
     - 1.18
     - 116 s
   * - ff_cold
     - −2.96 / −0.99
     - 52 ps
     - 0.02 %
     - 0.05 nA
     - 0.4 nA
     - 0.82
     - 135 s
   * - ff_hot
     - −3.11 / −0.86
     - 62 ps
     - 0.13 %
     - 11.07 nA
     - 42.1 nA
     - 0.95
     - 112 s

The timing and mismatch figures of the sections below are those of the same runs. They agree
with the runs of revision c381db4, from which those sections were first written, within
0.01 ps and to the printed digits. The replica amplifier's new resistor moved bp_settle_ns
from 0.91 to 1.35 ns to 0.78 to 1.18 ns.

Trim codes
----------

The controller sets the code to round(A·N/\|dcount\|) (controller notes, section "Trim"). In
the model bench of the clean-clone run of c381db4 it picked codes 35 to 51, with 47 and 48 at
ff_hot (169 to 173 µA) and 51 at ss_hot for N = 18. The plan gives codes 20 to 57 in round
figures, so we took the ends from the divider itself. The plan's largest gain (3 GHz/V), with
N = 14, vdd at +5 % and the count two high, gives \|dcount\| = 163 and a quotient of 24, so
no gain within the plan gives less. A quotient above 63 sets cal_fail, and 1.5 GHz/V at
N = 18 already gives 70, so every code up to 63 can be reached. The bench runs 24 and 63
beside the reset code 36. Code 20, the plan's lower end, cannot be set. The first runs took
it anyway, and there the net charge at 0.24 V missed the row at ss_hot and ff_hot (failure
note "Pump net charge past −5 ps at code 20").

With the ring on its regulated supply (vreg), the ring's gain as the loop sees it, which is the
static gain times the regulator's midband share, rose above the plan's 3 GHz/V at the cold
corners, so the plan's bound no longer holds there. With vreg's first tuning gain (its tuning
NMOS degenerated by 850 Ω and its PMOS by 1.7 kΩ) the cold starts trimmed the pump to codes 21
to 24 at the cold corners (21 and 22 at ff_cold, 23 and 24 at ss_cold), mostly below the 24
that the pump is characterised and damped for. The tuning was lowered (1150 Ω and 2.3 kΩ), and
the trim now selects 26 to 55: 33 at tt, 30 at ss_cold, 49 at ss_hot, 26 and 27 at ff_cold and
55 at ff_hot (``signoff sim`` of model at each corner on 5c7d86c, model fitted to schematic
runs). The gain as the loop sees it still reaches 3.49 GHz/V at ss_cold and N = 18 in the same
run, so the lower end of the trim now rests on the model bench's codes rather than on the
plan's gain. Codes 24 and 63 still bracket every trimmed code (failure note "Ring supply
regulator: a tuning gain that put the trim below the pump's damped codes").

The amplifier's tail, the bp sink and the offn buffer copy ibias, so they carry 0.67 to 1.75
times their current at code 36. The charge decks, the cp_en deck and the replica step run at
all three codes. The timing decks and the mismatch run stay at code 36, where the stretch row
and the static-error budget are set.

.. list-table::
   :header-rows: 1
   :widths: 35 15 50

   * - deck
     - codes
     - figures
   * - DC sweeps, UP on, DN on, both off, both on with cp_en low
     - 36
     - ``i_up_0p2_ua`` and the rest of the DC figures, ``leak_na``, ``i_disabled_na``
   * - DC sweeps, both off, UP on, DN on
     - 24, 63
     - ``i_up_c24_0p24_ua``, ``i_dn_c63_0p46_ua`` and so on, the Icp that the net charge is
       divided by
   * - timing decks
     - 36
     - ``t_on_up_0p2_ps`` to ``delta_up_minus_dn_ps``
   * - charge decks behind the PFD, 0.24 and 0.46 V
     - 24, 36, 63
     - ``net_charge_c24_0p24_ps``, ``net_charge_0p24_ps``, ``net_charge_c63_0p24_ps``, the
       same in fC, ``t_on`` and ``bp_step``, and ``net_charge_ps`` six times
   * - cp_en deck
     - 24, 36, 63
     - ``bp_c24_settle_ns``, ``bp_settle_ns``, ``nbias_c63_settle_ns`` and so on
   * - replica step, 0.24 and 0.46 V
     - 24, 36, 63
     - ``replica_settle_c24_0p24_ns``, ``replica_overshoot_c36_0p46_pct`` and so on
   * - mismatch run, 8 seeds
     - 36
     - ``mismatch_seed1_pct`` to ``mismatch_sigma_pct``

Figures at code 36 keep the names they had, and those at the end codes carry ``c24_`` or
``c63_`` after the quantity. The replica step has the code in every name.

With three codes the bench took 107 to 146 s of CPU a corner (section "Results at every
corner"), against 72 to 92 s for code 36 alone in the clean-clone run of c381db4. Two cuts
keep it there. The charge decks hold their 4 ps spacing only from 20 ps before to 200 ps after
each pulse pair, with a source on a node of its own that forces the time points, and step by
up to 50 ps between the pairs. The charge, timing and step decks also start from the state of
the DC sweep with both halves off at their own code and vctrl, which saves most of their gmin
stepping. At tt and with the earlier 10 kΩ the two cuts moved ``net_charge_0p24_ps`` from
−2.561 to −2.543 ps and ``net_charge_0p46_ps`` by under 0.001 ps (revisions 4b9e8c6 and
be604eb), and the timing figures by under 0.01 ps.

Net charge
^^^^^^^^^^

From the runs of section "Results at every corner". Every value is within the ±5 ps of
``pump_net_charge``. The least margin is at code 24 and 0.24 V, where the switching charge of
the budget is divided by the smallest current: −4.59 ps at ff_hot and −4.48 ps at ss_hot.

.. list-table::
   :header-rows: 1

   * - corner
     - code 24, 0.24 / 0.46 V
     - code 36
     - code 63
     - UP current, code 24 at 0.24 V / code 63 at 0.46 V
     - CPU
   * - tt
     - −4.23 / −1.15
     - −2.55 / −0.21
     - +0.74 / +2.45
     - 64.5 / 168.8 µA
     - 107 s
   * - ss_cold
     - −3.72 / −1.09
     - −1.67 / +0.42
     - +2.06 / +3.58
     - 50.9 / 131.6 µA
     - 146 s
   * - ss_hot
     - −4.48 / −0.54
     - −1.66 / +1.23
     - +3.34 / +1.53
     - 50.9 / 129.5 µA
     - 116 s
   * - ff_cold
     - −4.05 / −1.40
     - −2.96 / −0.99
     - −0.86 / +0.52
     - 84.9 / 225.2 µA
     - 135 s
   * - ff_hot
     - −4.59 / −1.84
     - −3.11 / −0.86
     - −0.15 / +1.65
     - 84.9 / 222.7 µA
     - 112 s

In femtocoulombs the charge moves much less than the current does. At tt it reads −0.273 fC
at code 24 and −0.242 fC at code 36 (0.24 V), so the figure in ps grows as 1/Icp towards the
low codes. At code 63 the charge turns positive at every corner except ff_cold and ff_hot at
0.24 V.

Replica loop step
^^^^^^^^^^^^^^^^^

The step deck holds vctrl on a source, because the filter would hold it still, with the pump
enabled and both halves off. At 2 ns vctrl moves by 5 mV in 15 ps towards mid-window, up from
0.24 V and down from 0.46 V, and the deck runs to 100 ns. The bench prints four figures for
each code and vctrl:

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - figure
     - meaning
   * - ``replica_offset_c24_0p24_mv``
     - bp2 − vctrl before the step
   * - ``replica_follow_c24_0p24_pct``
     - bp2's move over the last 20 ns, as a share of the vctrl step
   * - ``replica_overshoot_c24_0p24_pct``
     - largest excursion of bp2 past that final value, as a share of bp2's own move
   * - ``replica_settle_c24_0p24_ns``
     - time from the step until bp2 stays within 0.25 mV (5 % of the vctrl step) of its final
       value

A bp2 that still moves by more than 0.25 mV over the last 20 ns has no final value, so the
bench prints only the offset for it and fails. With 10 kΩ in the amplifier's zero that
happened at code 20 at every corner that reached the step, and at code 24 at tt, ss_hot and
ff_hot. The loop's crossover follows the code while the zero and the reservoirs' corners do
not, so the loop is less damped towards the low codes. The resistor is now 30 kΩ (failure note
"Replica loop rang at the low trim codes"). The table gives overshoot and settling at the end
codes before and after the change, at 0.24 / 0.46 V ("rings" where bp2 had not settled).

.. list-table::
   :header-rows: 1

   * - corner
     - code 24, 10 kΩ
     - code 24, 30 kΩ
     - code 63, 10 kΩ
     - code 63, 30 kΩ
   * - tt
     - 29.9 %, 59.0 ns / rings
     - 8.0 %, 29.5 ns / 11.8 %, 30.0 ns
     - 8.1 %, 21.2 ns / 8.7 %, 25.3 ns
     - 0.3 %, 8.2 ns / 0.4 %, 10.7 ns
   * - ss_cold
     - 24.5 %, 55.6 ns / 29.7 %, 52.9 ns
     - 4.5 %, 9.4 ns / 6.8 %, 23.7 ns
     - 6.1 %, 19.6 ns / 4.9 %, 11.2 ns
     - 0.0 %, 7.3 ns / 0.0 %, 12.6 ns
   * - ss_hot
     - rings / rings
     - 10.5 %, 47.1 ns / 9.4 %, 60.6 ns
     - 8.2 %, 39.7 ns / 0.5 %, 45.1 ns
     - 0.1 %, 21.1 ns / 0.9 %, 47.5 ns
   * - ff_cold
     - 22.2 %, 34.3 ns / 25.7 %, 31.3 ns
     - 6.3 %, 20.3 ns / 8.1 %, 18.8 ns
     - 5.6 %, 11.7 ns / 5.9 %, 11.3 ns
     - 14.4 %, 4.6 ns / 19.9 %, 3.8 ns
   * - ff_hot
     - rings / rings
     - 15.1 %, 35.3 ns / 18.8 %, 34.1 ns
     - 11.2 %, 23.1 ns / 11.9 %, 26.4 ns
     - 1.9 %, 9.2 ns / 2.8 %, 10.7 ns

The columns with 30 kΩ come from the runs of section "Results at every corner". With 10 kΩ,
tt at code 24 comes from the bench on revision be604eb, ss_hot and ff_hot at code 63 from the
bench on revision 4b9e8c6, and the rest from scratch runs of the bench's step deck on the
netlist of be604eb, all on the schematic. At code 63 and ff_cold the larger resistor raised
the overshoot from 6 to 14 to 20 %, a short peak right after the edge, while the settling time
fell from 11 to 4 to 5 ns. Every case at every code now settles. The table below gives all
three codes after the change.

.. list-table::
   :header-rows: 1

   * - corner
     - code 24, overshoot and settling at 0.24 / 0.46 V
     - code 36
     - code 63
   * - tt
     - 8.0 %, 29.5 ns / 11.8 %, 30.0 ns
     - 3.5 %, 8.2 ns / 5.1 %, 18.7 ns
     - 0.3 %, 8.2 ns / 0.4 %, 10.7 ns
   * - ss_cold
     - 4.5 %, 9.4 ns / 6.8 %, 23.7 ns
     - 1.6 %, 7.5 ns / 2.0 %, 7.9 ns
     - 0.0 %, 7.3 ns / 0.0 %, 12.6 ns
   * - ss_hot
     - 10.5 %, 47.1 ns / 9.4 %, 60.6 ns
     - 3.7 %, 14.2 ns / 0.5 %, 30.3 ns
     - 0.1 %, 21.1 ns / 0.9 %, 47.5 ns
   * - ff_cold
     - 6.3 %, 20.3 ns / 8.1 %, 18.8 ns
     - 2.9 %, 5.6 ns / 3.8 %, 4.1 ns
     - 14.4 %, 4.6 ns / 19.9 %, 3.8 ns
   * - ff_hot
     - 15.1 %, 35.3 ns / 18.8 %, 34.1 ns
     - 7.8 %, 25.5 ns / 9.7 %, 27.9 ns
     - 1.9 %, 9.2 ns / 2.8 %, 10.7 ns

The tail and DN bias after cp_en (section "Tail and DN bias after cp_en") at the three codes,
from the same runs:

.. list-table::
   :header-rows: 1

   * - corner
     - code 24, nbias / bp settling (ns)
     - code 36
     - code 63
   * - tt
     - 0.75 / 1.11
     - 0.84 / 0.85
     - 1.14 / 1.14
   * - ss_cold
     - 1.04 / 1.10
     - 1.24 / 0.78
     - 1.67 / 1.11
   * - ss_hot
     - 0.88 / 1.17
     - 0.96 / 1.18
     - 1.26 / 1.16
   * - ff_cold
     - 0.67 / 0.82
     - 0.78 / 0.82
     - 0.98 / 1.33
   * - ff_hot
     - 0.63 / 1.01
     - 0.72 / 0.95
     - 0.99 / 0.76

At code 63 the loop runs out of headroom at 0.46 V and ss_hot. bp2 sits 24 mV below vctrl and
takes only 48 % of the step, and the DN current there is 6.5 % below the UP current (121.4
against 129.5 µA). At code 36 bp2 sits 2.7 mV low there. The net charge at 0.46 V stays at
+1.53 ps, but a part trimmed that high at ss_hot would run with that DN deficit over the top of
the window (failure note "Replica loop out of headroom at code 63 and ss_hot").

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

The cp_en deck raises cp_en through a kit inverter with the bias block already running and
vctrl on the filter at 0.35 V, and runs 300 ns, at each of the three codes. The time points
are forced 100 ps apart for the first 30 ns after the edge, and the step may grow to 1 ns
after that, where the nodes only have to stay put. ``nbias_settle_ns`` and
``bp_settle_ns`` are the times from the cp_en edge until each node stays within 1 mV of its
mean over the last 50 ns. A node still moving by more than half a millivolt there has no
figure, and the bench fails and says so.

nbias used to be passed by an NMOS alone, which would be nearly off with nbias at 0.45 V and
0.665 V on its gate. With the real DAC current at code 36, nbias sat at 0.37 V at ss_cold
and settled in 1.22 ns before the change and 0.62 ns after it, with a PMOS added beside the
NMOS (failure note "Tail-bias pass device at ss_cold"). With the tails at 96 fins and
l=160n the same pass gate drives 16 times the gate capacitance, and nbias now sits at
0.36 V and settles in 1.24 ns at ss_cold (0.72 to 1.24 ns over the corners at code 36).

cp_en low stops only the two main tails. The replica, its amplifier, the bp sink and the offn
buffer take their bias from the diode directly and keep running, so bp and bp2 hold their
levels while the pump is disabled. The DN copy is held off by the pull-ups on dnop and bpo,
and the paths from the reservoirs to the MUX and the bpo switch pass through static
transmission gates that cp_en opens, so those pull-ups win even with dn held high. bp then
settles within 0.78 to 1.18 ns of the enable edge at every corner at code 36, and within 0.76
to 1.33 ns at codes 24 and 63 (section "Trim codes"). That was 0.91 to 1.35 ns with 10 kΩ in
the amplifier's zero, and 0.45 to 0.71 ns before the tails were resized. An earlier version pulled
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
