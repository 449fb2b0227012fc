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
:math:`K_{vco}` is the band's local slope there. The loop's sign enters as the sign of G: a pump
whose UP raises vctrl turns the loop into positive feedback, and the margin goes negative.

Note that the sampling costs less phase than the ωT/2 of a hold. The double integrator's
samples alias into a real sum, so only the filter pole's part picks up a lag. For the
architecture's design point (100 µA, 2 GHz/V, 6.5 kΩ, 11.8 pF, 0.34 pF, N = 16) the continuous
loop crosses at 12.56 MHz with 71.0°, and the sampled one at 12.74 MHz with 68.4°. The tests
check the closed form against the aliased sum of :math:`L(s)`, and the time-domain model
against the z-domain closed loop on a 5 ps step.

What the model takes from the bench
-----------------------------------

The model bench measures the blocks itself at its corner, through the netlist that signoff
hands it, in eight ngspice decks (one thread each, trap except where noted).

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
     - one deck a band, the three taps by ``alter``; the VCO drives the divider, the duty
       corrector with its buffer into 50 fF, and a kit inverter on cnt_clk; 1.5 ps steps, with
       an even number of periods after 0.2 ns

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

Results
-------

These figures come from the model, fitted to schematic block runs, in the model bench of the
whole ``signoff run`` of ``.ci/run`` on a clean clone of revision cd4c8f7, at each corner.

.. list-table::
   :header-rows: 1

   * - corner
     - N
     - band
     - code
     - :math:`|\Delta_{count}|`
     - Icp (µA)
     - lock vctrl (mV)
     - bandwidth (MHz)
     - margin (°)
     - lock (µs)
     - ideal A
   * - tt
     - 14
     - 9
     - 37
     - 107
     - 101.0
     - 367
     - 12.49
     - 68.6
     - 2.266
     - 283
   * -
     - 16
     - 7
     - 39
     - 116
     - 104.7
     - 322
     - 11.87
     - 68.7
     - 2.258
     - 300
   * -
     - 18
     - 5
     - 41
     - 126
     - 109.7
     - 323
     - 12.04
     - 68.6
     - 2.266
     - 299
   * - ss_cold
     - 14
     - 8
     - 35
     - 114
     - 74.8
     - 339
     - 11.99
     - 68.4
     - 2.266
     - 298
   * -
     - 16
     - 6
     - 37
     - 122
     - 78.1
     - 301
     - 11.55
     - 68.7
     - 2.258
     - 308
   * -
     - 18
     - 4
     - 39
     - 133
     - 82.2
     - 306
     - 11.67
     - 68.6
     - 2.266
     - 312
   * - ss_hot
     - 14
     - 4
     - 46
     - 87
     - 93.8
     - 331
     - 12.01
     - 68.4
     - 2.266
     - 301
   * -
     - 16
     - 2
     - 49
     - 94
     - 98.8
     - 330
     - 11.99
     - 68.4
     - 2.258
     - 304
   * -
     - 18
     - 0
     - 51
     - 100
     - 104.3
     - 391
     - 13.38
     - 67.5
     - 2.266
     - 260
   * - ff_cold
     - 14
     - 14
     - 35
     - 115
     - 126.6
     - 363
     - 13.00
     - 65.9
     - 2.266
     - 275
   * -
     - 16
     - 11
     - 35
     - 130
     - 126.7
     - 368
     - 12.85
     - 65.9
     - 2.258
     - 276
   * -
     - 18
     - 9
     - 36
     - 141
     - 129.3
     - 341
     - 12.66
     - 65.8
     - 2.266
     - 278
   * - ff_hot
     - 14
     - 10
     - 47
     - 85
     - 164.1
     - 359
     - 12.79
     - 65.9
     - 2.266
     - 278
   * -
     - 16
     - 7
     - 47
     - 98
     - 167.1
     - 413
     - 13.78
     - 66.1
     - 2.258
     - 257
   * -
     - 18
     - 5
     - 48
     - 107
     - 170.4
     - 418
     - 13.76
     - 66.1
     - 2.114
     - 255

The bandwidth spreads from 11.55 to 13.78 MHz (-8 % to +10 %) and the margin from 65.8° to
68.7°, inside the specification's 9.375 to 15.625 MHz and 55° at every corner and N. Every
cold start locks in 2.114 to 2.266 µs, and the model's static error after lock lies between
-2.3 ps (ff_hot) and -0.4 ps (ss_cold), set by :math:`Q_0`. The bench took 2.0 (ss_hot) to
2.9 (tt) CPU-minutes a corner by its own ``cpu_s`` figure in that run, with eight bench runs
sharing the machine. About half of that is the three VCO decks.

The trim constant
^^^^^^^^^^^^^^^^^

The controller sets icp = round(A·N/:math:`|\Delta_{count}|`) with A = 285. The ideal A over the fifteen cases
runs from 255 to 312, and its geometric centre is 285 in the run above (282 in the runs before
the offset run's change), well within one code step of A, so we keep A = 285. The spread does not come from A. :math:`|\Delta_{count}|`
measures the chord gain between the 0.25 V and 0.45 V taps, while the loop runs at the local
gain at its lock vctrl, and the pump current also moves with vctrl. For example, at ff_hot with
N = 16 the loop locks at 0.41 V, where the gain is above the chord, and crosses at 13.8 MHz.
Such a case can only be narrowed by measuring the gain about the lock point, not by another A.

The planted fault
^^^^^^^^^^^^^^^^^

``signoff/faults/fault_pump_swapped_outputs.patch`` swaps UP and DN in the pump's port list.
The model bench measures the pump's sign itself, so the fault shows in the loop's figures. In a scratch copy with the patch applied,
``signoff sim signoff/maklink.toml model --corner tt`` measured ``pump_sign = -1`` and a phase
margin of -111.4° for every N (bandwidth unchanged), and no cold start locked. The
``[[fault]]`` entry expects phase_margin to fail.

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
