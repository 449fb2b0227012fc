Bench run time
==============

A whole ``signoff run`` runs every bench at five corners, and every planted fault reruns its
row at every corner, on 8 cores. The budget for all of it is 45 minutes. The VCO bench was as
long as the loop bench, so it now simulates only the points that its rows read, at the
largest step that still converges everywhere, and the divider bench runs at a coarser step.
Every figure below comes from schematic netlists with estimated wire loads. CPU times are
user plus system time from ``/usr/bin/time -v`` around ``signoff sim``, on a machine shared
with other simulations, so they can move by 20 % from run to run.

VCO bench
---------

The gain is negative, so each band reaches its highest frequency at vctrl 0.2 V and its
lowest at 0.5 V. The rows ``vco_low_edge``, ``vco_high_edge`` and ``band_overlap`` need only
those two points of each band. The bench runs them for all 16 bands, runs bands 0 and 15 at
0.35 V as well for the mid-vctrl reach, and then runs one more point for the power figure:
the band whose window centre lies nearest 4.5 GHz, at 0.35 V. That is 35 transients at most,
where the earlier bench ran all 16 bands at seven vctrl values (112 transients). In that
earlier bench's run at tt every band fell monotonically over its seven points.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - figure
     - meaning
   * - ``f_low_ghz``, ``f_high_ghz``
     - lowest and highest frequency of any band within vctrl 0.2 to 0.5 V
   * - ``overlap_min_pct``
     - least overlap of adjacent bands, as a share of the smaller band's span
   * - ``f_mid_band0_ghz``, ``f_mid_band15_ghz``
     - bands 0 and 15 at 0.35 V, the reach that band search sees
   * - ``kvco_window_min_ghz_per_v``, ``kvco_window_max_ghz_per_v``
     - least and largest gain magnitude of the chord from 0.2 to 0.5 V over the bands
   * - ``duty_min_pct``, ``duty_max_pct``
     - duty cycle of ``out`` at vdd/2 over every point run
   * - ``power_mw``, ``band_nearest_4p5_ghz``
     - VCO supply power at 0.35 V in the band whose window centre lies nearest 4.5 GHz

The chord gain over 0.25 to 0.45 V and its linearity need five points in every band, so the
bench no longer prints them. It prints every figure first and then fails if a band's gain is
not negative, or if band 0 or 15 is not monotonic over its three points.

The earlier bench measured from 0.25 ns to the end of a stop time of 1.3 ns plus 0.1 ns a
band code. In 1 ps runs of that form at tt and ff_cold (below) the first period after the
start kick was up to 4.6 % off, and every later period was within 0.03 % of the mean. The
bench now measures over every period after the first rising edge, asks for two of them, and
stops at 0.1 ns plus three periods of 0.28 ns + 0.025 ns a band code. That is about 1.2
times the slowest period seen, band 15 at 0.5 V in a scratch run at ss_hot (546 ps). The
stop time runs from 0.94 ns (band 0) to 2.07 ns (band 15).

Time step
~~~~~~~~~

The step limit is 1.5 ps. The bench at 2 ps converged at every point at tt but stopped with
"Timestep too small" in bands 0 to 2 at ff_cold, where the ring runs fastest, and no option
change cleared it (failure note "VCO bench: largest step that converges"). Scratch runs at
1.75 ps converged in bands 0 to 7 at ff_cold. The bench at 1.5 ps completed at all five
corners.

We compared the bench with 1 ps runs of the same points that used the earlier stop times and
measurement window (``signoff sim signoff/maklink.toml vco`` at tt and at ff_cold, on copies
of the project), and we hold every frequency to within 0.5 % of the 1 ps run. The 1 ps
figures come from single-point decks of the earlier form. Run at tt, those decks agree with
the earlier bench's own tt run to 0.002 %.

.. list-table::
   :header-rows: 1

   * - corner
     - step
     - points
     - worst frequency change
     - where
   * - tt
     - 2 ps
     - 34
     - −0.069 %
     - band 0, 0.2 V (6.7027 to 6.6981 GHz)
   * - tt
     - 1.5 ps
     - 35
     - −0.035 %
     - band 0, 0.2 V (6.7027 to 6.7004 GHz)
   * - ff_cold
     - 1.5 ps
     - 35
     - −0.059 %
     - band 0, 0.2 V (8.6219 to 8.6168 GHz)

In the two 1.5 ps runs the duty cycle moved by 0.03 points at most. The power moved by up to
1.0 % (band 0 at 0.2 V), mostly because it is now averaged over a shorter window. The row
figures at tt went from 2.4512 to 2.4511 GHz (``f_low_ghz``), 6.7027 to 6.7004 GHz
(``f_high_ghz``) and 41.02 to 40.99 % (``overlap_min_pct``).

Divider bench
-------------

Every case of the divider bench stays: each div_sel at its lock frequency from the counter's
slowest start state, each div_sel at 6.5 GHz from the lock-up state, and each div_sel at
7.8 GHz at the fast corners. Each case still runs 14 cnt_clk cycles from that start and then
counts three whole fb periods. We kept all three, because a counter caught in a wrong cycle
with three fb edges can give two right periods in a row. Only the step limit changed, from
1 ps to 3 ps. At ff_cold a 4 ps step stopped with "Timestep too small" in the kit INVx2 that
drives clk (N = 18 at 7.8 GHz), and 3 ps is three quarters of that, the same margin as in
the VCO bench.

At 3 ps every count is still exact at all five corners (``count_error`` = 0), and
``power_uw`` moved by 0.24 % at tt (9.218 to 9.240 µW) and by 0.17 % at ff_cold (10.903 to
10.921 µW). At ff_cold the step cut the time points of each case by about 2.7 times, but
each point needs more Newton iterations, so the CPU time fell by about 2.3 times.

CPU a corner
------------

Every run below is ``signoff sim signoff/maklink.toml BENCH --corner CORNER`` on a copy of
the project, with one ngspice run at a time (in CI the VCO and divider benches run two at
once). The divider runs marked "timing copy" ran the bench's own decks from a copy of the
script that ran one case at a time and recorded the CPU of each ngspice run.

.. list-table::
   :header-rows: 1

   * - bench
     - corner
     - CPU minutes
     - run
   * - vco, earlier (112 transients, 1 ps)
     - tt
     - 29.6
     - earlier bench
   * - vco
     - tt
     - 3.9
     - this bench
   * - vco
     - ff_cold
     - 4.8
     - this bench
   * - vco
     - ss_cold, ss_hot, ff_hot
     - 4.5, 4.0, 3.9
     - this bench before its figures moved ahead of its checks (same transients)
   * - div, earlier (1 ps)
     - tt
     - 7.1
     - timing copy of the earlier bench
   * - div, earlier (1 ps)
     - ff_cold
     - 10.1
     - timing copy of the earlier bench
   * - div
     - tt
     - 4.3
     - this bench
   * - div
     - ff_cold
     - 4.3
     - timing copy at 3 ps
   * - div
     - ss_cold, ss_hot, ff_hot
     - 4.6, 4.6, 5.5
     - this bench
   * - bias
     - tt
     - 0.9
     - bench as committed
   * - pfd
     - tt
     - 2.8
     - bench as committed
   * - dcc
     - tt
     - 4.8
     - bench as committed

The earlier VCO bench was measured at tt only. At that rate its five corners would take
about 148 CPU-minutes, where the bench now takes about 21.

The whole run
-------------

``bash .ci/run`` on a clean clone of this revision's predecessor (the loop bench's tt
transistor run stopped there, which the next revision mended) took 63.6 minutes on 8 cores,
with 334 CPU-minutes of user time. ``signoff run`` reports 3198 s for its spec check and
595 s for the two planted faults, which run after it. During the run one more loop bench at tt
and a few scratch decks ran on the same machine, so about one or two cores were taken from it.
That is over the 45 minutes that CI is allowed on 8 cores. The loop bench is the long pole,
with its settling run, model comparison and transistor run in sequence at every corner.

The run's report.json gives the seconds of each check, not of each bench, so the CPU of each
bench comes from the benches' own figures where they print one (``cpu_s``) and otherwise from
the wall time of each bench's run folder in the same run (first to last file), which under a
full machine is longer than its CPU time.

.. list-table::
   :header-rows: 1

   * - bench
     - minutes a corner in the whole run (tt, ss_cold, ss_hot, ff_cold, ff_hot)
     - kind
   * - loop
     - 19, 37, 34, 33, 47
     - wall
   * - model
     - 4.7, 4.8, 4.9, 5.6, 4.9
     - CPU (``cpu_s``)
   * - dcc
     - 8, 7, 7, 6, 6
     - wall
   * - vco
     - 5, 5, 5, 6, 5
     - wall
   * - pump
     - 5, 5, 5, 5, 4
     - wall
   * - div
     - 2, 2, 3, 4, 4
     - wall
   * - pfd
     - 4, 4, 3, 2, 2
     - wall
   * - logic
     - 0.7 (once)
     - CPU (``cpu_s``)

The loop bench's CPU at a corner is about 17 to 19 minutes when it runs beside a few others
(loop bench notes), so its wall times above are mostly waiting for a core.
