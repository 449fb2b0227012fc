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
run. It runs the flow up to the final report, which writes ``6_final.odb`` and the SPEF, and
does not stream the GDS, which nothing here reads.

Each step gets every core of the machine, or ``MAKLINK_FLOW_CORES`` of them (we used 2 while
developing). In a whole run signoff starts the flow after most of the simulations, and
detailed routing, the longest step, scales with the threads it gets. The thread count does not
change the layout. The bench at 2 threads wrote the same ``6_final.odb``, byte for byte, as
the whole run of c381db4 at 4 threads (see "Run time" below).

Every OpenROAD step reads all 20 Liberty files again (two corners, two VTs), and 16 of them
are gzipped in the platform. The bench writes its own copies into ``liberty/`` in its run
folder, unpacked and without their ``internal_power`` groups, and the flow reads those in the
platform's order. Those tables are more than half of the text, and no step of the flow reads
them, because the flow does not recover power (``RECOVER_POWER`` is 0). The leakage groups
stay. In a first try that left them out as well, the floorplan's timing repair took other
steps at once, so some step reads them. In four alternating pairs of OpenROAD sessions that
only read the 20 files, the copies took 5.4 s of CPU on average and the platform's files
12.1 s. The power figures of the flow's own final report change, and nothing here reads them.
The corner timing reads the platform's files.

The bench prints:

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
--corner tt`` on revision c8505b9, with 2 threads a step. The whole run of c381db4 and the
earlier bench on revision d705d97 gave the same figures. Slack is read from the routed layout
with the flow's OpenRCX parasitics, one Liberty corner at a time, as described above.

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

The next worst setup path at the slow corner is the watchdog (div_sync[0] to wd_count[0],
22.1 ps).

The controller then gained its start output and the retry of a search that times out on
cnt_clk. The flow bench of the whole run of b7e8b2a, on every thread of the machine, routed that
RTL with 0 violations into 2236 cells and 256.74 µm², with setup slack of 20.6 ps (slow) and
142.1 ps (fast) and hold slack of 44.1 ps (slow) and 20.5 ps (fast). It took 10.2 CPU-minutes
and 297 s of wall time.

Run time
--------

The table gives four runs of the bench. The first is the flow bench of the whole run of
c381db4, on 4 threads beside the other jobs of that run. The others ran one after the other on
2 threads, with other simulations on the machine (load average 4 to 7 on 8 cores), each with
``MAKLINK_FLOW_CORES=2 signoff sim signoff/maklink.toml flow --corner tt``. They are the
earlier bench on a copy of revision 7c9d155, the bench of revision 91f94cc with plain Liberty
copies, both corners timed at once and no GDS, and the present bench of revision c8505b9,
whose copies also leave out the internal power.

.. list-table::
   :header-rows: 1

   * - run
     - threads
     - wall time
     - CPU time
     - detailed routing
     - global routing
     - other steps
   * - whole run, c381db4
     - 4
     - 421.2 s
     - 713.2 s
     - 129 s
     - 32 s
     - 200 s
   * - earlier bench, 7c9d155
     - 2
     - 617.6 s
     - 827.6 s
     - 271 s
     - 57 s
     - 223 s
   * - 91f94cc
     - 2
     - 570.6 s
     - 811.0 s
     - 248 s
     - 64 s
     - 203 s
   * - present bench, c8505b9
     - 2
     - 393.1 s
     - 604.2 s
     - 197 s
     - 43 s
     - 104 s

The step times are those that the flow's log gives for each step. All four runs routed the
same design. The log also gives the SHA-1 of each step's database, and every one was the same
in the four runs, up to ``6_final.odb``. The SPEF differed only in its date line, and every
printed figure was the same. The other steps took half their earlier time, which is the
Liberty copies, since each of those 14 steps is mostly reading them. The corner timing took
7 s with both corners at once instead of 13 s, and the GDS stream (3.2 s of KLayout and its
tech files) is gone. Routing moved between the 2-thread runs with the same threads and the same
result, so part of the gain there is the machine's load, which was lower in the last run.

Detailed routing is now most of the run. In the whole run it took 129 s on 4 threads and 376
CPU-seconds. We could not time 8 threads, since our runs were held to 2. If routing kept
scaling as it did from 2 to 4 threads, 8 threads would bring detailed and global routing to
about 70 s and 20 s, and the bench to about 4 minutes, but beside the other jobs of a whole run
it will get fewer cores than that. We left the router's settings alone. It reached 0
violations in its fourth pass, so its iteration limit never binds, and a route with less
effort would be a different layout.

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

With the patch applied to copies of revisions 91f94cc and c8505b9, ``MAKLINK_FLOW_CORES=2
signoff sim signoff/maklink.toml flow --corner tt`` gave the same four slacks, 0 violations and
2243 cells, and missed ``logic_setup_slack`` at −128.7 ps. It took 448.6 s of wall time and 672
CPU-seconds on 91f94cc and 388.5 s and 628 CPU-seconds on c8505b9. Both runs wrote the
``6_final.odb`` of the fault's rerun in the whole run of c381db4 on 4 threads, byte for byte.
