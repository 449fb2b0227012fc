Loop bench
==========

The loop bench (``benches/loop.py``, bench ``loop``) closes the PLL from preset codes (band,
icp) and a preset vctrl, with a 100 ps phase step at the PFD inputs, and prints ``locked``,
``phase_error_ps``, ``power_mw``, the loop model's ``model_error_pct`` and the VCO gain
comparison ``kvco_error_pct``. The reference comes through a kit inverter (INVx1) from a source
with 15 ps edges, the static codes come from kit tie cells, and clk_out carries the 50 fF pin
load.

Cases by corner
---------------

Each corner runs its own divider ratio and step sign, so that CI sees steps of both signs and
every N without running more cases. Offsets are feedback edge minus reference edge. A positive
step puts the reference edge first, so the PFD answers with UP and vctrl falls. A negative
step puts the feedback edge first, and DN raises vctrl. The measured offset at the step is
about 15 ps more positive than the step, from the kit inverters and the PFD inputs (the reset
pair, which is placed at zero, reads +15 ps at every corner).

.. list-table::
   :header-rows: 1

   * - corner
     - N
     - step (ps)
     - edge first
   * - tt
     - 18
     - +100
     - reference
   * - ss_cold
     - 14
     - −100
     - feedback
   * - ss_hot
     - 16
     - +100
     - reference
   * - ff_cold
     - 16
     - +100
     - reference
   * - ff_hot
     - 14
     - −100
     - feedback

The power row reads tt, which runs at N = 18 (4.5 GHz). A case outside CI can be run by
replacing keys of the corner's preset through the environment, for example

.. code-block:: sh

   MAKLINK_LOOP_CASE="divide=14 band=8 icp=36 vctrl=0.43 step_ps=-100 stop_ns=500" make loop CORNER=tt

Timing the whole transistor loop
--------------------------------

Before choosing the bench's form we timed a 20 ns run of the whole transistor loop
(``pll_top`` with every leaf block, about 500 BSIM-CMG devices) at tt, with the trapezoidal
method and a 2 ps step limit. It took 216 s of CPU, 10.8 s a simulated nanosecond, on a
machine with other simulations running. A second timing of 3 ns took 31 s. The settled run
that the plan asks for is 450 ns, which extrapolates to about 81 CPU-minutes a corner, well
over the 30 minutes a corner that the specification allows for one run.

The bench therefore uses the two runs that the specification allows in its place.

1. **Settling run.** The PFD, pump, filter and bias are transistors. The oscillator and the
   divider are behavioural. The VCO's frequency is a cubic in vctrl, fitted at this corner to
   five runs of the transistor VCO behind its regulator (with its divider and corrector as
   loads) from 80 mV below to 80 mV above the preset, and the divider turns the integrated
   phase into an edge every N cycles. The fit runs are held starts, each cut once it has
   settled, and the oscillator follows vctrl through the regulator's measured response (see
   "The ring supply regulator in the loop bench"). The settling run starts from power-up
   with vctrl and the top of C1 at the preset and lasts 400 to 500 ns (see "Presets"), of
   which the first 60 ns hold the pump off while its bias comes up. The time step is fine only
   around the edges, as described under "Time grid of the settling run" below.
2. **Transistor run.** The whole transistor loop starts in lock from the state that the
   settling run ends in, with the reference moved 20 ps early, and runs four reference cycles.
   It shows the right count (exactly N VCO cycles between feedback edges), a correction of the
   right sign (vctrl falls while the reference leads, and the offset shrinks), every offset
   within the lock window plus the 20 ps step, and it gives ``power_mw``.

``locked`` is 1 only when both runs pass. The ``settle_`` figures, ``up_width_ps``,
``dn_width_ps`` and ``phase_error_ps`` come from the settling run, and the ``check_``
figures, ``count_errors``, ``correction_mv``, ``vco_ghz`` and ``power_mw`` from the transistor
run. After the settling run the bench measures the corner model's VCO table at the preset and
hands it, with the run's offsets and its state before the step, to the loop model
(``maklink.fit.loop_model_error``), which prints ``model_error_pct`` (see "Model
comparison"). When that part is missing or fails, the bench prints every other figure and then
exits with an error.

Reset of the PFD and the phase step
-----------------------------------

The PFD comes up from power-up in whatever state its latches settle to, and a pump that is on
from the start would move vctrl before the first comparison. The settling run therefore holds
cp_en low through the first pair of edges. cp_en comes from a kit inverter driven by a
source with 15 ps edges. The first reference edge is placed on the first feedback edge, so
the pair resets the PFD with both pulses short, and cp_en rises 1 ns later. The second
reference edge comes at 63 ns, 100 ps ahead of the next feedback edge or 100 ps after it
(see "Cases by corner"), and this is the phase step. While cp_en is low the oscillator runs at its preset frequency, so the bench
places the first reference edge from the fitted frequency, and the reference source is a PWL
with that first edge set apart from the periodic train that follows.

The pump's bias, its replica and the precharge reservoirs come up from power-up while cp_en
is low, and the reset pair comes about 60 ns later, so the step meets a settled pump. With the
reset pair at 3 ns the pump was still settling through the first 40 ns of the response: its net
charge a cycle, worked out from vctrl and the top of C1 between quiet points, drifted from about
−9 fC to zero over ten cycles while the PFD's pulses asked for up to 35 fC, and the phase error
swung to −360 ps at tt where the model, which takes a settled pump, gave −187 ps.

The transistor run has no reset pair. The bench gives it every node of the PFD, pump, filter
and bias at the value the settling run measured 0.5 ns after a reference edge near its end,
once the PFD has reset, and ngspice solves the operating point with those nodes held. The
ring is held differentially for that operating point (a1 low, b1 high) and released at the
start. cp_en is tied high through a kit tie cell. The arming latches of the PFD wait for ref
and fb to go low, so the first rising edges set UP and DN whatever level the transistor
divider starts fb at.

Earlier versions started this run from power-up (``uic``) with the same values as initial
conditions. They held on vctrl and the top of C1, which carry the filter's capacitors, but not
on nodes that only MOS capacitance holds: the pump's bias node bp read 0.45 V at the first
point, 0.8 V at 1 ns and 0.52 V at 8 ns, against 0.19 V settled, so the DN copy was nearly off
through the ten cycles and the offset ran away from lock. With a1 alone held, the operating
point settles the ring into the latched state of its eight inverters and it never starts, and
at ss_cold and ff_cold the VCO's MOS capacitors made the operating point singular until
1 GΩ from every node to ground and a gmin of 1e-10 were added. The trials are in the failure
note "Loop: transistor run pulled away from lock at its first edges".

Settling and lock
-----------------

Lock in the settling run is judged on count and window: over the last ten reference cycles
each reference period holds exactly one feedback edge, and every offset (feedback edge minus
reference edge) is within ±20 ps.

The static error is the final value of the offsets. An exponential
``offset(t) = final + tail·exp(-(t - t_last)/τ)`` is fitted by least squares to the offsets
of the last 60 reference cycles (240 ns), with τ free between 8 ns and 2.4 µs. The loop has
settled when

* the final value is known to 0.5 ps, taking the larger of its standard error and the change
  of the final value when only the last 40 cycles are fitted, and
* the tail still left at the last edge is under 0.5 ps, or the fit has seen the tail bend
  (τ at most half the fitted span, 120 ns) and under 5 ps is left.

``phase_error_ps`` is then the fitted final value. A run that has not settled is repeated once,
1.5 times longer, and if that has not settled either the bench gives no ``phase_error_ps`` and
says why, so the row fails. The bench always prints the mean of the last ten offsets
(``settle_mean_ps``), its change from the ten before (``settle_drift_ps``), the fitted final
value, its uncertainty, the tail left, τ and the rms residual (``settle_rms_ps``), so a
ripple that the fit can't follow shows up there.

The slow tail comes from the filter zero. The loop's slow pole lies near 1/(R·C1), and the
preset vctrl, a few tens of mV from the lock point, starts it with a few hundred ps. Its time
constant came out at 58 ns at tt and 87 to 89 ns at ss_cold, where R·C1 is 1.44 times larger. For
example, the old ss_hot run (band 0, preset 0.37 V, 450 ns) ended with a last-window mean of
-7.91 ps that still moved by 1.43 ps every ten cycles, with 1.95 ps of tail left. The fit puts
its final value at -5.46 ps, so a drift test alone would have rejected the run, and the mean
would have carried 2.5 ps of tail. Those offsets are kept as the test case
``tests/cases/loop_settle_ss_hot_before.txt``.

Model comparison
----------------

The loop model (``maklink/model.py``) is compared with the settling run on the same step.
The model is built from the corner's pump table (the model bench's DC decks at codes 20, 40
and 63, run again in the loop bench's folder) and the filter at the corner's scale. Its VCO
is the corner model's own table near lock, not the bench's cubic: ``fit.lock_gain`` runs the
preset band at the preset vctrl and 20 mV either side, with the loop's loads, and
``CornerModel.near_lock`` makes those points the band's table. The bench prints the gain of
that table at the preset (``kvco_model_ghz_per_v``), the gain of its own cubic there
(``kvco_fit_ghz_per_v``) and the difference as a share of the cubic's (``kvco_error_pct``,
row ``model_gain_agreement``, at most 3 %). The settling run's behavioural VCO keeps the
cubic.

The bench gives ``lock_gain`` no expected frequency, so its runs have the length of the model
bench's band runs. The shorter runs that it makes with one read the frequency about 0.06 %
high, and at ss_cold that alone moved ``model_error_pct`` from 21.8 to 26.9 % (both worked
out on the stored settling run of ``signoff sim signoff/maklink.toml loop --corner ss_cold``
at revision 8b0aff8).

Before ``lock_gain``, the corner model tuned each band by a quadratic through the three force
taps. At these presets that table's gain is 2.5 to 8.5 % off the bench's cubic, which the row
would have caught at three corners, and the table near lock is within half a percent.

.. list-table:: VCO gain at the preset (GHz/V)
   :header-rows: 1

   * - corner
     - bench's cubic
     - force-tap table, model bench of c381db4
     - table near lock
   * - tt
     - −2.416
     - −2.355 (2.5 %)
     - −2.411 (0.17 %)
   * - ss_cold
     - −2.530
     - −2.316 (8.5 %)
     - −2.533 (0.14 %)
   * - ss_hot
     - −2.016
     - −1.954 (3.0 %)
     - −2.016 (0.02 %)
   * - ff_cold
     - −2.590
     - −2.385 (7.9 %)
     - −2.581 (0.32 %)
   * - ff_hot
     - −1.615
     - −1.572 (2.7 %)
     - −1.617 (0.14 %)

The force-tap column is ``CornerModel.kvco`` of the ``corner_model.json`` that the model bench
of the clean-clone CI run of c381db4 wrote, at each preset band and vctrl. The other two come
from the runs of c9e59dd under "Results".

The model starts from a quiet instant 0.5 ns before the earlier edge of the step's pair. The
reset pair's pulses have cleared about 3.5 ns before, the PFD is reset, and the bench hands
over vctrl and the top of C1 there. The model then holds the filter quiet up to the first edge
of the pair. When the feedback edge comes first, the model's own DN current runs from that
edge to the reference edge, and the model's PFD takes it from there as in every later cycle.
``model_error_pct`` is the largest difference of the phase error over the response, as a
share of the largest phase error of the transistor run.

Earlier versions started the model at the reference edge of the step as it arrived at the
PFD's input, with vctrl and C1 sampled there, and took the DN charge since the feedback edge
as already in vctrl. That holds only when the reference leads. When the feedback edge leads,
the pump's DN pulse starts a PFD delay after the feedback edge and runs on past the sampled
instant. In the case below vctrl had risen by 4 mV at the reference edge, and by 20 mV once the
pair had cleared.

.. list-table:: The step with the feedback edge first, tt, N = 14, band 8, code 36, preset 0.43 V, 500 ns
   :header-rows: 1

   * - start of the model
     - model_error_pct
     - worst difference (ps)
     - phase_error_ps
   * - at the reference edge (revision e9e0a62)
     - 43.3
     - 60.6
     - −0.90
   * - quiet instant, the bench's fit as the VCO (revision 2bc8356)
     - 35.5
     - 49.6
     - −0.67
   * - quiet instant, the corner model's table (revision 9620ea9)
     - 37.2
     - 50.9
     - −0.90

Each row is ``signoff sim signoff/maklink.toml loop --corner tt`` with
``MAKLINK_LOOP_CASE="divide=14 band=8 icp=36 vctrl=0.43 step_ps=-100 stop_ns=500"`` on an
export of the revision named (schematic, estimated wire loads). At e9e0a62 the code and the
500 ns were the preset's own, and at 2bc8356 the run kept its default of 450 ns. The rest of
the difference is the pump, not the start. The charge that the settling run puts into vctrl
and C1 over each edge pair, taken between quiet instants, exceeds 100 µA times the offset by
6.1 to 7.5 fC on each of the first three pairs after the step, is back to zero by the sixth
and then runs 1.4 to 1.9 fC short while the offset is 120 to 140 ps. The model takes the
pump's DC currents, so its ring slows later in the first cycles and its offset runs up to 50 ps
further (failure note "Loop: model against a step with the feedback edge first"). Of the two
CI cases with the feedback edge first, ff_hot met the row and ss_cold missed it in the runs of
c9e59dd (see "Results"). With the replica amplifier's Miller zero resistor at 30 kΩ instead of 10 kΩ (``spice/cp.sp``
of revision a8bdb3b on a scratch export of c9e59dd), which damps the ringing of the pump's
replica loop, the same case gave 7.7 % (worst difference 11.5 ps).

The ring supply regulator in the loop bench
-------------------------------------------

The ring runs on vring, which vreg regulates from vdd and vctrl tunes through a current into
its feedback divider (loop model notes, section "The ring supply regulator"). Each of the five
fit runs starts from an operating point with the ring held and vreg solved at that run's
vctrl, so the cubic carries the regulator's static gain from vctrl to vring. The run at the
preset also gives the rail, the ring's current and vreg's state there (``vring_mv``,
``ring_current_ma``). From them the bench measures vreg at the preset as the model bench does
at each lock point, with an AC run of vreg loaded by the ring, fitted as the DC gain, the
reference filter's doublet and the rail's pole (``regulator_midband``, ``regulator_slow_us``,
``regulator_pole_mhz`` and ``regulator_fit_error_pct``).

The settling run's oscillator follows vctrl through that response. A behavioural node
(``rfast``) follows vctrl through the pole, a second one (``rslow``) follows the first with
the doublet's time constant, and the cubic reads m times the first plus 1 − m times the second,
where m is the midband share. Above the doublet the oscillator therefore sees m times its
static gain, as the transistor ring does, and at DC the whole of it.

The slow state's time constant is 4 to 12 µs, far longer than the run, so its start decides
where the loop settles. It starts at the lock point, the vctrl where the cubic runs at N × 250
MHz (``lock_drive``, the root nearest the preset within 0.1 V), while vctrl, the top of C1 and
the fast state start at the preset. The transistor run starts from the operating point at the
settled vctrl, with vref settled as well, so the two runs then meet. With the slow state
started at the preset, the tt run settled with vctrl at 384.0 mV, where the fast part alone
brought the oscillator to 4.5 GHz. The transistor ring ran there at 4.483 to 4.49 GHz and
``check_locked`` was 0 (failure note "Loop: the regulator's slow state between the two runs").
Until the step, the bench places the feedback edges from the cubic's frequency at m times the
preset plus 1 − m times the lock point, which is where the oscillator then runs. A settling run
that loses its time step is run again at the 10 ps limit throughout.

The settling run records both rail states, and the loop model carries the same fitted
response. The model starts from vctrl, the top of C1 and the two rail states at the quiet
instant before the step (see "Model comparison").

The transistor run has the real vreg in ``pll_top``. Its operating point is solved with the
ring held and vreg's nodes started by ``.nodeset``, and the pre-run tries the solver settings
of the fit's runs first. The shunts of those settings move the ring through vreg's reference
filter. At ss_hot a transistor run with 1 GΩ against the fit's 10 GΩ ran 0.3 % slow, and its
offset grew from +18.8 to +70.9 ps over the four cycles (failure note "Model bench: ring runs
behind the regulator").

Presets
-------

Each corner's preset is the band and pump code that the band search and trim of the model
bench selected for that corner's N, so the loop bench runs the part as the controller leaves it.
With the ring on its regulator the codes come from ``signoff sim`` of model at each corner on
5c7d86c (figures ``band_nN`` and ``icp_code_nN``), and the preset vctrl is that bench's lock
vctrl less 10 mV, on a 5 mV grid, so the loop also pulls in (failure note "Loop: model against
the settling run at ss_cold with the raised tuning gain"). The settling run lasts as long as
the tail at that distance needs. The lock vctrl of the settling run comes from ``signoff sim``
of loop at each corner on 5c7d86c. The model bench's lock vctrl at ff_cold and ff_hot and the
loop bench at ss_hot are not in these runs.

.. list-table::
   :header-rows: 1

   * - corner
     - N
     - band
     - icp code
     - preset vctrl (V)
     - lock vctrl, model bench (mV)
     - lock vctrl, settling run (mV)
     - settling run (ns)
   * - tt
     - 18
     - 1
     - 33
     - 0.335
     - 342.6
     - 342.3
     - 450
   * - ss_cold
     - 14
     - 6
     - 30
     - 0.33
     - 340.6
     - 340.4
     - 500
   * - ss_hot
     - 16
     - 3
     - 49
     - 0.345
     - 355.5
     - not in these runs
     - 500
   * - ff_cold
     - 16
     - 5
     - 27
     - 0.35
     - not in these runs
     - 359.5
     - 450
   * - ff_hot
     - 14
     - 10
     - 55
     - 0.39
     - not in these runs
     - 397.1
     - 400

Before the regulator the codes came from the model bench of the clean-clone CI run of revision
c381db4, and the settling runs of those presets ended 12 to 21 mV above the preset.

.. list-table::
   :header-rows: 1

   * - corner
     - N
     - band
     - icp code
     - preset vctrl (V)
     - lock vctrl, model bench (mV)
     - lock vctrl, settling run (mV)
     - settling run (ns)
   * - tt
     - 18
     - 5
     - 40
     - 0.305
     - 322.7
     - 326.2
     - 450
   * - ss_cold
     - 14
     - 8
     - 35
     - 0.33
     - 338.7
     - 341.8
     - 500
   * - ss_hot
     - 16
     - 2
     - 48
     - 0.315
     - 330.7
     - 333.5
     - 500
   * - ff_cold
     - 16
     - 11
     - 35
     - 0.35
     - 368.5
     - 368.2
     - 450
   * - ff_hot
     - 14
     - 10
     - 46
     - 0.34
     - 359.3
     - 360.5
     - 400

The earlier presets ran every corner at N = 18 and code 36, with the band that put 4.5 GHz
near the end of the vctrl window where the pump's net charge a cycle is larger, so that the
static error was shown where it is worst. The trimmed bands lock near mid window instead. The
net charge at both ends of the window is held by the pump bench's own row
(``pump_net_charge``, at vctrl 0.24 and 0.46 V).

Results
-------

With the ring on its regulator, ``signoff sim`` of loop at each corner on 5c7d86c gives the
figures below. The static error comes from the settling run (schematic PFD, pump, filter and
bias, with a behavioural VCO, divider and regulator response fitted to schematic runs), the
transistor run's offsets and the power from the whole loop on the schematic, and
``model_error_pct`` from the model against the settling run. Every figure uses estimated wire
loads. The loop bench at ss_hot is not in these runs.

.. list-table::
   :header-rows: 1

   * - corner
     - case
     - locked
     - phase_error_ps
     - transistor run, first → last offset (ps)
     - power_mw
     - model_error_pct (worst difference)
     - kvco_error_pct
     - m, :math:`t_s`, pole
   * - tt
     - N = 18, +100 ps
     - 1
     - −1.91
     - +17.2 → +0.4
     - 2.52
     - 3.51 (4.0 ps)
     - 0.01
     - 0.762, 6.63 µs, 901 MHz
   * - ss_cold
     - N = 14, −100 ps
     - 1
     - −1.50
     - +15.5 → −0.6
     - 1.79
     - 17.39 (15.9 ps)
     - 0.08
     - 0.848, 8.52 µs, 1151 MHz
   * - ff_cold
     - N = 16, +100 ps
     - 1
     - −2.44
     - +18.8 → −1.7
     - 2.85
     - 11.69 (13.5 ps)
     - 0.07
     - 0.822, 3.93 µs, 1122 MHz
   * - ff_hot
     - N = 14, −100 ps
     - 1
     - −0.04
     - +20.9 → +1.2
     - 4.25
     - 3.89 (3.3 ps)
     - 0.04
     - 0.545, 5.89 µs, 509 MHz

At these four corners the loop locks in both runs, with a static error of −2.44 to −0.04 ps.
The power at tt is 2.52 mW, against 2.11 mW with the ring on vdd (whole run of b7e8b2a). The
model agrees with the settling run within 3.51 to 17.39 %, and least well at ss_cold, where the
feedback edge leads, with 2.6 points to the row's 20 %. The regulator's fitted form misses its
AC run at 12.5 MHz by 0.39 to 1.66 %. With vreg's earlier tuning gain the ss_cold case ran at
code 23 and read 24.8 and 30.3 % at two presets, and the same case with the code set to 36 read
8.3 %, so the tuning was lowered until every trimmed code lies inside the pump's damped range
(failure notes "Loop: model against the settling run at ss_cold with the raised tuning gain"
and "Ring supply regulator: a tuning gain that put the trim below the pump's damped codes").

The figures below predate the regulator. They come from
``signoff sim signoff/maklink.toml loop --corner X`` at each corner, on exports of
revision c9e59dd (the bench of this note), two corners at a time beside other simulations. The
static error, the tail and the UP and DN widths come from the settling run (schematic PFD,
pump, filter and bias, behavioural VCO and divider). The check figures and the power come from
the transistor run (whole loop on the schematic), ``model_error_pct`` from the model against
the settling run, and the gains from short runs of the transistor VCO. Every figure uses
estimated wire loads.

.. list-table::
   :header-rows: 1

   * - corner
     - locked
     - phase_error_ps (±uncertainty)
     - tail left, τ
     - transistor run, first → last offset (ps)
     - power_mw
     - model_error_pct
     - kvco fit / model (GHz/V)
     - kvco_error_pct
   * - tt
     - 1
     - −1.25 (±0.22)
     - −0.48 ps, 59 ns
     - +17.8 → +0.6
     - 2.11
     - 5.6
     - −2.416 / −2.411
     - 0.17
   * - ss_cold
     - 1
     - −0.81 (±0.18)
     - −1.27 ps, 94 ns
     - +16.2 → +1.2
     - 1.45
     - 21.8
     - −2.530 / −2.533
     - 0.14
   * - ss_hot
     - 1
     - +1.67 (±0.08)
     - −1.67 ps, 91 ns
     - +17.5 → +2.5
     - 1.42
     - 11.3
     - −2.016 / −2.016
     - 0.02
   * - ff_cold
     - 1
     - −1.98 (±0.00)
     - 0.00 ps, 29 ns
     - +19.2 → −1.0
     - 3.12
     - 13.2
     - −2.590 / −2.581
     - 0.32
   * - ff_hot
     - 1
     - −1.19 (±0.01)
     - 0.00 ps, 28 ns
     - +19.7 → +0.9
     - 2.98
     - 8.2
     - −1.615 / −1.617
     - 0.14

The loop locks at every corner in both runs, with steps of both signs and at every N. The
static error lies between −2.0 and +1.7 ps against the specification's ±10 ps. At ss_hot the
fit still had 1.7 ps of tail to take off the last-window mean (−0.40 ps), so that figure is the
least certain. The transistor run counts exactly N VCO cycles between feedback edges at every
corner, corrects with the right sign and ends within 2.1 ps of the settled offset. The power at
tt is 2.11 mW, against 2.07 mW at code 36 before. The corner model's gain at the preset agrees
with the bench's cubic within 0.02 to 0.32 %.

The model agrees with the settling run within 5.6 to 13.2 % where the reference edge leads
and within 8.2 % at ff_hot, where the feedback edge leads. At ss_cold, where the feedback
edge also leads, it gives 21.8 % and misses the row's 20 %. The cause is the pump's charge over
the first pairs after the step, which the model's DC currents do not follow (see "Model
comparison" and the failure note "Loop: model against a step with the feedback edge
first"). The same ss_cold case with the replica amplifier's Miller zero resistor at 30 kΩ
instead of 10 kΩ (``spice/cp.sp`` of revision a8bdb3b in place of this revision's, on a
scratch export of c9e59dd) gave 6.4 %.

That resistor is in the design since, and in the whole run of b7e8b2a the bench met every row at
every corner:

.. list-table::
   :header-rows: 1

   * - corner
     - case
     - ``phase_error_ps``
     - ``model_error_pct``
     - ``kvco_error_pct``
     - ``cpu_s`` (minutes)
   * - tt
     - N = 18, +100 ps
     - −1.36
     - 2.7
     - 0.21
     - 6.7
   * - ss_cold
     - N = 14, −100 ps
     - −0.92
     - 6.7
     - 0.05
     - 6.9
   * - ss_hot
     - N = 16, +100 ps
     - +1.52
     - 5.7
     - 0.08
     - 6.1
   * - ff_cold
     - N = 16, +100 ps
     - −2.00
     - 4.7
     - 0.10
     - 6.7
   * - ff_hot
     - N = 14, −100 ps
     - −1.23
     - 4.3
     - 0.04
     - 5.8

The power at tt was 2.11 mW.

CPU time
--------

On 5c7d86c, with the ring on its regulator, the bench's ``cpu_s`` was 7.1 to 8.0 minutes at
tt, ss_cold, ff_cold and ff_hot (``signoff sim`` of loop at each corner). The rest of this
section describes the bench of c9e59dd, before the regulator, whose fit runs had a fixed length.

The bench took 15.4 to 17.2 CPU-minutes a corner in the clean-clone CI run of revision
c381db4, about 80 of its 217. It now takes 8.9 to 10.8, 50 in all, with the corner model's VCO
table and the gain comparison included. The figures are the bench's own ``cpu_s``, from the
runs under "Results" for this revision and from the command logs of that CI run for the
earlier bench. The two sets ran under different loads (eight benches at once in CI, two of
ours beside other simulations here), and a shared machine moves such figures by up to 20 %.

.. list-table::
   :header-rows: 1

   * - corner
     - c381db4, CI (min)
     - c9e59dd (min)
     - settling run, before → now (ns)
   * - tt
     - 15.4
     - 10.7
     - 500 → 450
   * - ss_cold
     - 17.2
     - 10.8
     - 650 → 500
   * - ss_hot
     - 16.7
     - 8.9
     - 650 → 500
   * - ff_cold
     - 16.1
     - 10.4
     - 500 → 450
   * - ff_hot
     - 16.0
     - 9.1
     - 650 → 400

In the tt run, judged from the file times, the five VCO fit runs took 0.7 minutes, the
settling run 5.1, the corner model's VCO table 0.4, the pump decks for the model 0.3, the
pre-run 0.9 and the four transistor cycles 3.4. Two cuts and one change of form:

1. **Four transistor cycles instead of ten.** The transistor run's stop is four reference
   periods after its first reference edge. We applied the bench's own checks to the first
   four cycles of the stored ten-cycle waveforms of every corner of the CI run of c381db4.
   The lock verdict was the same at every corner and the power moved by at most 0.01 % (table
   below). The offset still shrinks over the four cycles at every corner.
2. **Settling runs for the new presets.** The presets now sit 13 to 20 mV from lock instead
   of 21 to 30 mV, so their tails are smaller, and the runs last 400 ns at ff_hot, 450 ns at
   tt and ff_cold and 500 ns at ss_cold and ss_hot (650 ns at three corners before). The
   settled test still decides, and a run that has not settled is repeated 1.5 times longer.
   The earlier bench's stored offsets, cut at these lengths, already pass the settled test at
   tt (−0.68 ps at 450 ns against −0.91 ps at 500 ns), ff_cold (−2.67 ps at 450 ns against
   −3.11 ps) and ss_hot (−2.34 ps at 500 ns against −2.36 ps at 650 ns), and the ff_hot case
   of this bench gave −1.19 ps at 400 ns and −1.18 ps at 450 ns in a scratch run. At tt a cut
   to 400 ns would have moved the figure by 0.46 ps, and at ss_cold 450 ns passes only by the
   bent-tail rule, so neither is shorter.
3. **One deck for the five fit runs.** The five points run one after another in one ngspice
   process, which reads the netlist and models once. At tt with band 4 at 0.34 to 0.50 V (the
   points of the CI run's tt case) it gave the same frequencies to six digits as the five
   decks of that run (4.34918 to 4.76577 GHz), and so it did at ss_cold with band 3 at the same
   points (4.28037 to 4.70661 GHz). The CPU stayed within the machine's scatter (31.5 s
   against 39.7 s for the same points as five decks run in turn at tt, 56.8 s against 47.9 s
   at ss_cold), so this is no cut. It keeps the fit to one process while the benches share
   the cores.

.. list-table:: The transistor run's checks on the first four and on all ten cycles of the CI run of c381db4
   :header-rows: 1

   * - corner
     - offsets over ten cycles, first → last (ps)
     - over four cycles (ps)
     - power, ten / four cycles (mW)
     - locked, ten / four
   * - tt
     - +18.1 → −0.8
     - +18.1 → +4.6
     - 2.0662 / 2.0661
     - 1 / 1
   * - ss_cold
     - +16.6 → −2.5
     - +16.6 → +2.7
     - 1.4894 / 1.4893
     - 1 / 1
   * - ss_hot
     - +13.5 → −4.1
     - +13.5 → +4.1
     - 1.3802 / 1.3802
     - 1 / 1
   * - ff_cold
     - +18.1 → −11.3
     - +18.1 → −0.7
     - 3.2157 / 3.2161
     - 1 / 1
   * - ff_hot
     - +17.9 → −6.5
     - +17.9 → +3.5
     - 2.9428 / 2.9427
     - 1 / 1

The rest stays. The transistor run keeps its 2 ps step limit and the settling run its grid
and tolerances (failure notes "Loop bench: larger step limits" and "Loop: coarser steps
between the edges of the settling run"). The pre-run still has to find the first feedback
edge, because the divider starts from whatever count the operating point gives, and its
5 ns stop, its cut once fb has risen and its solver settings are those of the earlier bench.
The VCO fit runs last 1.5 ns and measure from 0.4 ns, which at N = 14 (3.5 GHz) leaves just the
two whole periods that the fit needs.

Time grid of the settling run
-----------------------------

Most of each 4 ns reference period is quiet in the settling run: the PFD's pulses are over
within about 100 ps of the later edge, and the filter and bias then move slowly. Under the
uniform 10 ps step limit of the earlier bench, 65 % of the time points of the tt run (CI run
of revision 5493435) were steps at that limit, between the pulses. The run now has a 50 ps
limit, and a PWL source on a node of its own (``vgrid``, 0 V throughout) puts a breakpoint
every 40 ps inside a window around every edge that the PFD sees. After each breakpoint
ngspice restarts with a tenth of the step and at most doubles it from there, so inside a
window the step stays under about 16 ps, or smaller where the pulses ask for it. The
windows run from 350 ps before to 400 ps after each reference edge, rising and falling, and
the same around each feedback edge from power-up to the step, whose times follow from the
fitted frequency while vctrl sits at the preset. The first 0.3 ns and the cp_en release get
a window as well.

After the step the feedback edge has no breakpoint of its own, and it moves with the phase
error (from −233 to +217 ps over the five corners in the CI run of revision 5493435). The
bench therefore checks every feedback edge, rising and falling, against the windows. Each
must come at least 50 ps after a window opens and 150 ps before it closes, which leaves room
for the pulses. If one does not, the bench says so and repeats the run with the uniform 10 ps
limit, so a loop that swings wider than the windows costs time rather than accuracy. Without
windows at the early feedback edges, the run stopped at the first one, and an 80 ps grid
spacing stopped it after the step (failure note "Loop: coarser steps between the edges of the
settling run").

Simulator settings
------------------

The settling run uses the gear method with ``chgtol`` tightened to 1e-17. With trap and the
default tolerance, ngspice lets the step grow to the 10 ps limit of the earlier bench into the
PFD's femtofarad edges and then stops with "timestep too small", at a time that moves with any
change to the deck. Trap with ``chgtol=1e-17`` still stopped once at ff_hot after 46 ns. The
settling run has no ring, so gear's damping costs nothing there. The VCO fit and the transistor
run keep trap. The settling run starts from power-up (``uic``). The operating point of the PFD
latches and the bias loop alone did not converge at any corner once the PFD drivers were sized
for the pump. The VCO fit starts each run from an operating point with the ring held, as the
model bench does, because under ``uic`` vreg would come up from 0 V with its reference filter
uncharged (see "The ring supply regulator in the loop bench"). The transistor run solves its
operating point with the settled state held, as described above. On the pre-run the bench tries
the fit's solver settings first, then those of ``maklink.fit.HELD_OPTIONS`` and
``maklink.spice.SOLVER_OPTIONS`` in turn, and keeps the first that solves it. Before the list
below, the defaults solved it at tt, and ss_cold, ss_hot and ff_cold needed ``gmin=1e-10``,
``rshunt=1e9`` and ``itl1=500``.

With the defaults, ngspice first runs dynamic gmin stepping and then true gmin stepping, and
both fail on this deck before source stepping solves it. At tt that took 3351 Newton
iterations and 39 s of CPU, once for the pre-run and once more for the transistor run. With
``gminsteps=0`` ngspice goes straight to source stepping, which gave the same solution (every
node within 0.2 mV, the largest on the divider's dynamic nodes) in 376 iterations and 4.7 s.
At ss_cold the defaults fail altogether, and the second set used to solve the operating point
by gmin stepping. The same set with ``gminsteps=0`` solved it by source stepping in 11.5 s,
with every node within 4 µV of the earlier solution. The two sets with ``gminsteps=0`` are
therefore tried first, and the earlier ones follow them. At ss_hot source stepping alone now
solves the operating point without the shunts and the larger gmin, in 29 s against 132 s for
the failed defaults and the second set. The divider's dynamic nodes start up to 0.19 V from
where the second set left them, which moves the first feedback edge by 1.6 ps and the last
offset of the transistor run by 0.46 ps, and every held node starts where it did. At ff_cold
the second set with ``gminsteps=0`` solves it, as at ss_cold, and at ff_hot ``gminsteps=0``
alone gives the solution of the defaults within 9 µV in 3.7 s against 51 s.

Under ``uic`` the kit inverters' outputs start at 0 V and cross mid-supply within a few ps of
power-up, so the bench ignores edges before the first planned reference edge.
