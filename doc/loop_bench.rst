Loop bench
==========

The loop bench (``benches/loop.py``, bench ``loop``) closes the PLL at N = 18 from preset
codes (band, icp) and a preset vctrl, with a 100 ps phase error at the PFD inputs, and prints
``locked``, ``phase_error_ps``, ``power_mw`` and the loop model's ``model_error_pct``. The
reference comes through a kit inverter (INVx1) from a source with 15 ps edges, the static codes
come from kit tie cells, and clk_out carries the 50 fF pin load.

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
   divider are behavioural: the VCO's frequency is a quadratic in vctrl, fitted at this corner
   to five short runs of the transistor VCO (with its divider and corrector as loads) over
   0.16 V around the lock point, and the divider turns the integrated phase into an edge
   every 18 cycles. Each fit run lasts 1.5 ns and gives the frequency over an even number of
   periods after the first 0.4 ns. The settling run starts from power-up with vctrl and the
   top of C1 at the preset, and lasts 500 ns (650 ns at ss_cold, ss_hot and ff_hot), of which the
   first 60 ns hold the pump off while its bias comes up. The time step is fine only around
   the edges, as described under "Time grid of the settling run" below.
2. **Transistor run.** The whole transistor loop starts in lock from the state that the
   settling run ends in, with the reference moved 20 ps early, and runs ten reference cycles.
   It shows the right count (exactly 18 VCO cycles between feedback edges), a correction of
   the right sign (vctrl falls while the reference leads, and the offset shrinks), every
   offset within the lock window plus the 20 ps step, and it gives ``power_mw``.

``locked`` is 1 only when both runs pass. The ``settle_`` figures, ``up_width_ps``,
``dn_width_ps`` and ``phase_error_ps`` come from the settling run, and the ``check_``
figures, ``count_errors``, ``correction_mv``, ``vco_ghz`` and ``power_mw`` from the transistor
run. After the settling run the bench hands its offsets, vctrl and top of C1 at every
reference edge, with the preset and the fitted VCO, to the loop model
(``maklink.fit.loop_model_error``), which prints ``model_error_pct``. When that function is
missing or fails, the bench prints every other figure and then exits with an error.

Reset of the PFD and the phase step
-----------------------------------

The PFD comes up from power-up in whatever state its latches settle to, and a pump that is on
from the start would move vctrl before the first comparison. The settling run therefore holds
cp_en low through the first pair of edges. cp_en comes from a kit inverter driven by a
source with 15 ps edges. The first reference edge is placed on the first feedback edge, so
the pair resets the PFD with both pulses short, and cp_en rises 1 ns later. The second
reference edge comes at 63 ns, 100 ps ahead of the next feedback edge, and this is the
phase step. While cp_en is low the oscillator runs at its preset frequency, so the bench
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

Presets
-------

Each corner's band puts 4.5 GHz near the end of the vctrl window where the pump's net charge
a cycle is larger, so the static error is shown where it is worst. The net charge comes from
the pump bench (``signoff sim signoff/maklink.toml pump --corner X``, driven by the transistor
PFD, schematic). The band was chosen from short runs of the transistor VCO with the loop
bench's loads at vctrl 0.22, 0.26, 0.35, 0.44 and 0.48 V, and the lock vctrl below is where
the settling run ended. We take the net charge rather than the DC UP and DN currents because
the charge is what moves vctrl at lock. The preset vctrl sits 21 to 30 mV inside the lock
point, so the loop also has to pull in. icp is code 36 (100 µA at tt) at every corner.

.. list-table::
   :header-rows: 1

   * - corner
     - band
     - preset vctrl (V)
     - lock vctrl (V)
     - net charge at 0.24 / 0.46 V (ps)
     - end and reason
   * - tt
     - 4
     - 0.41
     - 0.438
     - -1.55 / +0.23
     - high: the low end is larger, but band 6 locks at 0.195 V, outside the window, and
       band 5 at 0.33 V
   * - ss_cold
     - 3
     - 0.38
     - 0.410
     - -0.35 / +1.27
     - high, the larger; band 4 would lock at mid window (0.30 V)
   * - ss_hot
     - 1
     - 0.25
     - 0.221
     - -1.72 / +1.25
     - low, the larger; band 0 locks at 0.39 V and no band reaches 0.46 V
   * - ff_cold
     - 10
     - 0.275
     - 0.245
     - -1.98 / -0.63
     - low, the larger
   * - ff_hot
     - 6
     - 0.30
     - 0.279
     - -2.97 / -1.17
     - low, the larger; band 5 would lock at 0.42 V

Results
-------

The figures below come from the loop bench in the whole ``signoff run`` of ``.ci/run`` on a
clean clone of revision 5493435. The static error, the mean,
drift, tail, τ and the UP and DN widths come from the settling run (schematic PFD, pump,
filter and bias, behavioural VCO and divider). The check figures come from the transistor run
(whole loop on the schematic), and ``model_error_pct`` from the model against the settling
run. Offsets are feedback minus reference, so a negative error means the feedback edge comes
first.

.. list-table::
   :header-rows: 1

   * - corner
     - locked
     - phase_error_ps (±uncertainty)
     - last-window mean, drift (ps)
     - tail left, τ
     - UP / DN width (ps)
     - transistor run, first → last offset (ps)
     - model_error_pct
   * - tt
     - 1
     - -1.26 (±0.13)
     - -1.47, 0.31
     - -0.18 ps, 55 ns
     - 67.4 / 68.8
     - +17.8 → -0.7
     - 8.7
   * - ss_cold
     - 1
     - -0.38 (±0.08)
     - -1.16, 0.46
     - -0.65 ps, 92 ns
     - 77.9 / 79.1
     - +16.6 → -4.3
     - 6.9
   * - ss_hot
     - 1
     - -2.13 (±0.05)
     - -2.02, -0.13
     - 0.10 ps, 66 ns
     - 93.1 / 95.2
     - +13.7 → -2.8
     - 2.6
   * - ff_cold
     - 1
     - -2.84 (±0.02)
     - -2.88, -0.01
     - -0.00 ps, 30 ns
     - 51.5 / 54.5
     - +18.4 → -10.7
     - 2.3
   * - ff_hot
     - 1
     - -2.90 (±0.00)
     - -2.90, -0.00
     - 0.00 ps, 27 ns
     - 60.5 / 63.5
     - +18.0 → -6.0
     - 3.1

The loop locks at every corner in both runs, the static error lies between −0.4 and −2.9 ps
against the specification's ±10 ps, and the model agrees with the settling run's phase-step
response within 2.3 to 8.7 %. The transistor run counts exactly 18 VCO cycles between feedback
edges and corrects with the right sign, and the offset comes back inside the window within the
ten cycles. The static error is negative everywhere, so the feedback edge comes first, and it
lies within 0.6 ps of the error that the pump bench's net charge predicts at the same vctrl
(static error notes). The earlier runs gave −3.8 to −6.4 ps, because the settling deck left
out the wire load on ref_in (failure note "Loop bench: the settling run left out the wire load
on ref_in").

The fit's uncertainty does not cover everything. An earlier ff_cold run with the preset at
0.26 V instead of 0.275 V settled to the same vctrl (244.8 mV) and gave a final value 0.7 ps
away. We read the static error as good to about a picosecond.

CPU time
--------

CPU minutes of the loop bench a corner, from the bench's own ``cpu_s`` figure. The first
column comes from the CI run of revision 5493435, before the time grid of the settling run,
with eight bench runs sharing the machine's eight cores. The second comes from
``signoff sim signoff/maklink.toml loop --corner X`` with the time grid, three such runs at a
time beside other simulations, so it also holds a lighter load. Started together with the
earlier bench at tt, the bench took 20.3 CPU-minutes against 22.2, about 0.92 of its earlier
CPU (bench time notes, "Loop bench", which also compare the figures).

.. list-table::
   :header-rows: 1

   * - corner
     - settling run
     - CPU minutes, uniform 10 ps
     - CPU minutes, time grid
   * - tt
     - 500 ns
     - 27.9
     - 21.1
   * - ss_cold
     - 650 ns
     - 30.6
     - 24.3
   * - ss_hot
     - 650 ns
     - 30.8
     - 25.5
   * - ff_cold
     - 500 ns
     - 30.8
     - 21.9
   * - ff_hot
     - 650 ns
     - 34.0
     - not run

In the paired tt runs, judged from the file times, the five VCO fit runs took 1.0 minute,
the settling run 6.5 (8.2 before), the model comparison 0.5, the pre-run 1.7 and the ten
transistor cycles 10.8. The transistor cycles are now more than half of the bench, and their
2 ps limit stays (failure note "Loop bench: larger step limits").

The ss_cold tail (τ of 87 to 92 ns) needs about 600 ns before the fit pins its final value.
At ff_hot, where the tail is gone within 450 ns, a 500 ns run once gave two fits 0.93 ps apart,
and at ss_hot, once ref_in had its wire load, 0.9 ps of tail was left at 500 ns. Each of those
repeated the run at 750 ns, so all three run 650 ns from the start. A repeat costs the whole
settling run again. The VCO fit runs were 3 ns long and measured from 1 ns. In the stored
waveforms of the five fit runs of a tt bench run, the frequency over two whole periods from
0.4 ns already agreed with the 1 to 3 ns figure within 0.005 %, so each fit run now lasts
1.5 ns. The pre-run, which only finds the first feedback edge, went from 6 to 5 ns, one
divider period of a 4 GHz ring after the first 0.3 ns. It now writes fb to a raw file, which
the bench reads while it runs, and the process is killed once fb has risen. The edge is taken
from the points before the kill, so it does not depend on when the process stops. ngspice
writes the file in blocks of 4 kB (256 points of fb), so the run goes on for up to about
0.5 ns past the edge before the bench sees it. Larger step limits for the settling and transistor runs
were tried and are not used (failure note "Loop bench: larger step limits"), and so were
coarser grids and tolerances for the settling run (failure note "Loop: coarser steps between
the edges of the settling run").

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
default tolerance, ngspice lets the step grow to the 10 ps limit of the earlier bench into
the PFD's femtofarad edges and then stops with "timestep too small", at a time that moves
with any change to the deck. Trap with ``chgtol=1e-17`` still stopped once at ff_hot after 46 ns. The settling run has
no ring, so gear's damping costs nothing there. The VCO fit and the transistor run keep trap.
The settling run and the VCO fit start from power-up (``uic``). The operating point of the
PFD latches and the bias loop alone did not converge at any corner once the PFD drivers were
sized for the pump, and that of a ring is its metastable point, so the VCO fit kicks one ring
node. The transistor run instead solves its operating point with the settled state held, as
described above. The bench tries the solver settings of ``maklink.spice.SOLVER_OPTIONS`` in
turn on the pre-run and keeps the first that solves it. Before the list below, the defaults
solved it at tt, and ss_cold, ss_hot and ff_cold needed ``gmin=1e-10``, ``rshunt=1e9`` and
``itl1=500``.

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
