Controller
==========

``rtl/pll_ctrl.sv`` brings the loop up after reset and then watches it. It runs on clk_ref
(250 MHz) with an asynchronous-assert, synchronous-release reset. Its fast logic is a 12-bit
counter on cnt_clk (VCO/2) and the reference watchdog. The clk_ref side opens and closes the counter's
window, and it reads the count only after the counter's done flag has come back through a
two-flop synchroniser, so the 12-bit value is stable when it crosses. The same counter serves
the band search, the gain measurement and lock detection.

The counter steps in three 4-bit nibbles. Each nibble's carry in is a flop that was set one
count earlier (the low nibble about to read 15, the low byte about to read 255), so no carry
runs through more than four bits in one 300 ps cycle. The count equals that of a plain 12-bit
incrementer at every edge. The layout and its timing are in the controller flow notes
(``doc/flow.rst``).

At lock cnt_clk runs at N·fref/2, so a window of W reference cycles counts W·N/2. The
controller compares every count with that target, which keeps all its decisions in whole
counts and independent of the reference frequency.

Calibration sequence
--------------------

After reset release the controller starts a calibration by itself. It forces vctrl to the mid
tap (vforce = 2) with the pump open (cp_en low) from reset onwards, and then:

1. waits 16 cycles for the bias, with the VCO's start input held high,
2. searches the band at mid vctrl, four successive-approximation counts and one neighbour count,
3. forces 0.25 V and then 0.45 V and counts 128 cycles at each after 16 cycles of settling,
4. divides for the trim code (16 cycles, with vctrl back at mid),
5. releases vctrl, closes the pump and counts 32-cycle windows until two in a row are on target.

Every count has some overhead beyond its window: the window opens a few cnt_clk cycles after
the request, and the done flag needs two clk_ref edges to come back. The table gives the
cycles of the RTL next to the plan. The RTL figures come from a run of
``maklink.cosim.cold_start`` at N = 16 on the model's tt corner, which locked after the same
2.258 µs as ``cold_start_n16`` in the logic bench run listed under Results.

.. list-table::
   :header-rows: 1

   * - step
     - planned cycles
     - RTL cycles
   * - reset synchroniser
     - 
     - 2
   * - bias wait
     - 16
     - 16
   * - band search, 5 × (4 settle + 16 count)
     - 100
     - 5 × 24 = 120
   * - gain, 2 × (16 settle + 128 count)
     - 288
     - 2 × 148 = 296
   * - trim division
     - 16
     - 17
   * - pull-in and two lock windows of 32
     - ≤ 80 + 64
     - 113 (phase within 20 ps after 66)
   * - total to the lock flag
     - ≤ 564 (2.26 µs, quoted as 2.3 µs)
     - 564 (2.26 µs)

The specification's limit is 3 µs from reset release to lock, which the model bench checks
at every corner and N through ``maklink.cosim.cold_start``.

Band search
-----------

Band 0 has the least capacitance and runs fastest. The search decides at mid vctrl with
16-cycle windows, where the target is 8·N counts (112, 128 or 144). It starts from band 8
and works down from the MSB. For each trial bit it counts, and a count above the target means
that the VCO is still fast, so the bit stays set and more capacitance is kept. After four
trials the target lies between the result r (count above) and r + 1 (count at or below).

Bisection can leave the lock point up to a whole band step away from mid vctrl, so a fifth
count measures whichever of r and r + 1 the search did not, and the controller keeps the one
whose count is nearer the target (r on a tie).

Here is the search at N = 16 (target 128) on the model's tt corner, with the counts that its
mid-vctrl frequencies give. The cold start in the bench chose band 7 as well.

.. list-table::
   :header-rows: 1

   * - count
     - band
     - count at mid vctrl
     - decision
   * - 1
     - 8 (1000)
     - 119.2
     - slow, bit 3 cleared
   * - 2
     - 4 (0100)
     - 151.3
     - fast, bit 2 kept
   * - 3
     - 6 (0110)
     - 133.5
     - fast, bit 1 kept
   * - 4
     - 7 (0111)
     - 126.0
     - slow, bit 0 cleared, so r = 6
   * - 5
     - 6
     - 133.5
     - 5.5 above the target against 2.0 below for band 7, so band 7 is kept

Bisection alone would have stopped on band 6, whose lock point is further from mid vctrl.

Two cases need the gain counts as well. When the search ends on band 15 and that band is
still fast at mid vctrl, or on band 0 and it is still slow, the target lies beyond the band's
mid-vctrl count. The band is kept when the target (64·N over 128 cycles) lies between its
0.45 V and 0.25 V counts, because the loop can then lock inside the force range. Otherwise
calibration fails. No fifth count is made when the search ends on band 15 with the VCO still
fast, since band 14 is then farther from the target.

Trim
----

The pump current sets the loop bandwidth together with the VCO gain, so we trim the code
against the gain that we measure. The difference of the two 128-cycle counts is::

    abs(dcount) = abs(Kvco) * 0.2 V * 128 / (2 * fref) * vdd / 0.7

(the taps follow the supply), and the trim code is::

    icp = round(A * N / abs(dcount))

computed by a 16-step restoring divider as floor((A·N + floor(abs(dcount)/2)) / abs(dcount)),
which rounds halves up. A is the RTL parameter ``TRIM_A``. Its default of 285 follows from
the design point: 36 units at abs(Kvco) = 2.47 GHz/V and N = 16 give abs(dcount) = 126.5,
and 36 · 126.5 / 16 = 285. The code is proportional to N/abs(Kvco), which is what holds
Icp·abs(Kvco)/N and so the crossover frequency. The taps scale with vdd and the pump's
reference current with vdd/Rref, so a supply error cancels between the two.

On the model's tt corner the cold starts gave codes 37, 39 and 41 for N = 14, 16 and 18, and
the model puts the crossover at 12.50, 11.87 and 12.04 MHz with them. The codes that would
give exactly 12.5 MHz correspond to A = 283, 300 and 299, so the tt corner alone would ask
for about 294. We keep 285 until the model bench has run at every corner. Every trimmed
bandwidth is a model figure, from ``maklink.model.loop_figures`` on the tt corner model.

The count difference is good to ±2 counts, which is about ±2.6 % at 1.5 GHz/V (abs(dcount)
near 77 at 0.7 V).

Lock and loss of lock
---------------------

After the release, windows of 32 reference cycles run back to back (with about four cycles
between them for the done flag). Lock is declared after two consecutive windows whose count
is 16·N ± 1. In lock a window that is off by more than 2 clears lock and sets the sticky lol
flag. With relock_en set the controller then starts a new calibration, and with it clear the
loop keeps running on its band and code with lock low until software starts a calibration.
A window that is off by exactly 2 neither drops nor confirms lock.

Note that the windows are counted in reference cycles, so a loop that follows the reference
always counts 16·N. A reference frequency step shows only as the phase that the loop slips
while it settles. On the model's design-point corner, a 10 % step at N = 16 slipped about 2 counts, right at the
threshold, so whether it was caught depended on where it fell in the window (see the failure
note "Controller bench: a 10 % reference step did not always lose lock"). A step that the
band cannot follow is always caught.

If lock is not reached within 500 cycles (2 µs) of the release, calibration fails.

Watchdog
--------

A stopped reference freezes every clk_ref window, and lock would stay high while vctrl runs
to a rail. The clk_ref side toggles a bit every cycle, and the watchdog on cnt_clk counts
cnt_clk cycles since the last toggle it saw. After 2·N counts with no toggle (four reference
periods) it raises a request. The request gates the lock output at once, because clk_ref may
not be running to clear it. When clk_ref comes back, the request crosses into the clk_ref
domain with a full handshake, which clears lock, sets lol and, with relock_en set,
recalibrates. If the reference stops during a calibration the counts taken across the gap
are wrong, so the calibration starts again.

Counter time-out (R3)
---------------------

If cnt_clk stops, the done flag never returns. Each window must see the flag rise while it is
open and fall within 8 clk_ref cycles of closing. Otherwise the window times out. During a
calibration the time-out sets cal_fail, and in lock it clears lock and sets lol (and
recalibrates when relock_en is set).

A window also times out when the done flag of an earlier window is still high 8 cycles after
the new one was due to open. That flag is left behind when cnt_clk stops while a window is
open, and without this rule the next window would wait for it for ever.

Ring latched at power-up (R12)
------------------------------

The VCO's eight main stages also form a latch, and the ring can wake up with both halves in
phase and never run (see the start-up notes, ``doc/startup.rst``). The controller drives the
VCO's start input, which breaks that state while it is high. start is high in reset and in
BIAS, and it falls one clk_ref cycle after SEARCH begins, three cycles (12 ns) before the
first window opens. The start-up bench sees the ring running within 0.40 ns of the release at
every corner.

If a window of the band search times out, the controller goes back through BIAS once, with
start high again for the 16 cycles, and searches from band 8 again. The status bit retry is
set. A second time-out of the same calibration sets cal_fail. The retry is allowed again after
reset, cal_start, a change of N and a relock from TRACK. Time-outs outside the band search
fail the calibration at once, because cnt_clk has run by then.

Changing N (R4)
---------------

A write to the div register that changes div_sel clears lock, aborts a running calibration and
starts a new one, because the band and code depend on N. With override set the new div_sel
is applied and nothing else happens. The lock windows then count against the new N, so lock
drops by the normal loss-of-lock rule when the loop cannot follow.

Calibration failures
--------------------

cal_fail is set, with cal_done, in these cases. The controller then holds vctrl at mid with
the pump open until software starts a new calibration.

.. list-table::
   :header-rows: 1

   * - case
     - detected
   * - target beyond band 0 or band 15
     - after the gain counts, on an edge band whose 0.25 V and 0.45 V counts do not span 64·N
   * - abs(dcount) < 8
     - after the gain counts
   * - trim code above 63
     - after the division
   * - no lock 2 µs after the release
     - in the lock windows
   * - cnt_clk stopped (R3)
     - at any count of the calibration, and in the band search at its second time-out (R12)

Override
--------

With override set, a calibration (after reset, cal_start or a loss of lock with relock_en)
skips the search and the trim. It waits for the bias, releases vctrl and looks for lock with
the band and icp registers as written. Writes to band and icp take effect only while override
is set and no search or trim is running.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - function
   * - clk_ref
     - in
     - reference clock, 250 MHz
   * - rst_n
     - in
     - reset, asserted low, asynchronous assert and synchronous release (two clk_ref and two
       cnt_clk edges)
   * - cnt_clk
     - in
     - VCO/2 from the TSPC stage, up to 3.25 GHz during the band search
   * - addr[2:0], wdata[7:0], write
     - in
     - register bus, sampled at the rising edge of clk_ref
   * - rdata[7:0]
     - out
     - register read data, registered one cycle after addr
   * - band[3:0]
     - out
     - VCO band, 0 fastest
   * - icp[5:0]
     - out
     - pump current code, unit Icp/36
   * - div_sel[1:0]
     - out
     - 0, 1, 2 select N = 14, 16, 18
   * - cp_en
     - out
     - low opens both pump outputs
   * - vforce[1:0]
     - out
     - 0 releases vctrl, 1, 2, 3 force the 0.25, 0.35, 0.45 V taps (× vdd/0.7)
   * - dcc_en
     - out
     - low holds the DCC trim at mid-range
   * - lock
     - out
     - lock flag, also status bit 0, gated low at once by the watchdog
   * - start
     - out
     - VCO start-up, high in reset and in BIAS

The analog outputs come straight from clk_ref flops. The lock output is the AND of a clk_ref
flop and the watchdog's cnt_clk flop.

Registers
---------

The bus is synchronous on clk_ref. A write takes effect at the rising edge where write is
high, and rdata shows the register at addr one cycle later. The register block leaves reset
two clk_ref cycles after rst_n rises, and writes before then are lost.

.. list-table::
   :header-rows: 1

   * - address
     - register
     - bits
     - reset
     - access
   * - 0
     - ctrl
     - 0 cal_start, 1 relock_en, 2 dcc_en, 3 override
     - 0x06
     - cal_start starts a calibration and reads 0, the others read and write
   * - 1
     - div
     - 1:0 div_sel
     - 0x01
     - read and write, a write of 3 is taken as 1 (N = 16)
   * - 2
     - band
     - 3:0 band
     - 0x08
     - search result, writable with override
   * - 3
     - icp
     - 5:0 icp
     - 0x24 (36)
     - trim result, writable with override
   * - 4
     - status
     - 0 lock, 1 lol, 2 cal_done, 3 cal_fail, 4 busy, 5 retry
     - 0x10
     - read, writing 1 to bit 1 clears lol
   * - 5
     - gain low
     - 7:0 of abs(dcount)
     - 0x00
     - read only
   * - 6
     - gain high
     - 3:0 = 11:8 of abs(dcount)
     - 0x00
     - read only

busy is high from the start of a calibration until lock or failure, so it reads 1 at once
after reset. cal_done is set at the end of a calibration, whether it locked or failed. retry
is set when the band search went back through BIAS after a time-out, and stays set through
the rest of that calibration, also after lock.

Verification
------------

``benches/logic.py`` (bench ``logic``, run by ``signoff sim signoff/maklink.toml logic
--corner tt``) builds the RTL in Icarus and runs the cocotb cases in
``tests/logic/logic_cases.py``. ``maklink/cosim.py`` closes the loop: at each reference
period it drives the clk_ref edge, reads the controller's outputs, advances
``maklink.model.Plant`` by one period and toggles cnt_clk at the edge times the plant returns,
on a 1 ps timescale. The plant is built from ``tests/cases/plant_tt.json``, which the model
bench writes from its tt run. The bench prints ``failures`` with the name of each failing
case, and ``unknown_outputs`` from the reset test in ``tests/logic/reset_cases.py``, which
samples every output bit each 100 ps from the first picosecond of reset until 40 cycles after
its release, with all inputs driven and cnt_clk running.

The harness holds cnt_clk still while start is high, as the held ring does, so cnt_clk first
runs in SEARCH. For the latched-ring cases it also keeps cnt_clk still until start has fallen
a given number of times (``Loop.ring_frees_after``).

The cold-start cases check lock within 3 µs, a settled phase error within 20 ps, the band
against the nearest band of the model at mid vctrl (within 2 counts), abs(dcount) against the
model's tap frequencies (within 2.5 counts) and the code against round(A·N/abs(dcount)).

Results
-------

These come from ``signoff sim signoff/maklink.toml logic --corner tt`` on revision ff8501f,
with the model's tt corner as the plant (model figures). It ran 27 cases and printed
``failures = 0`` and ``unknown_outputs = 0``, in 28.7 CPU-seconds. The cold-start figures
below are the same as those of the 25 cases before the start output was added. The slow and fast cases
move the tt corner with ``CornerModel.moved``. The slow end (0.73 of the bank frequency, 0.86
of the tuning) is the spread that the model bench measured at ss_hot, and the fast end (1.28
of the bank frequency, 1.07 of the tuning) the spread that it measured at ff_cold.

.. list-table::
   :header-rows: 1

   * - cold start
     - band
     - icp
     - abs(dcount)
     - lock time (µs)
   * - cold_start_n14
     - 9
     - 37
     - 107
     - 2.266
   * - cold_start_n16
     - 7
     - 39
     - 116
     - 2.258
   * - cold_start_n18
     - 5
     - 41
     - 126
     - 2.266
   * - cold_start_n14_slow
     - 4
     - 48
     - 83
     - 2.266
   * - cold_start_n16_slow
     - 2
     - 51
     - 89
     - 2.258
   * - cold_start_n18_slow
     - 0
     - 56
     - 92
     - 2.266
   * - cold_start_n14_fast
     - 15
     - 35
     - 115
     - 2.266
   * - cold_start_n16_fast
     - 11
     - 34
     - 134
     - 2.258
   * - cold_start_n18_fast
     - 9
     - 35
     - 146
     - 2.266
   * - edge_band_0_kept (N = 18)
     - 0
     - 50
     - 103
     - 2.266
   * - edge_band_15_kept (N = 14)
     - 15
     - 36
     - 112
     - 2.170

Every other case passed as well:

.. list-table::
   :header-rows: 1

   * - case
     - what it checks
   * - target_beyond_band_0, target_beyond_band_15
     - the bank moved so that band 0 at 0.25 V (N = 18) or band 15 at 0.45 V (N = 14) misses
       the target by 10 %: cal_fail and cal_done, no lock flag at any time
   * - gain_too_small
     - the tuning cut to 0.03 of tt: abs(dcount) = 4, cal_fail
   * - trim_past_63
     - the tuning cut so that A·N/abs(dcount) is near 80 at N = 18: abs(dcount) = 65, cal_fail
   * - reference_step_relock
     - the reference steps 5 % beyond what the locked band reaches at vctrl = 0: lock drops,
       lol is set, a new calibration runs and locks, and writing 1 clears lol
   * - reference_step_no_relock
     - the same with relock_en clear: lock stays low for 600 periods, no calibration runs,
       lol stays set and writing 0 does not clear it
   * - cnt_clk_stops_in_calibration
     - cnt_clk stops during the band search: one retry through BIAS (retry set, start
       released twice), then cal_fail within 140 periods
   * - ring_freed_by_retry
     - the ring stays latched through the first start pulse and runs after the second: one
       retry, both start pulses at least the 16 cycles of BIAS with vctrl forced to mid and the
       pump open, then lock on the nearest band with cal_fail clear and retry set
   * - ring_never_starts
     - the ring never runs: cal_fail, cal_done and retry set within 200 periods, busy clear,
       exactly two start pulses and start low afterwards
   * - cnt_clk_stops_in_lock
     - cnt_clk stops in lock: lock drops, lol is set, cal_fail stays clear
   * - div_write_in_calibration
     - div_sel 1 to 2 during the search: the search starts again and locks at N = 18
   * - div_write_in_lock
     - div_sel 1 to 0 in lock: lock drops at once, the loop relocks at N = 14, lol stays clear
   * - div_write_with_override
     - override set, div_sel 1 to 2: no calibration for 150 periods, band and icp unchanged
   * - reference_stops_in_lock
     - the reference stops for 30 periods: lock is low within 6 periods and stays low, lol is
       read once the reference is back
   * - registers
     - reset values, write and read-back, band and icp writes refused without override, div 3
       read back as 1, gain read-only, status bits other than lol unwritable
   * - harness_edges
     - the controller sees exactly the cnt_clk edges that the plant returned over 600 periods

With ``signoff/faults/fault_band_search_sign.patch`` applied in a copy of the project, which
turns the search's comparison round, the same command printed ``failures = 20`` of 25 cases,
and every cold start ended with cal_fail on band 1 or band 15. On revision dd3f0a2 it printed
``failures = 21`` of 27.
