Controller flow
===============

The controller (``rtl/pll_ctrl.sv``) goes through the stock OpenROAD-flow-scripts flow for
ASAP7 that is installed on the machine (``$FLOW_HOME``, ``/opt/orfs/flow``). Yosys reads the
SystemVerilog with its built-in ``read_slang`` and maps it, and OpenROAD then does the
floorplan, placement, clock tree, global and detailed routing, fill and the final extraction.
Our side of it is small: a design configuration, the SDC and two Tcl scripts in ``flow/``,
and ``benches/flow.py``, which runs the flow, times the routed design at each corner and
prints the figures. The flow writes everything under ``build/`` and none of it is committed.

Running it
----------

``make flow`` runs ``signoff sim signoff/maklink.toml flow --corner tt``, and CI runs the same
bench once in ``signoff run`` and once more for its planted fault. The bench starts from an
empty work folder every time, so a stale result can never stand in for a step that did not
run. Each step gets 4 threads, or ``MAKLINK_FLOW_CORES`` of them (we used 2 while
developing). The bench prints:

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - figure
     - meaning
   * - ``setup_slack_ns``, ``hold_slack_ns``
     - worst setup and hold slack of the routed design, printed first for the slow corner and
       then for the fast corner, over every path group (recovery and removal included)
   * - ``violations``
     - violations left by the detailed router (``detailedroute__route__drc_errors``)
   * - ``area_um2``, ``cell_count``
     - standard-cell area and count of the final design, taps and ties included and fill
       left out
   * - ``cpu_s``, ``wall_s``
     - CPU time of the flow and the timing runs, and wall time

The rows ``logic_setup_slack`` and ``logic_hold_slack`` hold every printed slack at 0 or
above, and ``logic_routing`` holds the violations at 0. A step that fails, a report that is
missing or a line that can't be read stops the bench with exit code 2, and the figure that
it could not read is not printed.

Corners
-------

The platform has three Liberty corners, and we use its two extremes:

.. list-table::
   :header-rows: 1

   * - corner
     - Liberty
     - supply
     - temperature
   * - slow
     - WC (SS)
     - 0.63 V
     - 100 °C
   * - fast
     - BC (FF)
     - 0.77 V
     - 0 °C

Synthesis maps at the slow corner (``CORNER = WC``), since the platform's default would be
the fast one. ``CORNERS = slow fast`` loads both Liberty sets into every OpenROAD step, so
the repairs after synthesis (floorplan, placement, clock tree and global route) fix setup at
the slow corner and hold at the fast corner together, with a margin of 10 ps for setup and
20 ps for hold. Note that the kit has no Liberty at 125 °C or −40 °C, so the specification's
temperature ends are not timed. The supply corners are ±10 %, which covers the ±5 % of the
specification.

The flow's own reports time both corners in one session, so the bench does not take its
slack from them. ``flow/corner_timing.tcl`` runs once for each corner in a fresh OpenROAD
session. It loads only that corner's Liberty files (the platform's ``WC_NLDM_LIB_FILES`` or
``BC_NLDM_LIB_FILES``), then ``6_final.odb``, the SPEF that the flow's final step extracted
with OpenRCX and the platform's rules (ASAP7 has one RC set, used at both corners), and our
SDC with the clock tree marked as built. ``check_setup`` must come back clean: an
unconstrained endpoint, an unclocked register, a loop or a register on two clocks stops the
bench. The script then prints the worst setup and hold slack, and keeps the three worst
paths of each group in ``timing_slow.log`` and ``timing_fast.log`` in the run folder.

Cells
-----

The cnt_clk logic does not meet 300 ps at the slow corner in RVT cells alone, so the flow
offers SLVT cells as well (``ASAP7_USE_VT = RVT SLVT``). Synthesis maps with both, and the
repair's VT swap moves critical cells to SLVT. The window counter was also split into 4-bit
nibbles with registered carries, because a 12-bit carry does not fit the cycle even in SLVT
(failure note "Controller flow: the window counter missed 300 ps at the slow corner").

Constraints
-----------

``flow/pll_ctrl.sdc`` is in ps and fF, the units of the ASAP7 Liberty. Synthesis, the flow
and the corner timing all read the same file.

.. list-table::
   :header-rows: 1

   * - clock
     - period
     - source
   * - clk_ref
     - 4000 ps
     - the 250 MHz reference
   * - cnt_clk
     - 300 ps
     - VCO/2, planned for a 6.5 GHz VCO at band 8 and ff_cold with 20 % margin

ORFS hands the first period in the SDC to ABC, so cnt_clk is created first. The flow reads
the SDC again once the clock tree is built (``POST_CTS_TCL``, with the stock CTS repair
switched off), and the timing repair of the CTS step runs after that, on propagated clocks.
The bus inputs (addr, wdata, write) and every output are timed against clk_ref with 800 ps
outside the block for setup and 0 for hold, counted from the mean clock arrival at the
registers (``at_mean_arrival`` of the sign-off tool's SDC helper), so the insertion delay of
the tree is not charged to the ports. Inputs are driven by a BUFx2 and outputs carry 2 fF.
Every cell and net delay is derated by 5 %, early and late.

The two clocks are asynchronous, and each crossing gets a setup bound counted from the
launching clock pin (``set_max_delay -ignore_clock_latency``) and no hold check:

.. list-table::
   :header-rows: 1
   :widths: 35 15 50

   * - crossing
     - bound
     - why
   * - count_en, ref_toggle, wd_ack, div_sel into the first flop of their synchronisers on
       cnt_clk
     - 300 ps
     - one period of the faster clock, so that the wire adds at most one cycle to the
       synchroniser
   * - en_delay (the done flag) and wd_req into the first flop of their synchronisers on
       clk_ref
     - 300 ps
     - as above
   * - count[11:0] into meas_count on clk_ref
     - 4000 ps
     - qualified by the done flag, see below
   * - wd_req to the lock output
     - 4000 ps
     - the watchdog clears lock without clk_ref, and the reader samples lock on clk_ref
   * - rst_n into the reset synchronisers of both domains
     - 300 ps
     - asserted at any time, released through two flops in each domain

The count is the one multi-bit crossing, and it is safe because clk_ref reads it only when
it can't move. At the end of a window, clk_ref clears count_en. The count takes its last
step on the cnt_clk edge where en_sync falls, and en_delay falls one cnt_clk cycle later.
The done flag then needs two clk_ref edges to pass en_ack_meta and en_ack_sync, and the
CLOSE phase loads meas_count on the next edge after it reads en_ack_sync low. The count has
therefore been still for at least two clk_ref periods plus one cnt_clk period (8.3 ns) when
it is loaded. A bound of one clk_ref period still leaves more than 4 ns in hand, and it
keeps the twelve bits within one period of each other.

Results
-------

The figures below come from ``MAKLINK_FLOW_CORES=2 signoff sim signoff/maklink.toml flow
--corner tt`` on revision d705d97, with 2 threads a step. Slack is read from the routed
layout with the flow's OpenRCX parasitics, one Liberty corner at a time, as described above.

.. list-table::
   :header-rows: 1

   * - figure
     - slow corner
     - fast corner
   * - worst setup slack
     - 21.2 ps (count[9] to count[11], cnt_clk)
     - 143.0 ps
   * - worst hold slack
     - 54.6 ps
     - 21.1 ps (en_ack_meta to en_ack_sync, clk_ref)

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - violations left by the detailed router
     - 0
   * - standard-cell area
     - 261.80 µm²
   * - standard cells (taps and ties included, fill left out)
     - 2282
   * - CPU time of the bench
     - 742 s (12.4 CPU-minutes)
   * - wall time of the bench
     - 517.5 s (8.6 minutes)

The next worst setup path at the slow corner is the watchdog (div_sync[0] to wd_count[0],
22.1 ps). Detailed routing takes 3:44 of the run's wall time and 400 of its CPU-seconds, and
every OpenROAD step spends about 8 s reading the 20 Liberty files of two corners and two VTs
(failure note "Controller flow: detailed routing took half the run"). CI runs each step on
4 threads to keep the bench under 8 minutes of wall time. We have not timed that here, since
development runs were held to 2 threads.

Planted fault
-------------

``signoff/faults/fault_flow_fast_corner_only.patch`` sets ``CORNERS = fast``, so every repair
after synthesis sees the fast Liberty set alone. The bench still times both corners.

A run of the bench on a copy of revision c87cf61 with the patch applied (``MAKLINK_FLOW_CORES=2
python3 benches/flow.py``) gave these figures:

.. list-table::
   :header-rows: 1

   * - figure
     - slow corner
     - fast corner
   * - worst setup slack
     - −128.7 ps (wd_count[5] to wd_count[0], cnt_clk)
     - 84.6 ps
   * - worst hold slack
     - 43.8 ps
     - 21.9 ps

It routed with 0 violations in 5:42 of wall time and 519 CPU-seconds, so the fault fails
``logic_setup_slack`` by its slack and not by a time-out. The slow-corner repair is what
closes the watchdog and the counter, and the fast corner alone never asks for it.
