Loop bench
==========

The loop bench (``benches/loop.py``, bench ``loop``) closes the PLL at N = 18 from preset
codes (band, icp) and a preset vctrl, with a 100 ps phase error at the PFD inputs, and prints
``locked``, ``phase_error_ps`` and ``power_mw``. The reference comes through a kit inverter
(INVx1) from a pulse source with 15 ps edges, the static codes come from kit tie cells, and
clk_out carries the 50 fF pin load.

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
   to five short runs of the transistor VCO (with its divider and corrector as loads) at vctrl
   0.25 to 0.45 V, and the divider turns the integrated phase into an edge every 18 cycles.
   The run starts from the preset vctrl with the first feedback edge 100 ps behind the first
   reference edge, and lasts 450 ns. It gives ``phase_error_ps`` (the mean signed offset of
   the feedback edge after the reference edge over the last ten reference cycles) and its
   share of ``locked``: every one of the last ten cycles has one feedback edge within 20 ps of
   its reference edge, and the mean offset has moved by less than 1 ps from the ten cycles
   before.
2. **Transistor run.** The whole transistor loop starts in lock from the settled run's vctrl
   and C1 voltage, with the reference moved 20 ps early, and runs ten reference cycles. It
   shows the right count (exactly 18 VCO cycles between feedback edges), a correction of the
   right sign (vctrl falls while the reference leads, and the offset shrinks), every offset
   within the lock window plus the 20 ps step, and it gives ``power_mw`` over the ten cycles.

``locked`` is 1 only when both runs pass. Each figure names its run in the bench's output:
the ``settle_`` figures and ``phase_error_ps`` come from the settling run, and the
``check_`` figures, ``count_errors``, ``correction_mv``, ``vco_ghz`` and ``power_mw`` from the
transistor run.

CPU time
--------

The parts of one loop bench run at tt took these CPU times, each a single-threaded ngspice
run on a machine shared with other simulations (``signoff sim signoff/maklink.toml loop
--corner tt``).

.. list-table::
   :header-rows: 1

   * - part
     - simulated time
     - CPU minutes
   * - VCO fit, five transistor runs
     - 5 × 3 ns
     - 2.4
   * - settling run
     - 450 ns
     - 8.5
   * - pre-run for the feedback phase
     - 3 ns
     - 0.7
   * - transistor run, ten reference cycles
     - about 40 ns
     - 10.6
   * - whole bench
     -
     - 22

This is under the 30 minutes a corner that the specification allows for one run. The whole
transistor loop over the same 450 ns would have taken about 81 minutes.

Simulator settings
------------------

The settling run uses the gear method with ``chgtol`` tightened to 1e-17. With trap and the
default tolerance, ngspice lets the step grow to the 10 ps limit into the PFD's femtofarad
edges and then stops with "timestep too small", at a time that moves with any change to the
deck. Trap with ``chgtol=1e-17`` still stopped once at ff_hot after 46 ns. The settling run has
no ring, so gear's damping costs nothing there. The VCO fit and the transistor run keep trap. Every run starts from power-up (``uic``)
with vctrl and the top of C1 preset. The operating point of the PFD latches and the bias loop
did not converge at any corner once the PFD drivers were sized for the pump, and that of a ring
is its metastable point, so the transistor run and the VCO fit also kick one ring node. The
settling run's first reference edge comes at 2.5 ns, after the bias has come up.
