Reference spur bench
====================

At lock the PFD fires UP and DN once a reference period. Whatever the pump puts into the
filter during those pulses and takes back within the same period (current mismatch, timing
skew, charge sharing and gate feedthrough) leaves a ripple on vctrl at 250 MHz, and the ripple
frequency-modulates the VCO. For a ripple of amplitude A the two sidebands at ±250 MHz sit at

   Pr = 20 lg(A·|Kvco| / (2·ωref)),   ωref = 2π·250 MHz

with Kvco in rad/s/V. For example 1.5 mV at 3 GHz/V gives −40.9 dBc. The spur bench
(``benches/spur.py``, bench ``spur``, ``make spur CORNER=X``) measures A on transistors at lock
and Kvco on the transistor VCO, and prints the worst of 16 cases as ``spur_dbc`` for the row
``reference_spur`` (at most −35 dBc at every corner).

What the bench runs
-------------------

Every case is one seed (1 to 8) at one vctrl (0.24 or 0.46 V, the ends of the window, where the
pump's mismatch is larger). The seeds put a random threshold shift with σ = 10 mV/√nfin on
every transistor of the PFD, pump and bias block, drawn as the DCC bench draws them
(``maklink.mismatch``). The filter is ``spice/filter.sp`` at the corner's ``res_scale`` and
``cap_scale``. Reference and feedback come from sources with 15 ps edges through INVx1 kit
inverters, the codes (icp 36, force released) from kit tie cells, and every net carries the
same wire capacitance as in the pump bench.

For each vctrl the bench runs, in this order:

1. **VCO gain.** The model bench's band deck (the transistor VCO with its divider, DCC and
   output buffer as loads, ``maklink.fit.vco_deck``) at vctrl ± 30 mV in the band of the
   table below. Each frequency comes from the first two whole periods after the 0.2 ns
   start-up (``maklink.spur.leading_frequency``). Kvco is the difference of the two
   frequencies over 60 mV, and ``f_0p24_ghz`` is their mean.
2. **State at rest.** The model bench's operating point of the nominal pump, bias and filter
   with UP and DN off and vctrl held (``maklink.fit.rest_state``).
3. **Charge slopes.** Nominal cells, with the feedback edge aligned, 4 ps late and 4 ps
   early. One edge pair each, and the net charge into vctrl up to 0.8 ns after the edge.
   This gives the slope of the net charge against the offset on each side of zero
   (``slope_late_0p24_ua``, ``slope_early_0p24_ua``).
4. **Each seed.** One edge pair with aligned edges gives the net charge
   (``charge_aligned_s1_0p24_fc``). The charge over the slope of its own side gives the
   feedback offset for zero net charge (``offset_s1_0p24_ps``, positive when feedback lags).
   The lock run then repeats the edge pair with that offset, with vctrl free on the filter,
   for two reference periods. The bench takes the period from half a period after the first
   pair, which holds the second pair in its middle, and prints the charge still left in it
   (``charge_left_s1_0p24_fc``), the ripple amplitude (``ripple_s1_0p24_uv``), the spur
   (``spur_s1_0p24_dbc``) and the static phase error (``static_error_s1_0p24_ps``, section
   "Static error over the seeds").

The ripple amplitude is the 250 MHz component of vctrl over that whole period
(``maklink.spur.ripple_amplitude``), after a straight line through vctrl's values at the
period boundaries is taken off. For a periodic ripple on a drift those boundary values lie
exactly on the drift, so the line removes the drift and leaves every harmonic alone. A
least-squares line over all the samples would not do that: over two periods it takes 15 % of
the fundamental with it. The simulator's samples are first interpolated onto a uniform grid
of 2000 points a period.

Every deck starts from a solved operating point, not from ``uic``. The PFD's latches start in
reset and the filter's nodes at vctrl through ``.ic``, as in the pump bench's charge decks,
and every other node of the pump and bias starts its search from the nominal state at rest
through ``.nodeset``.

Bands
-----

The band at each end is the one that puts 4.5 GHz nearest that vctrl with its loads, read from
the model bench's measured bands (0, 7 and 15, the others interpolated) in the clean-clone run
of revision cd4c8f7. The bench prints the band and the frequency it measured.

.. list-table::
   :header-rows: 1

   * - corner
     - band at 0.24 V
     - band at 0.46 V
   * - tt
     - 6
     - 4
   * - ss_cold
     - 5
     - 3
   * - ss_hot
     - 1
     - 0
   * - ff_cold
     - 10
     - 8
   * - ff_hot
     - 6
     - 5

Shortcuts and why they hold
---------------------------

The bench has about 3 CPU-minutes a corner on an idle core for 16 cases, and one PFD, pump
and bias deck costs 5 to 8 ms of CPU a time point, so every run is kept short. The
comparisons below come from scratch runs of the bench's own decks on the schematic with
estimated wire loads, at tt, seed 1 and 0.24 V unless stated.

* **One deck a seed.** Eight seeds as renamed subcircuits in one deck never reached an
  operating point (failure note "Spur bench: eight seeds in one deck never reached their
  operating point"). With one seed a deck, the ``.nodeset`` from the state at rest saves the
  gmin stepping that took 9.5 of the 21.6 s of an early single-seed run.
* **Offset from a linear slope.** The net charge is linear in the offset on each side of
  zero. The slopes come from three short runs of nominal cells at each vctrl rather than from
  an assumed current (failure note "Spur bench: feedback offset from an assumed pump current
  left a third of the charge"). At tt they read −91.3 and −92.3 µA at 0.24 V, close to the
  pump bench's DC current, and every seed's leftover charge is printed.
* **One edge pair for the charge.** From the operating point the first pair's net charge was
  −0.456 fC, and the second and third gave −0.466 and −0.475 fC (4 ps step limit, three
  pairs). The first pair's error shows up as charge left in the lock run.
* **Step limit.** With chgtol at 1e-18 C, as in the pump bench's charge decks, the step
  shrinks to about 1 ps at the edges, and at tt raising the limit from 4 to 20 ps moved the
  lock run's ripple from 110.8 to 108.5 µV. At ff_hot the same 20 ps limit read three times
  the ripple of a 4 ps run (failure note "Spur bench: a plain 20 ps step limit read three
  times the ripple at ff_hot"). Every deck therefore has a source on a node of its own with
  a breakpoint every 4 ps from 20 ps before to 200 ps after each measured reference edge.
  ngspice restarts at a tenth of the gap after each breakpoint, so the step stays under
  about 2 ps there. On the worst case of that ff_hot run (seed 7, 0.46 V) the grid read
  74.4 µV against 75.3 µV with 4 ps everywhere.
* **Coarser steps where nothing is measured.** Between the pairs the step limit is 50 ps,
  because vctrl only relaxes through the filter there. Against 20 ps this moved the ripple by
  0.02 % (tt, seed 1, 0.24 V) and 0.002 % (ff_hot, seed 7, 0.46 V). The lock run's first
  pair only settles the pump, so its breakpoints are 10 ps apart, which moved the same two
  cases by +0.1 % and +1.0 %. The grid stays at 4 ps around every pair that is measured,
  because the cuts tried there moved single cases by up to 5 % (failure note "Spur bench:
  step grid cuts that moved the ripple").
* **Two VCO periods.** The VCO runs stop at 0.95 ns, or at the band deck's own stop where
  that is earlier. Every band in the table runs at 4.2 GHz or more at vctrl ± 30 mV, so this
  holds three rising edges after the start-up. On the waveforms of the earlier bench, which
  ran up to 1.42 ns and averaged four periods where it had them, the first two periods gave
  a Kvco within 0.21 % at every corner.
* **Ripple over the second period.** In a lock run at a 4 ps limit, the ripple over the
  period from 2 ns after the first pair read 109.3 µV, against 110.8 µV over the period from
  3 ns after it (−1.4 %).
* **One case the long way.** Seed 7 at 0.46 V and ff_hot, the seed with the largest offset,
  was run with a 4 ps limit everywhere for three periods, and its offset was corrected by
  secant steps until the third pair's net charge was under 0.005 fC. It settled at an offset
  of −8.23 ps and read 43.9 µV over the second period and 50.5 µV over the third. The bench
  found −8.24 ps, left 0.002 fC and read 46.6 µV, so the one-pair charge and the linear slope
  hold, and the second period can read up to about 1.2 dB under a later one.
* **Gear where trap stops.** With the plain 20 ps limit, trap stopped at ff_cold on a kit tie
  cell's internal gate in two decks, and the bench runs such a deck again with gear (failure
  note "Spur bench: time step too small at ff_cold"). On a case that trap completed (ff_cold,
  seed 8, 0.46 V) gear gave 72.2 µV and −0.055 fC against trap's 73.4 µV and −0.056 fC. No
  deck needed gear in the runs of the results below.

Results
-------

From ``signoff sim signoff/maklink.toml spur --corner X`` on revision a8bdb3b (schematic with
estimated wire loads), one run a corner, with the bench as it stands. CPU is the bench's
``cpu_s``, on a machine running five to seven simulations of other work, so it can vary by
20 % or more with the load. The cuts and the CPU on an idle core are in "Bench run time",
section "Spur bench". These runs follow the change of the replica amplifier's zero resistor
from 10 to 30 kΩ (pump notes, section "Trim codes"). In the clean-clone run of c381db4, before
it, the spur read −67.49 to −69.24 dBc with the same worst cases, and no corner has moved by
more than 0.02 dB.

.. list-table::
   :header-rows: 1

   * - corner
     - spur_dbc
     - worst case
     - ripple
     - \|Kvco\| there
     - largest charge left
     - CPU
   * - tt
     - −68.5 dBc
     - seed 4, 0.46 V
     - 76.7 µV
     - 2.45 GHz/V
     - 0.046 fC
     - 146 s
   * - ss_cold
     - −69.2 dBc
     - seed 3, 0.46 V
     - 72.4 µV
     - 2.39 GHz/V
     - 0.043 fC
     - 146 s
   * - ss_hot
     - −67.5 dBc
     - seed 4, 0.46 V
     - 92.0 µV
     - 2.29 GHz/V
     - 0.020 fC
     - 169 s
   * - ff_cold
     - −68.9 dBc
     - seed 3, 0.46 V
     - 72.8 µV
     - 2.47 GHz/V
     - 0.061 fC
     - 200 s
   * - ff_hot
     - −68.9 dBc
     - seed 4, 0.46 V
     - 84.7 µV
     - 2.12 GHz/V
     - 0.039 fC
     - 159 s

The ripple at lock is 33 to 92 µV over all 80 cases, against the 3 to 4.4 mV that −35 dBc
allows at these gains, so the row holds with about 32 dB to spare. With aligned edges the
same decks read about 350 µV for 0.47 fC of net charge (tt, seed 1, 0.24 V), so the net
charge that the loop cancels would set the spur of a loop off lock, not the pulse shape. The
0.46 V end is the worse at every corner, because Kvco is larger there (2.1 to 2.5 GHz/V
against 1.4 to 2.0 GHz/V at 0.24 V). Seed 4 is the worst case at tt, ss_hot and ff_hot, and seed 3 at ss_cold and
ff_cold. Seed 4's aligned charge at 0.46 V is the most positive of the eight at every corner,
so its feedback edge lags, by 0.2 to 4.4 ps.

Each seed's leftover charge adds its own part to the ripple, about 0.7 mV a femtocoulomb at
250 MHz, with a phase of its own, so a leftover of 0.05 fC can move a case by about 35 µV.

.. list-table:: VCO gain and charge slopes
   :header-rows: 1

   * - corner
     - band, f, Kvco at 0.24 V
     - band, f, Kvco at 0.46 V
     - slopes late / early at 0.24 V
     - slopes late / early at 0.46 V
   * - tt
     - 6, 4.415 GHz, −1.75 GHz/V
     - 4, 4.446 GHz, −2.45 GHz/V
     - −91.3 / −92.3 µA
     - −96.0 / −95.5 µA
   * - ss_cold
     - 5, 4.394 GHz, −2.01 GHz/V
     - 3, 4.375 GHz, −2.38 GHz/V
     - −71.6 / −71.8 µA
     - −73.0 / −73.6 µA
   * - ss_hot
     - 1, 4.469 GHz, −1.59 GHz/V
     - 0, 4.336 GHz, −2.29 GHz/V
     - −70.1 / −70.8 µA
     - −74.0 / −73.5 µA
   * - ff_cold
     - 10, 4.505 GHz, −1.73 GHz/V
     - 8, 4.433 GHz, −2.47 GHz/V
     - −121.2 / −123.4 µA
     - −128.6 / −127.2 µA
   * - ff_hot
     - 6, 4.558 GHz, −1.42 GHz/V
     - 5, 4.413 GHz, −2.12 GHz/V
     - −117.7 / −121.5 µA
     - −130.2 / −128.5 µA

Static error over the seeds
---------------------------

The loop settles where the net charge over a whole reference period is zero, so each case's
offset is also the static phase error of a part with that seed's mismatch. The offset from
step 4 cancels the first pair's charge in a window of 0.8 ns. It leaves out the leakage over
the rest of the period and the small change from the first pair to a settled one, and both are
in the charge that the lock run still leaves over its measured period. The bench moves the
offset on by that charge over the slope of the offset's own side::

    static_error = offset − charge_left / slope

and prints it as ``static_error_s1_0p24_ps`` and so on. It is positive when the feedback edge
lags, as the loop bench's ``phase_error_ps`` is. The case of the largest magnitude, with its
sign, is ``static_error_seeds_ps``, and ``static_error_worst_seed`` and
``static_error_worst_vctrl_mv`` name it. The project's row ``static_error_seeds`` holds it
within ±10 ps at every corner. For example, at ss_cold in the run of c381db4 seed 7 at 0.24 V
had an offset of −9.42 ps and left −0.018 fC, which at −71.2 µA on the early side is another
−0.25 ps, so −9.68 ps.

This is the sum that the phase-error notes use for the loop (the net charge over Icp at the
lock vctrl, plus the PFD's input skew), taken on each seed. Every deck holds the transistor
PFD with the seed's own threshold shifts, so the PFD's skew is already in each case's charge,
and the PFD bench's ``up_dn_skew_ps`` (−0.006 to −0.014 ps) is not added again. The
prediction in those notes is a straight line between 0.24 and 0.46 V, so the worse of the two
ends bounds a lock vctrl between them. The pump runs at code 36 here, as everywhere in this
bench. At code 24, the lowest that the trim can set, the pump bench's nominal net charge at
0.24 V is 1.1 to 2.8 ps more negative than at code 36 (pump notes, section "Trim codes").
Added by hand to the worst seed, that would give about −11.7 ps at ss_cold and −10.1 ps at
ss_hot, past the row, and −8.2 to −9.7 ps at the other corners. No bench runs the seeds at
code 24, so the row holds them at code 36 only.

.. list-table::
   :header-rows: 1

   * - corner
     - worst seed, c381db4
     - static_error_seeds_ps
     - worst case
     - most positive case
   * - tt
     - −7.98 ps (seed 7, 0.24 V)
     - −7.98
     - −7.98 ps (seed 7, 0.24 V)
     - +1.64 ps (seed 4, 0.46 V)
   * - ss_cold
     - −9.68 ps (seed 7, 0.24 V)
     - −9.68
     - −9.68 ps (seed 7, 0.24 V)
     - +2.83 ps (seed 4, 0.46 V)
   * - ss_hot
     - −7.28 ps (seed 7, 0.24 V)
     - −7.28
     - −7.28 ps (seed 7, 0.24 V)
     - +4.43 ps (seed 4, 0.46 V)
   * - ff_cold
     - −8.28 ps (seed 7, 0.46 V)
     - −8.28
     - −8.28 ps (seed 7, 0.46 V)
     - +0.14 ps (seed 4, 0.46 V)
   * - ff_hot
     - −6.68 ps (seed 7, 0.24 V)
     - −6.68
     - −6.68 ps (seed 7, 0.24 V)
     - +0.98 ps (seed 4, 0.46 V)

The first column applies the same arithmetic to the figures that the spur bench printed in the
clean-clone run of c381db4, before the replica amplifier's zero resistor went from 10 to
30 kΩ. The other columns come from ``signoff sim signoff/maklink.toml spur --corner X`` on
revision a8bdb3b (schematic with estimated wire loads). Seed 7 is the worst case at every
corner, and the pump's part of that seed sets it. In scratch runs of the bench's charge decks at
ss_cold and 0.24 V (same revision), seed 7 needed an offset of −8.05 ps with only the pump and
bias seeded and −2.81 ps with only the PFD seeded, against −9.43 ps with all three seeded. The
pump bench reads −1.67 ps for nominal cells there. More margin on this row needs a smaller pump mismatch,
which is the change of topology that the stretch row ``pump_mismatch`` asks for (pump notes,
section "Mismatch run").
