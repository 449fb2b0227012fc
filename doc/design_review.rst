Design review
=============

The plan was reviewed before design by reviewers who had no part in it, working concrete
cases by hand. A second reading of the plan added cases R1 to R5, and a review of the first
closed loop (every netlist and bench read, and a clean-clone run of the whole CI) added R6 to
R10. R11 came from the DCC bench at ff_cold, and a review of the loop at every corner added R12
to R17. Each row gives the failing case, its severity, the fix, and the test or run that
covers it. The last column says plainly whether that test exists yet.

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
     - Ctot = 6·Icp·\|Kvco\|/(2π·N·ωc²) with Icp = 100 µA, the zero at fc/6 and the pole at
       6·fc. The filter is sized from the Kvco measured on the VCO bench.
     - Exists: the loop bench settles within its run at every corner (lock), and the model
       bench holds loop_bandwidth and phase_margin for each N at every corner.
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
     - Exists: the VCO bench prints the mid-vctrl reach of bands 0 and 15 at every corner,
       the model bench runs the cold start through the controller RTL for each N at every
       corner (cold_start_lock), and the logic bench keeps band 0 at N = 18 and band 15 at
       N = 14 by the edge-band rule.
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
     - Exists: the model bench prints the trim code and abs(dcount) for each N at every
       corner, and the logic bench has a case whose code would pass 63 (cal_fail).
   * - 7
     - The model comparison started from preset voltages, and each millivolt of preset
       error adds about 4.6 ps of phase error.
     - medium
     - The model starts from the state measured in the transistor run at its first full
       reference cycle.
     - Exists: the loop bench starts the model from the settling run's first full reference
       cycle (model_agreement at every corner).
   * - 8
     - A stopped reference freezes the count windows with lock high while vctrl runs to the
       rail.
     - medium
     - A watchdog on cnt_clk clears lock and sets lol after 2·N counts with no reference
       edge.
     - Exists: the logic bench's stopped-reference case.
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
     - Exists: the logic bench stops cnt_clk in calibration (cal_fail) and in lock (lock
       cleared, lol set).
   * - R4
     - Writing a new N during or after calibration keeps the old band and pump current.
     - high
     - An accepted write that changes div_sel clears lock, aborts a running calibration and
       starts a new one, unless override is set.
     - Exists: the logic bench writes div_sel during calibration and in lock (restart), and
       with override set (no restart).
   * - R5
     - Static phase error and spur are checked at one vctrl, while chips may lock anywhere
       from 0.24 to 0.46 V.
     - medium
     - The spur bench runs at 0.24 and 0.46 V and reports the worse. The loop bench's
       preset band is chosen so that it locks near the end with the larger pump mismatch.
     - Exists: the spur bench runs seeds 1 to 8 at 0.24 and 0.46 V at every corner and
       prints the worse as spur_dbc (the 0.46 V end worst everywhere), the loop bench's
       presets lock each corner near the end of vctrl with the larger pump mismatch (loop
       bench notes), and the pump bench holds the net charge at 0.24 and 0.46 V.

Cases from the review of the first loop
---------------------------------------

Each repair was first shown failing by the shortest run we had, then fixed, and the same run
repeated. The runs are ``signoff sim signoff/maklink.toml BENCH --corner X`` on schematic
netlists.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R6
     - Each DN edge switched bpo (held at vdd) onto bp and dnop onto bp2, so bp rose for the
       whole pulse and the DN copy ran low through the overlap. With the pump driven by the
       transistor PFD at zero phase error, bp rose by 4.6 to 7.2 mV at each DN edge and the
       net charge a cycle was −3.65 ps of Icp at vctrl 0.24 V and −2.66 ps at 0.46 V at tt
       (−2.44 and −0.23 ps at ss_hot). Probing the copy at tt and 0.46 V gave 93 to 95 µA
       through the pulse against 99 µA at DC. The same probe found the replica loop ringing
       (crossover 206 MHz, −19° of margin), which made the net charge change from cycle to
       cycle.
     - high
     - The MUX and the bpo switch take their precharge from reservoirs (about 1 pF behind
       5 kΩ from bp2, 2 pF behind 2.5 kΩ from bp), so bp moves by about 1 mV. The replica
       amplifier has a nulling resistor (10 kΩ with 450 fF), and the offn buffer has a sink.
       MOS capacitors on the tail drains were tried and dropped, because they moved the DN
       timing by 7 ps. The pump bench now has the real PFD, bias block and filter in place of
       ideal sources and the first filter values.
     - Exists: the row pump_net_charge of this project holds the net charge over Icp within
       ±5 ps at 0.24 and 0.46 V at every corner (−2.9 to +1.2 ps), and the loop bench holds
       static_phase_error. The error equation in the pump notes gains the sagging-pulse term.
   * - R7
     - The DN output follows the half-size replica through the MUX, so the random mismatch
       reads near 6 % σ by hand. The pump bench's mismatch run gave a spread of 3.9 to 5.4 %
       over eight seeds and a worst seed of 7.4 to 11.2 % over the corners.
     - high
     - Seed loop in the pump bench. The bias diode and the main tails are four times wider
       and longer (96 fins at l = 160 nm), the replica tail the same (48 fins), and the devices
       that copy ibias are scaled to keep their currents. The replica amplifier has 32-fin
       inputs and an 8-fin, 160 nm mirror. The PMOS mirror stays as it was, because its copy
       is switched at its gates, and growing it slows the DN turn-on and pushes the net
       charge past ±5 ps. upb's PMOS dummies sit on offn, so that they match dnb's pass
       devices in charge as well as in fins.
     - Exists in part: the pump bench (seeds 1 to 8, delvtrand with σ = 10 mV/√nfin on every
       transistor of the pump and the bias block) prints mismatch_pct at every corner, 4.4 to
       7.8 % worst of eight seeds with the resized pump, against the 3 % stretch row. The
       tries toward 3 % are in the failure note "Pump mismatch: sizing tries toward the 3 %
       stretch row". The rest needs the DN copy's switching moved off its gates, a change of
       topology that is not built.
   * - R8
     - The VCO's output buffers trip near 0.35 V against a ring swing centred near 0.25 V,
       so vco_out runs at 41.5 to 44.1 % duty. A ring node alone runs at 47.0 to 49.6 % at
       the middle of its own swing, so a stage tripping at the midpoint would still be off.
     - medium-high
     - A differential first stage on each node pair (a PMOS pair on a1 and b1 with an NMOS
       mirror load and a tail tied on at vss), which switches where the two rings cross. The
       dummy pairs a2 to a4 and b2 to b4 get the same stage, so every phase keeps its load.
     - Exists: the VCO bench prints out and outb duty at every band's 4.5 GHz point with the
       loop's loads (duty_4p5_min_pct and duty_4p5_max_pct), and the DCC bench's case driven
       by the transistor VCO prints vco_duty_pct for the project row duty_vco_driven, at
       every corner (failure notes "VCO output duty below 50 %" and "DCC bench: the
       VCO-driven case").
   * - R9
     - The tail-bias pass device Nbiaspass was read as nearly off at ss_cold (0.22 V of Vgs
       with nbias at 0.45 V), so that nbias would creep for 100 to 200 ns after cp_en. With
       the real DAC at code 36, nbias sits at 0.37 V at ss_cold and settled within 1 mV in
       1.22 ns after cp_en, so the creep did not show (2.6 ns at code 57 in a scratch run).
     - medium
     - A PMOS beside the NMOS makes the pass a transmission gate (0.62 ns at ss_cold). The
       same bench showed bp taking 92 to 194 ns to settle after cp_en, because cp_en low
       pulled bp and its reservoir to vdd. cp_en low now stops only the main tails, the
       replica and its amplifier keep running, and static switches open the precharge paths
       instead. bp settled in 0.45 to 0.71 ns, and with the resized tails of R7 it settles
       in 0.91 to 1.35 ns (nbias 0.70 to 1.22 ns).
     - Exists: the pump bench prints nbias_settle_ns and bp_settle_ns at every corner, and
       fails when either does not settle.
   * - R10
     - The loop bench printed no static error unless every offset of the last ten cycles was
       within 20 ps and the mean moved by under 1 ps over 40 ns. At ss_hot (band 0, 450 ns)
       it printed settle_locked = 0 and no phase_error_ps, with a mean of −7.91 ps that still
       moved by 1.43 ps in ten cycles on the filter zero's slow tail, although the loop was
       in lock.
     - medium
     - The bench always prints the last-window mean and its drift, fits an exponential to
       the last 60 cycles and gives its final value as the static error, runs 1.5 times
       longer when the fit leaves more than 0.5 ps of uncertainty, and judges lock on the
       cycle count and the ±20 ps window. The offsets of the run above are a test case:
       the old test gave no figure and the new one gives −5.46 ps.
     - Exists: lock and static_phase_error at every corner, and the tests of the settling
       measurement.
   * - R11
     - The DCC bench lost its time step at ff_cold in the 70 % range case (4 ps limit,
       8.359 ns, at the output of the kit inverter that drives the DCC), so the duty row had
       no figure at that corner.
     - medium
     - A case that loses its time step is run again from the start at 2 ps, and the bench
       says so. Solver options (gmin, abstol, reltol, itl4, xmu, gear) only moved the failure.
     - Exists: the dcc bench prints every figure at all five corners, and
       fault_dcc_detector_swapped fails duty_cycle at every corner.

Cases from the review of the loop at every corner
-------------------------------------------------

A clean-clone run of the whole CI at 3e9c89f, a reading of every netlist and bench, and short
runs outside the project found R12 to R17. Each was first shown by a run of the form below,
then repaired, and shown again. R16 needed a block of its own, the ring supply regulator, and
its repair was shown on 5c7d86c. The runs are ``signoff sim signoff/maklink.toml BENCH --corner
X`` on schematic netlists with estimated wire loads unless a row says otherwise, and the
revision of each is named.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R12
     - The eight inverters of the VCO form a latch when followed once around, and the
       200/150-fin stages hold the two rings in phase against the 50-fin antiphase latches.
       A deck run by hand at tt (7c9d155, band 4, vctrl 0.35 V, divider and DCC as loads)
       started in phase with no ``uic`` stayed stuck for all 8 ns (a1 = b1 = 30.2 mV, out at
       0.700 V). If a part wakes up there, cnt_clk never runs and the controller can only set
       cal_fail. A 2 ns supply ramp with no initial condition oscillated in the same deck, so
       the review's ramp hang was not reproduced.
     - high
     - A start pin on the VCO. While it is high, a 48-fin NMOS pulls a1 down and a 48-fin
       PMOS pulls b1 up, with matching off devices on the other node. The controller holds
       start high in reset and BIAS, and a search window that times out on cnt_clk goes back
       through BIAS once before cal_fail. The devices slow the ring by 0.15 to 0.42 %.
       ``startup`` (c518505) gives ``failures`` = 0 at all five corners, the worst start
       0.25 to 0.40 ns after the release, and so does the whole run of b7e8b2a, where the
       ramps and the latched start are two benches.
     - Exists: the start-up bench (three supply ramps with two mismatch seeds each, and the
       latched start) and the row ``startup_failures`` at every corner. The planted fault
       ``fault_startup_path_removed`` gives ``failures`` = 1 (the latched case) at tt,
       ss_hot and ff_cold, and fails ``startup_latched`` at every corner in the whole run of
       b7e8b2a. The logic bench has the cases ``ring_freed_by_retry`` and
       ``ring_never_starts``.
   * - R13
     - The model fitted one quadratic through the three force taps of each band. The ring's
       tuning curve is closer to an S, so that quadratic is too steep at the window's ends
       and too shallow where the loop locks. ``fit.lock_gain`` run at tt on the netlist of
       c381db4 (bands 9, 7 and 5, which the cold start selects) put the quadratic's slope
       16.7 to 20.9 % above the measured slope at 0.24 and 0.46 V, and 4.7 to 5.6 % below it
       at each N's lock vctrl, so the tt bandwidths of that run (12.88, 11.96 and 11.87 MHz)
       were 4.4 to 5.7 % low. The loop bench built its model from its own fit of the ring,
       so model_agreement could not see it.
     - high
     - The band search and the trim still see only the force taps, as the controller does.
       After each cold start the model bench runs the selected band at the lock vctrl
       ±20 mV with the loop's loads, and the bandwidth, margin, ideal trim code and jitter
       estimate use those points as the band's table. The loop, its margins and its closed
       loops are python-control systems. ``model`` (278e0d3) at every corner gives
       bandwidths of 12.38 to 14.26 MHz and margins of 65.97 to 68.55°, with the bands and
       codes unchanged, and the whole run of b7e8b2a 12.10 to 14.15 MHz and 66.0 to 68.6°. The loop bench compares its own fit's gain at the preset with the
       model's (``kvco_error_pct``): at each corner's preset the force-tap table of c381db4 was 2.5 to 8.5 % off the bench's fit, and the table near lock is 0.02 to 0.32 % off (``loop``, c9e59dd), 0.04 to 0.21 % in the
       whole run of b7e8b2a.
     - Exists: the model bench prints ``kvco_nNN_ghz_per_v`` beside the force-tap slope at
       every corner and N, loop_bandwidth and phase_margin come from the measured gain, and
       the project row ``model_gain_agreement`` holds the loop bench's gain comparison
       within 3 % at every corner. Tests check the sampled loop against a type-II loop of
       known crossover and margin.
   * - R14
     - Every pump run was at code 36, while the trim selects 35 to 51 and can select 24 to
       63. With the ring supply regulator the trim selects 26 to 55 (model bench on
       5c7d86c). The replica amplifier's currents grow with the code and its compensation does
       not. Scratch runs of the pump bench's new replica step deck (a 5 mV step of vctrl)
       on the netlist of be604eb, and the bench itself at tt, found the replica loop at
       code 24 overshooting by 22 to 30 % and still ringing at 100 ns at ss_hot and ff_hot,
       and at code 63 overshooting by 0.5 to 11.9 %. The loop bench ran code 36 at every
       corner, where the trimmed part carries codes 35 to 48 at its N.
     - medium-high
     - The replica amplifier's Miller zero resistor goes from 10 to 30 kΩ. At code 24 the
       overshoot is then 4.5 to 18.8 % with settling in 9 to 61 ns, and at code 63 0 to
       20 % with settling in 4 to 48 ns (``pump``, a8bdb3b). The net charge holds ±5 ps at
       codes 24, 36 and 63 at every corner (−4.59 to +3.58 ps). Each corner's loop bench
       is preset at the band and code that the model bench of c381db4 selected for its N,
       and with the regulator at those of the model bench on 5c7d86c.
     - Exists: the pump bench runs the charge decks, the cp_en deck and the replica step at
       codes 24, 36 and 63 at every corner, and ``pump_net_charge`` judges all six net
       charges. Not covered: code 63 at ss_hot and 0.46 V, where the replica runs out of
       headroom and DN is 6.5 % below UP (the net charge is +1.53 ps there), and code 20,
       which the trim cannot set (−5.49 ps at ss_hot).
   * - R15
     - The static error row read the loop run on nominal devices, but the spur bench's own
       eight seeds put the zero-charge feedback offset at −8.23 ps (ff_hot, seed 7). With
       the leftover charge of the lock run added, the worst seed's static error is −7.98,
       −9.68, −7.28, −8.28 and −6.68 ps at tt, ss_cold, ss_hot, ff_cold and ff_hot
       (figures printed by the run of c381db4, same arithmetic).
     - medium-high
     - The spur bench prints ``static_error_seeds_ps`` and the project row holds it within
       ±10 ps. It holds at every corner (−9.68 to −6.68 ps in the whole run of b7e8b2a),
       but only by 0.32 ps at ss_cold. Split at ss_cold,
       seed 7 needs −8.05 ps with the pump and bias seeded alone and −2.81 ps with the PFD
       alone, so the margin rests on the pump's mismatch (the stretch row's topology change).
     - Exists: ``static_error_seeds`` at every corner (``spur``, a8bdb3b). Not covered: the
       seeds at code 24, where the nominal net charge is more negative. Added by hand it
       would give about −11.7 ps at ss_cold and −10.1 ps at ss_hot, and no bench runs it.
   * - R16
     - The ring follows its supply three to four times as hard as vctrl. At tt the VCO bench
       (6739e58) runs its 4.5 GHz point at 4.4743, 4.5383 and 4.6017 GHz at 693, 700 and
       707 mV, 9.10 MHz/mV against a tuning gain of 2.40 MHz/mV there. Split by supply
       group at tt, ss_hot and ff_cold, the floor header gives 96 to 140 % of it, and the
       MOS capacitors and band drivers on vdd take 0.7 to 4.7 MHz/mV off.
     - high for a link PHY
     - A regulator (vreg) puts the ring, its MOS capacitors' plates, the bank and the band
       drivers on a rail, vring, that it regulates from vdd, and vctrl tunes vring through
       a current into its feedback divider. The fault was shown by the signed-off run of
       b7e8b2a, where ``kvdd_mhz_per_mv`` read 7.63 to 11.0 MHz/mV and the jitter from
       1 mV rms of flat supply noise from 100 kHz to 125 MHz 9.1 to 14.1 ps rms. On
       5c7d86c the VCO bench reads ``kvdd_mhz_per_mv`` 0.014 to 0.222 MHz/mV over the five
       corners, now the larger of the static slope over vdd ±1 % and the slope after a 1 %
       step, and the model bench gives ``supply_jitter_ps`` up to about 0.086 ps
       (``signoff sim`` of vco and model at each corner on 5c7d86c).
     - Exists: the rows ``supply_pushing``, ``supply_jitter`` and
       ``regulator_phase_margin`` of this project at every corner (the supply bench reads
       82.8 to 102.1° on 5c7d86c), and the planted fault
       ``fault_rail_capacitor_no_zero``, which drops the rail capacitor's 3 Ω series
       resistor. With it the supply bench read 39.8° at ss_cold against the row's 45°, and
       50.3° at ff_cold (runs of the patched copy).
   * - R17
     - The model comparison started the model at the reference edge as it reached the PFD,
       with the DN charge since the feedback edge counted as already in vctrl. That holds
       only when the reference leads. The loop bench at tt with N = 14, band 8, preset
       0.43 V, code 36 and a −100 ps step (e9e0a62, the case set through
       ``MAKLINK_LOOP_CASE``) locked with −0.90 ps of static error, but read
       ``model_error_pct`` 43.3 % (worst difference 60.6 ps on a −84.8 ps start).
     - high
     - The model starts at a quiet instant 0.5 ns before the earlier edge of the step's pair,
       with the PFD reset, and when the feedback edge comes first its own DN current runs
       from that edge (``fit.quiet_start``). That alone gave 35.5 %: the rest was the
       pump's replica loop ringing after the step, which put 6.1 to 7.5 fC more than Icp
       times the offset into the filter over the first three pairs and about 15 % less
       over the next ten. With the 30 kΩ compensation of R14 the same case gives 7.7 %
       (worst difference 11.5 ps). Each corner's loop bench now has its own N and step
       sign: +100 ps at N = 18 at tt, −100 ps at N = 14 at ss_cold and ff_hot, and +100 ps
       at N = 16 at ss_hot and ff_cold. In the whole run of b7e8b2a ``model_error_pct`` reads
       2.7, 6.7, 5.7, 4.7 and 4.3 % at tt, ss_cold, ss_hot, ff_cold and ff_hot.
     - Exists: model_agreement at every corner on steps of both signs and at all three N,
       and tests of the quiet start for steps of both signs.
