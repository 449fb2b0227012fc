Design review
=============

The plan was reviewed before design by reviewers who had no part in it, working concrete
cases by hand. A second reading of the plan added cases R1 to R5. Each row gives the failing
case, its severity, the fix, and the test or run that covers it. The last column says plainly
whether that test exists yet.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The filter was sized without the pump's 1/2π. With 14.9 pF, 0.42 pF and 5.1 kΩ at
       20 µA the loop crosses at 2.55 MHz with 47° of margin, and the 100 ps step has not
       settled by 450 ns.
     - high
     - Ctot = 6·Icp·|Kvco|/(2π·N·ωc²) with Icp = 100 µA, the zero at fc/6 and the pole at
       6·fc. The filter is sized from the Kvco measured on the VCO bench.
     - Exists at tt: the loop bench settles within its run (lock_typical). Bandwidth and
       phase margin rows come with the model.
   * - 2
     - With tails from a fixed DAC current, dnop sits at one voltage for each code while
       vctrl spans 0.2 to 0.5 V, and the mirror devices' Vds differ by up to 0.15 V, which
       gives 7 to 14 % mismatch through DIBL.
     - high
     - Symmetric-load mirror whose bias bp comes from a half-branch replica and an amplifier
       that hold the replica node bp2 at vctrl.
     - Exists: the pump bench prints dnop − vctrl and the nominal UP/DN mismatch over vctrl
       (make pump). The mismatch run over 8 seeds comes with the pump row.
   * - 3
     - Band search decides at mid vctrl but the bands were sized to the window's edges, so
       at ss with N = 18 band 0 counts 134 against 144 and calibration fails.
     - high
     - The bank is sized from the measured corner spread so that 3.5 and 4.5 GHz lie within
       half a band step of mid vctrl at every corner. An edge band is kept when the target
       lies between its 0.25 V and 0.45 V counts.
     - Exists: the VCO bench prints the mid-vctrl reach of bands 0 and 15 at every corner.
       The cold-start rows come with the model and controller.
   * - 4
     - At vctrl = 0.2 V the UP tail node swings by about 0.2 V as the current steers, and
       about 0.2 fC a cycle reaches vctrl, which is 12.7 ps of static error at 15.8 µA.
     - high
     - The off-side drains of both halves sit on a node that a buffer holds at vctrl.
     - Exists: the pump bench prints the net charge a cycle at vctrl 0.2 and 0.5 V (make
       pump). The static phase error is held at tt by the loop bench, and at the other
       corners when their presets are done.
   * - 5
     - The static-error budget took the added reset delay as t_on. With kit flip-flops the
       whole overlap is 120 to 136 ps, and the error adds to about 14 ps.
     - high
     - t_on is the whole overlap, held at or below 100 ps at ss_cold by a hand-built PFD.
     - Exists: the PFD bench prints t_on into the pump's gate load, held by the pfd_overlap
       row of this project at every corner. make phase-error comes later.
   * - 6
     - The gain count of ±2 in 36 at ss gave ±5.5 % and put the bandwidth budget over 25 %,
       and the code for N = 18 at 1.5 GHz/V passed 63.
     - high
     - 128-cycle gain windows, nominal code 36 of 63.
     - Not built yet: the model bench and the logic bench.
   * - 7
     - The model comparison started from preset voltages, and each millivolt of preset
       error adds about 4.6 ps of phase error.
     - medium
     - The model starts from the state measured in the transistor run at its first full
       reference cycle.
     - Not built yet: model_agreement on the loop bench.
   * - 8
     - A stopped reference freezes the count windows with lock high while vctrl runs to the
       rail.
     - medium
     - A watchdog on cnt_clk clears lock and sets lol after 2·N counts with no reference
       edge.
     - Not built yet: the logic bench.
   * - 9
     - The CI estimate left out the fault reruns and put the loop bench near the 30-minute
       limit.
     - medium
     - A short whole-loop run at tt was timed before choosing the loop bench's form.
     - Exists: the timing and the chosen form are recorded in the loop bench notes.

Cases from the second reading
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The DN mirror output copies only the diode's gate. At high vctrl the diode carries a
       small part of Icp and the bp device the rest, so DN delivers a fraction of what UP
       sinks.
     - high
     - The output copies both load devices. The bp copy's gate goes to bp while DN is on
       and to vdd while it is off, with the MUX's timing.
     - Exists: the pump bench's DC sweep at vctrl 0.2 and 0.5 V (make pump). CI runs it at
       every corner for the stretch mismatch row and prints the currents, but no binding row
       reads them yet.
   * - R2
     - No transistor bench checks divide-by-7 or divide-by-8, or the divider at band-search
       frequencies, so a wrong decode passes every row.
     - high
     - A divider bench runs each div_sel at its lock frequency and every div_sel at 6.5 GHz,
       and holds the exact count as a binding row of this project.
     - Exists: the div bench and the divider_count row of this project, at every corner.
   * - R3
     - If cnt_clk stops, the done flag never returns, so lock stays high or calibration
       hangs without cal_fail.
     - high
     - A time-out on the done flag in the clk_ref domain sets cal_fail during calibration
       and otherwise clears lock and sets lol.
     - Not built yet: the controller and its logic bench.
   * - R4
     - Writing a new N during or after calibration keeps the old band and pump current.
     - high
     - An accepted write that changes div_sel clears lock, aborts a running calibration and
       starts a new one, unless override is set.
     - Not built yet: the controller and its logic bench.
   * - R5
     - Static phase error and spur are checked at one vctrl, while chips may lock anywhere
       from 0.24 to 0.46 V.
     - medium
     - The spur bench runs at 0.24 and 0.46 V and reports the worse. The loop bench's
       preset band is chosen so that it locks near the end with the larger pump mismatch.
     - Not built yet: the spur bench and the corner presets of the loop bench.
