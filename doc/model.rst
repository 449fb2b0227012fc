Loop model
==========

The loop model (``maklink/model.py``) is a sampled model of the PLL at one corner. It takes
every parameter from block simulations made at that corner by the model bench
(``maklink/fit.py``, bench ``model``, ``make model CORNER=...``), and it is what the rows
loop_bandwidth, phase_margin and cold_start_lock are judged on. The controller RTL runs
against it in cocotb for the cold start, and the loop bench compares it with the transistor
loop on a phase step.

The loop
--------

Each reference edge samples the phase error :math:`t_e` (feedback edge minus reference edge).
The tri-state PFD turns it into a pulse of UP (feedback late) or DN (feedback early), and the
pump delivers

.. math::

   Q = s \cdot \bigl(I_{dn}(v, k)\,[t_e < 0] - I_{up}(v, k)\,[t_e > 0]\bigr)\,|t_e| + Q_0 \frac{k}{36}

into vctrl, where :math:`I_{up}` and :math:`I_{dn}` are the measured currents at the present
vctrl :math:`v` and code :math:`k`, :math:`s` is the measured sign (+1 when UP lowers vctrl,
as designed) and :math:`Q_0` is the measured net charge a cycle at zero phase error and code
36. The pulses are not impulses in the model. The currents flow for their real time and
vctrl moves while they do, and :math:`Q_0` is spread over the overlap :math:`t_{on}`.

The filter is R in series with C1, and C2 from vctrl to ground, at the corner's
``res_scale`` and ``cap_scale`` (5.23 kΩ, 14.6 pF and 0.417 pF at scale 1). With
:math:`x = (v, v_1)` for vctrl and the top of C1,

.. math::

   C_2 \dot v = i - \frac{v - v_1}{R}, \qquad C_1 \dot v_1 = \frac{v - v_1}{R},

which the model integrates exactly for each stretch of constant current. A force (vforce 1, 2
or 3) ties both nodes to the measured tap through the switch resistances (about 300 Ω on C1
and 1.5 kΩ on vctrl, read from the switch sizes rather than simulated). The VCO runs at the
frequency of the band table at the present vctrl, its phase is integrated within each stretch,
and the divider gives a feedback edge every N cycles and a cnt_clk edge every second cycle.
The model advances one reference period at a time (``Plant.step``), which is how the
controller's cocotb harness drives it.

Open loop and figures
^^^^^^^^^^^^^^^^^^^^^

For small errors the pump charge is an impulse :math:`Q = I_{cp} t_e` at each reference edge,
so the loop is exactly a sampled system. With the continuous open loop

.. math::

   L(s) = \frac{I_{cp}}{2\pi} Z(s) \frac{K_{vco}}{s N}
        = G \frac{1 + s\tau_z}{s^2 (1 + s\tau_p)},
   \qquad G = \frac{I_{cp} |K_{vco}|}{N (C_1 + C_2)},

(:math:`K_{vco}` in Hz/V here, :math:`\tau_z = R C_1`, :math:`\tau_p = R C_1 C_2/(C_1+C_2)`),
the sampled open loop is the z-transform of its impulse response
:math:`G\,(t + (\tau_z - \tau_p)(1 - e^{-t/\tau_p}))`:

.. math::

   L(z) = T G \left[\frac{T z^{-1}}{(1 - z^{-1})^2}
          + (\tau_z - \tau_p)\left(\frac{1}{1 - z^{-1}} - \frac{1}{1 - a z^{-1}}\right)\right],
   \qquad a = e^{-T/\tau_p}.

``bandwidth_mhz`` is the frequency where :math:`|L(e^{j\omega T})| = 1` and
``phase_margin_deg`` is 180° plus its phase there. :math:`I_{cp}` is the mean of the UP and DN
currents at the trim code and the lock vctrl (where the band runs at N × 250 MHz), and
:math:`K_{vco}` is the slope of the band measured at that vctrl (see "The VCO gain at lock"
below). The loop's sign enters as the sign of G: a pump whose UP raises vctrl turns the loop
into positive feedback, and the margin goes negative.

The model builds :math:`L(z)` in closed form as a python-control transfer function with
``dt`` = T (``maklink.model.sampled_loop``), and ``maklink.model.margins`` takes the crossover
and the margin from ``control.stability_margins``. Where a loop has more than one crossover,
the one with the least margin counts. The random jitter estimate uses the same :math:`L(z)`,
and its closed loops :math:`H = L/(1 + L)` and :math:`1 - H = 1/(1 + L)` come from
``control.feedback``.

Note that the sampling costs less phase than the ωT/2 of a hold. The double integrator's
samples alias into a real sum, so only the filter pole's part picks up a lag. For the
architecture's design point (100 µA, 2 GHz/V, 6.5 kΩ, 11.8 pF, 0.34 pF, N = 16) the continuous
loop crosses at 12.56 MHz with 71.0°, and the sampled one at 12.74 MHz with 68.4°.

The tests check the closed form against control's own impulse-invariant sampling of
:math:`L(s)` and against the aliased sum, and the time-domain model against the z-domain closed
loop on a 5 ps step. A type-II loop placed for 12.5 MHz and 60° must give those figures within
1 ppm continuous and within 0.2 % and 0.3° when sampled 2000 times faster than it crosses, and
the same loop with twice the gain or the opposite sign must not.

What the model takes from the bench
-----------------------------------

The model bench measures the blocks itself at its corner, through the netlist that signoff
hands it, in the ngspice decks below (one thread each, trap except where noted).

.. list-table::
   :header-rows: 1

   * - quantity
     - deck
   * - UP and DN currents at codes 20, 40 and 63, vctrl 0.2 to 0.5 V in 50 mV steps, and
       the pump's sign
     - one DC sweep a code of two pumps, each fed by its own bias block whose code bits come
       from kit tie cells, with UP or DN held on by tie cells and the output on the swept source
   * - force taps 1, 2 and 3
     - the first two of those decks: three of the bias blocks also force their tap into a filter
   * - net charge a cycle at zero phase error (:math:`Q_0`) and the overlap :math:`t_{on}`
     - transistor PFD, pump, bias (code 36) and filter, with aligned reference and feedback
       through kit inverters and vctrl held at tap 2 through an ammeter; the operating point
       holds the pump and bias at their state at rest (a deck of its own) and the PFD in
       reset, the run lasts 8 cycles with gear, and :math:`Q_0` is the mean of the last four
   * - VCO frequency of bands 0, 7 and 15 at the three taps
     - one held start a point of the ring behind its regulator; the VCO drives the divider, the
       duty corrector with its buffer into 50 fF, and a kit inverter on cnt_clk; 1.5 ps steps,
       cut once settled (section "The ring supply regulator")
   * - VCO gain of each N's band at its lock vctrl
     - after the cold starts, held starts of the same circuit for each N, at the lock vctrl of
       the force-tap table ±20 mV (``maklink.fit.lock_gain``)
   * - regulator's response from vctrl to vring at each N's lock point
     - vreg alone, loaded by the ring's mean current as a resistance and by the ring's
       capacitance on vring (a deck of its own, ring held), AC from 10 Hz to 3 GHz
       (``maklink.fit.measure_regulator``)

The pump currents are interpolated linearly in vctrl and, as a current a unit, linearly in
code. In a four-code run at tt the unit current of codes 36 and 52 lay within 1.2 % of the
straight line between codes 20 and 63, so three codes are enough. Below 0.1 V from a rail each
current fades to zero, which is a guess that only matters during a cold start.

:math:`Q_0` sets the model's static phase error, :math:`-Q_0/I_{cp}`, and through it the cold
start's lock time, because lock counts only once the phase error stays within 20 ps. It does
not move bandwidth or margin. From its operating point the charge a cycle settles within
four cycles. An earlier deck started with ``uic``, which puts the devices' internal nodes at
zero, and its charge rang for about 100 ns (failure note "Model bench: shorter offset run and
faster decks"). The bench prints ``offset_charge_drift_fc``, the change over the four averaged
cycles.

The bank
^^^^^^^^

Only bands 0, 7 and 15 are simulated at each corner. The bank is binary, so the band's
capacitance is close to linear in the code, and the ring's frequency goes roughly as
:math:`1/\sqrt{C}`. At each tap the model therefore fits :math:`1/f^2` with a quadratic in the
band code through the three measured bands, and reads the other thirteen bands from it. Each
band's tuning curve is then the quadratic through its three tap frequencies, continued
straight 0.1 V beyond the outer taps.

We checked this once at tt against all 16 bands simulated with the bench's own decks
(``maklink.fit.measure_bands`` over bands 0 to 15 at the three taps, run outside signoff
from the netlist of a tt model bench run). The interpolated frequency was within 0.26 % of
the simulated one in every band and at every tap (worst at band 4), and the chord gain
between the outer taps within 0.14 %. A band step is 4 to 8 % there, so the error is a
twentieth of a step or less. Four measured bands (0, 5, 10 and 15) gave 0.15 % and five gave
0.26 %, so the bench keeps three.

Cold start and trim
-------------------

The cold start runs ``rtl/pll_ctrl.sv`` in Icarus under cocotb with the corner's model closing
the loop (``maklink.cosim.cold_start``), once for each N. The band and the trim code that
set ``bandwidth_mhz`` and ``phase_margin_deg`` are the RTL's own results. ``lock_time_us``
runs from reset release to the first reference edge after which the phase error stays within
±20 ps with the lock flag high. A run that does not lock prints no lock time and says so, and
the row then fails.

The bench prints ``final_phase_error_nN_ps``, the model's phase error at the end of each cold
start, so a run that never settles inside the window shows by how much. For each N it also
prints ``ideal_code_nN``, the unrounded code that would put the
crossover on 12.5 MHz, and ``ideal_trim_constant_nN`` = ideal code × :math:`|\Delta_{count}|` / N, the value
of the controller's constant A that would have given it.

The VCO gain at lock
--------------------

The band search and the trim see the ring only through the force taps, as the controller
does, so the cold start runs on the force-tap table. The loop's bandwidth and margin need the
gain where each case locks, and the quadratic through the three taps does not give it. The
ring's tuning curve is closer to an S: its slope is lower near both ends of the window than
the quadratic's, and higher in the middle. We measured this at tt outside signoff with
``maklink.fit.lock_gain`` (three points, 20 mV apart) on the netlist and corner model of the
model bench of the clean-clone CI run of revision c381db4, in the bands that its cold starts
chose.

.. list-table:: Force-tap slope against the measured slope at tt, revision c381db4
   :header-rows: 1

   * - N, band
     - vctrl (mV)
     - measured (GHz/V)
     - force-tap fit (GHz/V)
     - fit error
   * - 14, 9
     - 240 / 367 (lock) / 460
     - -1.543 / -2.234 / -1.958
     - -1.866 / -2.108 / -2.287
     - +20.9 % / -5.6 % / +16.8 %
   * - 16, 7
     - 240 / 322 (lock) / 460
     - -1.681 / -2.310 / -2.139
     - -2.025 / -2.202 / -2.502
     - +20.4 % / -4.7 % / +17.0 %
   * - 18, 5
     - 240 / 323 (lock) / 460
     - -1.822 / -2.520 / -2.351
     - -2.192 / -2.400 / -2.743
     - +20.3 % / -4.8 % / +16.7 %

So after the cold starts the bench takes, for each N, the band that the cold start chose and
the vctrl where the force-tap table runs it at N × 250 MHz, and runs that band at that vctrl
±20 mV with the loop's loads (``maklink.fit.lock_gain``). The chord between the two points is
the gain at lock. The two points then replace the band's row in a copy of the model
(``CornerModel.near_lock``), as a straight line through them and beyond, and the loop figures,
the ideal trim code and the jitter estimate read that copy. The bench writes it to
``near_lock_model.json`` beside ``corner_model.json``, which keeps the force-tap table.

The lock runs now start held and run until they have settled (section "The ring supply
regulator"). Before the regulator they were kicked. Each lock run then stopped 2.5 periods of
the expected frequency (taken at 0.97 of it) after the kick and read the second period. The
first edge came 0.14 to 0.34 of a period after the kick and the first period ran 2 to 7 %
short, while the second was within 0.02 % of the fourth. Alternate periods differ by about
0.12 % with the divider's load and the second was the shorter one, so the frequency read about
0.06 % high. That moved the lock vctrl by about 1 mV, and it did not move the gain, because
every lock run read the same parity. We leave out the centre point, since a quadratic through
it and the outer two has the outer chord as its slope at vctrl. In the bench at tt the three
lock decks took 76 s of CPU with three points a band, each run 3.5 periods long and read over
its second and third periods, and 27 s with the kicked runs above.

The bench prints these figures for each N (``nN`` is n14, n16 or n18).

.. list-table::
   :header-rows: 1

   * - figure
     - meaning
   * - ``lock_vctrl_nN_mv``
     - vctrl where the measured line runs at N × 250 MHz
   * - ``lock_vctrl_taps_nN_mv``
     - the same from the force-tap table, where the lock runs are centred
   * - ``lock_hz_taps_error_nN_pct``
     - the force-tap table's frequency there against the measured one
   * - ``kvco_nN_ghz_per_v``
     - measured gain at lock, which sets bandwidth and margin
   * - ``kvco_taps_nN_ghz_per_v``
     - slope of the force-tap quadratic at the same vctrl
   * - ``kvco_taps_error_nN_pct``
     - that slope against the measured gain
   * - ``lock_gain_cpu_s``
     - CPU of the three lock decks

The ring supply regulator
-------------------------

The ring, its MOS capacitors' plates, the bank and the band drivers sit on vring, which vreg
regulates from vdd, and vctrl tunes vring through a current injected into vreg's feedback
divider. Every ring run of the bench carries vreg, and each run solves vreg's operating point
at its own vctrl, so the band table and the gain at lock are static. They hold the regulator's
whole DC gain from vctrl to vring.

The loop does not see all of that gain at its crossover. vreg's PTAT reference runs from vring
behind a 1 MΩ and 5 pF filter, so below the filter's corner vring feeds its own reference and
the gain from vctrl to vring rises (failure note "Ring supply regulator: vring feeds its own
reference"). The response has a doublet, whose slow state has a time constant of 4 to 12 µs,
below a single pole of the rail at 0.5 to 1.2 GHz. Above the doublet the ring sees only a share
m of its static gain (table below). In an earlier run with the static slope at the crossover,
the model's loop at tt crossed near 15.9 MHz, above the row's 15.625 MHz, which is not the loop
that the ring sees (failure note "Loop model: the regulator's gain at the crossover").

After the first cold starts the bench therefore measures vreg at each case's lock point
(``maklink.fit.measure_regulator``). vreg runs alone, loaded by the ring's mean current there
as a resistance and by the capacitance that the ring puts on vring, which a deck of its own
reads at 10 MHz with the ring's eight nodes held in the latched state. An AC run from 10 Hz to
3 GHz gives the transfer from vctrl to vring, and ``maklink.fit.regulator_fit`` fits it as

.. math::

   H(s) = H_0 \, \frac{m + (1 - m)/(1 + s t_s)}{1 + s t_p}.

:math:`H_0` is the DC gain. The pole and the midband gain :math:`H_0 m` come from a
least-squares fit of the complex response from a quarter to eight times 12.5 MHz, and
:math:`t_s` from where the gain passes the geometric mean of :math:`H_0` and :math:`H_0 m`. The
doublet's tail still reaches into that band, so the pole is fitted again with the doublet taken
out until both stop moving. ``regulator_fit_error_nN_pct`` and ``regulator_fit_phase_nN_deg``
give the fitted form against the run at 12.5 MHz.

vreg alone can settle at a second operating point away from regulation (vring near 160 mV at
tt). Its operating point is therefore started by ``.nodeset`` from vreg's nodes in the last
settled ring run, and a run whose rail lies more than 50 mV from the ring run's, or that passes
less than 0.02 of vctrl, counts as failed, and the next solver settings are tried.

The model uses the fit in two places.

* The sampled loop takes m times the static gain at lock, and the rail's pole
  (``kvco_loop_nN_ghz_per_v`` beside ``kvco_nN_ghz_per_v``). The doublet's own phase at
  12.5 MHz, under half a degree, is left out.
* The time-domain plant gains two states, the rail's fast state, which follows vctrl through
  the pole, and the doublet's slow state, which follows the fast one. The ring runs at the band
  table's frequency at m times the fast state plus 1 − m times the slow one, so at DC it has
  the whole static gain. Both start settled at vctrl. The bench runs the cold starts a second
  time on this plant, so that the trim counts see the doublet as the controller would, and a
  case whose band moves is measured again in its new band.

Held starts
^^^^^^^^^^^

Every ring run starts from an operating point with the ring held (a1 low, b1 high) and vreg
running, and is cut once three double periods in a row agree within 0.01 % (0.05 % for the
bank). A start under ``uic`` brings vreg up from 0 V with its reference filter uncharged. The
held operating point needs KLU, gmin stepping and a shunt from every node, and a shunt's
current through the filter's 1 MΩ moves vref and with it vring. The settings therefore start
with 10 GΩ (``maklink.fit.HELD_OPTIONS``), the points of one gain share one set, and vreg's
state in the last settled run starts the next operating points (failure note "Model bench:
ring runs behind the regulator").

Results with the regulator
^^^^^^^^^^^^^^^^^^^^^^^^^^

The figures below come from ``signoff sim`` of model at each corner on 5c7d86c (model, fitted
to schematic block runs with estimated wire loads). The gains are in GHz/V. The model bench's figures at ff_cold
and ff_hot are not in these runs, apart from their trimmed codes, 26 and 27 at ff_cold and 55
at ff_hot.

.. list-table::
   :header-rows: 1

   * - corner
     - N
     - band
     - code
     - m
     - :math:`t_s` (µs)
     - pole (MHz)
     - fit error at 12.5 MHz
     - static gain at lock
     - gain the loop sees
     - bandwidth (MHz)
     - margin (°)
     - lock (µs)
   * - tt
     - 14
     - 7
     - 33
     - 0.760
     - 6.64
     - 912
     - 0.99 %
     - −3.03
     - −2.31
     - 12.24
     - 68.3
     - 2.266
   * -
     - 16
     - 3
     - 33
     - 0.748
     - 6.74
     - 915
     - 1.04 %
     - −3.58
     - −2.68
     - 12.53
     - 68.2
     - 2.106
   * -
     - 18
     - 1
     - 33
     - 0.759
     - 6.65
     - 900
     - 0.99 %
     - −3.92
     - −2.97
     - 12.29
     - 68.3
     - 2.266
   * - ss_cold
     - 14
     - 6
     - 30
     - 0.846
     - 8.53
     - 1185
     - 0.74 %
     - −3.17
     - −2.68
     - 11.98
     - 68.1
     - 2.266
   * -
     - 16
     - 3
     - 30
     - 0.848
     - 8.52
     - 1137
     - 0.76 %
     - −3.58
     - −3.04
     - 11.84
     - 68.2
     - 2.258
   * -
     - 18
     - 0
     - 30
     - 0.845
     - 8.54
     - 1185
     - 0.73 %
     - −4.13
     - −3.49
     - 12.12
     - 68.0
     - 2.266
   * - ss_hot
     - 14
     - 6
     - 49
     - 0.612
     - 11.80
     - 539
     - 2.87 %
     - −2.76
     - −1.69
     - 11.88
     - 67.8
     - 2.266
   * -
     - 16
     - 3
     - 49
     - 0.618
     - 11.68
     - 539
     - 2.79 %
     - −3.16
     - −1.96
     - 12.00
     - 67.7
     - 2.258
   * -
     - 18
     - 1
     - 49
     - 0.639
     - 11.31
     - 560
     - 2.56 %
     - −3.57
     - −2.28
     - 12.21
     - 67.6
     - 2.266

The bandwidth lies between 11.84 and 12.53 MHz and the margin between 67.6° and 68.3°, and
every cold start locks in 2.106 to 2.266 µs. The fitted form misses the AC run at 12.5 MHz by
at most 2.87 % and 1.64° (ss_hot). The ideal trim constant over these nine cases runs from 286
to 305, so A = 285 leaves the codes a little low and the bandwidths at or just under 12.5 MHz.
Over the five corners the trimmed codes spread from 26 (ff_cold) to 55 (ff_hot), because the
ring's frequency moves about 2.4 times as fast with vring at the cold corners as at the hot
ones. With vreg's earlier tuning gain they went down to 21 (failure notes "Ring supply
regulator: a tuning gain that put the trim below the pump's damped codes" and "Loop model: trim
code past 63 at ff_hot with the regulator's doublet").

Results
-------

These figures come from the model, fitted to schematic block runs and to the lock runs, in
``MAKLINK_WORKERS=1 signoff sim signoff/maklink.toml model --corner X`` at revision 278e0d3,
one corner at a time. The figures before the change (force-tap gain) come from the model bench
of the clean-clone CI run of revision c381db4. The band, code and :math:`|\Delta_{count}|` are
the same in both, because the cold start did not change. Both revisions predate the ring supply
regulator, so neither describes the regulated ring, whose figures are in section "The ring
supply regulator".

.. list-table::
   :header-rows: 1

   * - corner
     - N
     - band
     - code
     - :math:`|\Delta_{count}|`
     - Icp (µA)
     - lock vctrl (mV)
     - Kvco at lock (GHz/V)
     - force-tap slope (GHz/V)
     - bandwidth before / after (MHz)
     - margin before / after (°)
     - lock (µs)
     - ideal A
   * - tt
     - 14
     - 9
     - 38
     - 106
     - 104.3
     - 368
     - -2.240
     - -2.111 (-5.8 %)
     - 12.88 / 13.66
     - 68.5 / 68.2
     - 2.266
     - 261
   * -
     - 16
     - 7
     - 39
     - 116
     - 105.7
     - 324
     - -2.306
     - -2.207 (-4.3 %)
     - 11.96 / 12.51
     - 68.6 / 68.5
     - 2.258
     - 283
   * -
     - 18
     - 5
     - 40
     - 127
     - 108.3
     - 327
     - -2.530
     - -2.411 (-4.7 %)
     - 11.87 / 12.51
     - 68.7 / 68.5
     - 2.266
     - 282
   * - ss_cold
     - 14
     - 8
     - 35
     - 113
     - 75.2
     - 343
     - -2.540
     - -2.336 (-8.0 %)
     - 12.05 / 13.10
     - 68.4 / 67.7
     - 2.266
     - 268
   * -
     - 16
     - 6
     - 37
     - 123
     - 78.7
     - 306
     - -2.615
     - -2.458 (-6.0 %)
     - 11.61 / 12.38
     - 68.6 / 68.2
     - 2.258
     - 288
   * -
     - 18
     - 4
     - 39
     - 133
     - 82.8
     - 312
     - -2.836
     - -2.661 (-6.2 %)
     - 11.73 / 12.55
     - 68.6 / 68.0
     - 2.266
     - 287
   * - ss_hot
     - 14
     - 4
     - 46
     - 87
     - 96.0
     - 337
     - -1.933
     - -1.881 (-2.7 %)
     - 12.27 / 12.74
     - 68.2 / 67.9
     - 2.266
     - 280
   * -
     - 16
     - 2
     - 48
     - 95
     - 99.6
     - 335
     - -2.089
     - -2.034 (-2.6 %)
     - 12.07 / 12.50
     - 68.4 / 68.1
     - 2.106
     - 285
   * -
     - 18
     - 0
     - 51
     - 101
     - 106.5
     - 392
     - -2.388
     - -2.415 (+1.1 %)
     - 13.66 / 13.52
     - 67.3 / 67.4
     - 2.266
     - 260
   * - ff_cold
     - 14
     - 14
     - 35
     - 115
     - 127.3
     - 365
     - -2.315
     - -2.117 (-8.5 %)
     - 13.06 / 14.23
     - 65.9 / 66.1
     - 2.266
     - 250
   * -
     - 16
     - 11
     - 35
     - 130
     - 127.4
     - 369
     - -2.613
     - -2.389 (-8.6 %)
     - 12.91 / 14.07
     - 65.9 / 66.1
     - 2.258
     - 250
   * -
     - 18
     - 9
     - 36
     - 141
     - 130.1
     - 345
     - -2.788
     - -2.593 (-7.0 %)
     - 12.72 / 13.65
     - 65.8 / 66.0
     - 2.266
     - 256
   * - ff_hot
     - 14
     - 10
     - 46
     - 86
     - 163.7
     - 362
     - -1.669
     - -1.611 (-3.5 %)
     - 12.76 / 13.24
     - 65.9 / 66.0
     - 2.266
     - 264
   * -
     - 16
     - 7
     - 47
     - 98
     - 169.3
     - 413
     - -1.993
     - -1.948 (-2.3 %)
     - 13.95 / 14.26
     - 66.1 / 66.1
     - 2.258
     - 248
   * -
     - 18
     - 5
     - 48
     - 107
     - 172.9
     - 421
     - -2.166
     - -2.151 (-0.7 %)
     - 13.92 / 14.07
     - 66.1 / 66.1
     - 2.266
     - 249


In those runs the bandwidth spreads from 12.38 to 14.26 MHz and the margin from 66.0° to 68.5°,
inside the specification's 9.375 to 15.625 MHz and 55° at every corner and N. The force-tap
slope was low at lock in 14 of the 15 cases, by up to 8.6 % (ff_cold), so the bandwidth moves
up by up to 1.17 MHz. The one exception is ss_hot at N = 18, which locks in band 0 at 392 mV,
where the tap slope was 1.1 % high. Every cold start locks in 2.106 to 2.266 µs, as before.

The three lock decks took 25.2 (ss_hot) to 38.3 (ff_cold) s of CPU a corner
(``lock_gain_cpu_s``), and the whole bench 276 (ss_hot) to 360 (ff_cold) s by its ``cpu_s``,
with other benches sharing the machine. In the same runs the block decks that did not change
(``measure_cpu_s``) took 0.87 to 1.11 times their CPU in the CI run of c381db4. At tt the same
command at revision b8374fc, where python-control is no longer imported by every cocotb run,
printed the same figures with ``lock_gain_cpu_s`` = 21.3 and ``cpu_s`` = 259 (293 in the CI run
of c381db4).

The trim constant
^^^^^^^^^^^^^^^^^

The controller sets icp = round(A·N/:math:`|\Delta_{count}|`) with A = 285.
:math:`|\Delta_{count}|` measures the chord gain between the 0.25 V and 0.45 V taps, while the
loop runs at the gain at its lock vctrl, and the pump current also moves with vctrl. With the
gain measured at lock, the ideal A over the fifteen cases runs from 248 to 288, with its
geometric centre at 267 (252 to 309 and 282 with the force-tap slope, in the CI run of
c381db4). We keep A = 285, because every case holds the bandwidth row with 1.4 MHz to spare at
the top. A = 267 would put the centre of the spread on 12.5 MHz, and it would lower every code
by about 6 %.

The planted fault
^^^^^^^^^^^^^^^^^

``signoff/faults/fault_pump_swapped_outputs.patch`` swaps UP and DN in the pump's port list.
The model bench measures the pump's sign itself, so the fault shows in the loop's figures. In a
scratch copy of revision 8eae89d with the patch applied, ``MAKLINK_WORKERS=1 signoff sim
signoff/maklink.toml model --corner tt`` measured ``pump_sign = -1`` and a phase margin of
-111.8° at N = 14 and -111.5° at N = 16 and 18, with the bandwidth unchanged. No cold start
locked, so lock_time_us and jitter_ps had no value either. The ``[[fault]]`` entry expects
phase_margin to fail.

Random jitter
-------------

After the cold starts the bench estimates the random jitter at each N from the VCO's ISF and
``.noise`` of the ring, pump, bias and reference inverter, through this model's sampled loop
at the trimmed codes. It runs four more decks for that, described with the figures in the
random jitter notes (``doc/jitter.rst``).

Comparison with the transistor loop
-----------------------------------

``maklink.fit.loop_model_error`` is called by the loop bench after its settling run, at each
corner's own N and step sign. It measures the pump's currents at codes 20, 40 and 63 over
vctrl 0.2 to 0.5 V by DC, takes the corner model's table near lock for the preset band (from
``lock_gain`` at the preset vctrl), and starts the model from a quiet instant before the step
with the PFD reset: vctrl and the top of C1 there, and the step's offset. When the feedback
edge comes first, the model's DN current runs from it to the reference edge. The model then
runs for as many reference cycles as the settling run has, and

.. math::

   \mathrm{model\_error\_pct} = 100 \cdot
   \frac{\max_n |t_{e,model}[n] - t_{e,run}[n]|}{\max_n |t_{e,run}[n]|}

over all those edges. For the 100 ps step this means 20 ps anywhere in the response fails
the row. :math:`Q_0` is left at zero in the comparison, because the DC deck does not give it,
so the transistor loop's static error (a few ps) counts against the model.

With the regulator, the model carries the response that the loop bench measured at its preset,
and its two rail states start from the settling run's at the quiet instant (loop bench notes,
section "The ring supply regulator in the loop bench").
