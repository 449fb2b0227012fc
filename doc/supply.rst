Supply noise
============

The ring takes its current from vdd through two PMOS headers into its rail: the control header,
whose gate is vctrl, and the floor header, whose gate sits at vss. The floor header carries most
of the current, and its gate drive is vdd itself, so the ring's frequency follows vdd. At the
4.5 GHz point it moves by 7.7 to 11.1 MHz for every mV on vdd, three to four times its tuning
gain there (2.1 to 2.6 MHz/mV). Noise on vdd therefore reaches the output as
deterministic jitter wherever the loop does not take it out, which is from about its bandwidth
(12 MHz) upwards.

None of the project's rows holds this figure, so the benches print it and the datasheet states
it in its own section. The figures in these notes come from schematic runs of the VCO and, for the
jitter, from the loop model fitted at each corner.

Supply pushing
--------------

The VCO bench measures the pushing at each corner's 4.5 GHz point. That is the band whose window
centre lies nearest 4.5 GHz, at the vctrl where that band's own points cross 4.5 GHz, in the duty
deck that carries the loop's loads (the divider on ``out``, the DCC and output buffer on
``outb``). Two more runs of that deck move vdd of the VCO and its loads to 99 % and 101 % of the
corner's supply. vctrl is held against ground, and the tie cells stay on the corner's supply.
``kvdd_mhz_per_mv`` is the difference of the two frequencies over the 2 % of vdd between them.

The model bench measures the same slope at the point of its ISF run (the band that the cold start
selects for N = 18, at the vctrl where the model puts it on 4.5 GHz). It runs the model bench's
own VCO deck with ``vsupply`` at 99 % and 101 % and takes each frequency from the last two whole
periods after the 0.2 ns start-up. The run stops 2.8 periods after that time, because at the
4.5 GHz point the second period after the kick is already within 0.2 % of the later ones.

Figures from ``signoff sim signoff/maklink.toml vco --corner CORNER`` and ``signoff sim
signoff/maklink.toml model --corner CORNER`` on revision 6739e58 (schematic). The tuning gain is
the model bench's Kvco at the lock point of N = 18 (model, fitted to schematic runs).

.. list-table::
   :header-rows: 1

   * - corner
     - band, vctrl (mV)
     - frequency at 99 %, 100 %, 101 % of vdd (GHz)
     - pushing (MHz/mV)
     - model bench pushing (MHz/mV)
     - tuning gain at N = 18 (MHz/mV)
   * - tt
     - 5, 311.7
     - 4.4743, 4.5383, 4.6017
     - 9.10
     - 9.13
     - −2.40
   * - ss_cold
     - 4, 301.9
     - 4.4547, 4.5286, 4.6021
     - 11.08
     - 11.08
     - −2.65
   * - ss_hot
     - 0, 390.6
     - 4.4318, 4.5001, 4.5679
     - 10.24
     - 10.24
     - −2.41
   * - ff_cold
     - 9, 330.8
     - 4.4812, 4.5379, 4.5938
     - 7.66
     - 7.70
     - −2.59
   * - ff_hot
     - 5, 410.5
     - 4.4630, 4.5208, 4.5781
     - 7.83
     - 7.84
     - −2.14

The two benches agree within 0.6 % at every corner, although the model bench's point lies 1 to
11 mV higher in vctrl. The steps down and up differ by at most 1.4 % (ff_cold), so the slope is
close to straight over ±1 %. The pushing is largest at the slow corners, where the headers run
with the least gate drive.

Where the pushing comes from
----------------------------

``make pushing CORNER=X`` splits the pushing by the devices that vdd feeds. It writes a copy of
``spice/vco.sp`` under ``build/pushing/`` (subckt ``vco_split``) in which every vdd connection
moves onto a port of its group, and runs the VCO bench's duty deck with that copy at the point of
a VCO bench run at the same corner. Each group has its own source. The run moves one group at a
time to 101 % of vdd, then every group at once, while the divider, the DCC and the output buffer
stay on the corner's supply. A device that no group names would fall into a group "other", so a
device added to the netlist is still counted in the whole. The run also prints the mean current of
each group's source at the nominal point.

.. list-table::
   :header-rows: 1

   * - group
     - devices on vdd
   * - control
     - the control header (bulk and source)
   * - floor
     - the floor header (bulk and source)
   * - ring
     - bulk of the ring's and the latches' PMOS
   * - load
     - the fixed PMOS load capacitors (plate, source and bulk)
   * - bank
     - the bank's PMOS capacitors and its clear devices
   * - band
     - the band bit drivers, which also drive the bank switches' gates
   * - output
     - the comparators and buffers of the output and dummy stages

Slopes in MHz/mV from ``make pushing CORNER=X VCO_RUN=...`` at tt, ss_hot and ff_cold on
revision 6739e58, each at the point of the VCO bench run of the table above (schematic). The last
two rows compare the sum of the groups with every group moved at once.

.. list-table::
   :header-rows: 1

   * - group
     - tt (band 5)
     - ss_hot (band 0)
     - ff_cold (band 9)
   * - control
     - 1.82
     - 1.17
     - 1.94
   * - floor
     - 10.72
     - 9.82
     - 10.64
   * - ring
     - 0.00
     - 0.00
     - 0.00
   * - load
     - −0.90
     - −0.74
     - −0.90
   * - bank
     - −1.19
     - 0.00
     - −2.61
   * - band
     - −1.22
     - 0.00
     - −1.23
   * - output
     - −0.02
     - −0.03
     - −0.02
   * - sum of the groups
     - 9.21
     - 10.22
     - 7.82
   * - every group at once
     - 9.05
     - 10.19
     - 7.59
   * - sum over the whole
     - 101.8 %
     - 100.2 %
     - 102.9 %

The groups add up to the whole within 3 %. With the loads on the corner's supply the whole reads
0.4 to 0.8 % below the VCO bench's figure, which moves the loads as well.

The floor header alone gives 96 to 140 % of the whole. Its current rises with its gate drive,
which is vdd, and the control header adds another 12 to 18 % of the floor's share. The MOS
capacitors work the other way, because their plates sit on vdd. We take this to be a higher vdd
deepening their inversion, and a closed bank switch with a higher gate drive showing more of its
capacitor to the ring node. That part depends on the band. At ss_hot the band is 0, every switch is open and the bank and band groups give nothing,
while at ff_cold band 9 closes the largest unit and they take off 3.8 MHz/mV. The bulk of the
ring's FinFETs has no measurable effect.

At the nominal point the floor header carries 1.88 mA at tt, 1.26 mA at ss_hot and 2.89 mA at
ff_cold, the control header 223, 85 and 322 µA, and the output stages 232, 181 and 321 µA. The
other groups draw under 5 µA.

Jitter from supply noise
------------------------

The model bench's jitter part takes a stated supply noise, 1 mV rms spread evenly from 100 kHz to
125 MHz (a one-sided density :math:`S_v` of 8.0 × 10⁻¹⁵ V²/Hz), and passes it through the measured
pushing :math:`K_{dd}` and the loop. The free-running ring then drifts at the rate
:math:`K_{dd} v / f_0`, and its timing density and the output's are

.. math::

   S_{\theta,dd}(f) = \left(\frac{K_{dd}}{f_0}\right)^2 \frac{S_v}{(2\pi f)^2},
   \qquad
   S_{out,dd}(f) = \left|\frac{1}{1 + L(f)}\right|^2 S_{\theta,dd}(f),

with :math:`f_0` the frequency of the ISF run and :math:`L` the model's sampled open loop at each
N's lock point, the same :math:`1 - H` that the VCO's own noise goes through. The integral over
100 kHz to 125 MHz is taken as for the random sources. ``supply_jitter_ps`` is its square root,
and ``supply_noise_for_1ps_mv`` is the flat supply noise (rms, over the same band) that gives 1 ps
rms. The jitter scales with the noise, so that is 1 mV times 1 ps over ``supply_jitter_ps``. For
example 9.1 MHz/mV on a free-running ring would give 91 ps rms, and the loop takes that down to
11 ps, because most of the free-running figure lies below its bandwidth.

The supply term is deterministic and comes from outside the IP, so it is never added into
``jitter_ps``, which stays the random jitter of the row random_jitter. ``phase_noise.csv`` carries
it as a column of its own after the total, and the phase-noise plot draws it dashed beside the
sources.

Estimates from ``signoff sim signoff/maklink.toml model --corner CORNER`` on revision 6739e58
(model, with the pushing from schematic runs of the VCO). The random jitter is the model estimate
from the ISF and ``.noise`` of the same runs.

.. list-table::
   :header-rows: 1

   * - corner
     - supply jitter at N = 14, 16, 18 (ps rms)
     - random jitter at N = 14, 16, 18 (ps rms)
     - supply noise for 1 ps at N = 14, 16, 18 (mV rms)
   * - tt
     - 11.12, 11.48, 11.52
     - 0.582, 0.575, 0.569
     - 0.0900, 0.0871, 0.0868
   * - ss_cold
     - 14.07, 14.30, 14.23
     - 0.663, 0.649, 0.637
     - 0.0711, 0.0699, 0.0703
   * - ss_hot
     - 12.96, 13.05, 12.39
     - 0.786, 0.778, 0.773
     - 0.0771, 0.0766, 0.0807
   * - ff_cold
     - 9.30, 9.35, 9.41
     - 0.455, 0.454, 0.449
     - 0.1075, 0.1070, 0.1063
   * - ff_hot
     - 9.59, 9.21, 9.22
     - 0.542, 0.538, 0.535
     - 0.1043, 0.1086, 0.1085

1 mV rms of flat supply noise gives 9.2 to 14.3 ps rms, 16 to 22 times the random jitter. The IP
tolerates 0.070 mV rms (ss_cold, N = 16) for 1 ps.

The estimate has these limits:

- The pushing is measured at one point, the 4.5 GHz point, and serves N = 14 and 16 as well, as
  the ISF does. Each N has its own loop transfer.
- The slope is static. A supply tone of up to 125 MHz is slow next to the 4.5 GHz ring, but the
  MOS capacitors on vdd also couple an edge on vdd into the ring nodes directly, and no run here
  looks at that.
- Only the VCO's supply is counted. The pump, bias, divider, DCC and output buffer also sit on
  vdd, and their supply sensitivity is not measured.

What the benches print
----------------------

.. list-table::
   :header-rows: 1

   * - figure
     - bench
     - meaning
   * - ``kvdd_mhz_per_mv``
     - vco
     - pushing at the 4.5 GHz point, vdd between 99 % and 101 %
   * - ``kvdd_band``, ``kvdd_vctrl_mv``
     - vco
     - the point where it is taken
   * - ``kvdd_f_low_ghz``, ``kvdd_f_nominal_ghz``, ``kvdd_f_high_ghz``, ``kvdd_vdd_low_mv``, ``kvdd_vdd_high_mv``
     - vco
     - the frequencies that the slope comes from, and the two supplies
   * - ``supply_pushing_mhz_per_mv``, ``supply_f_low_ghz``, ``supply_f_high_ghz``
     - model
     - the same slope at the ISF run's point, and its frequencies
   * - ``supply_jitter_ps``, ``supply_jitter_nN_ps``
     - model
     - jitter from 1 mV rms of flat supply noise, printed once for each N
   * - ``supply_noise_for_1ps_mv``, ``supply_noise_for_1ps_nN_mv``
     - model
     - flat supply noise (rms) that gives 1 ps rms, printed once for each N
   * - ``pushing_GROUP_mhz_per_mv``, ``pushing_f_GROUP_ghz``, ``pushing_current_GROUP_ua``
     - ``make pushing``
     - slope and frequency with one group at 101 %, and its current at the nominal point
   * - ``pushing_all_mhz_per_mv``, ``pushing_sum_mhz_per_mv``, ``pushing_sum_over_all_pct``
     - ``make pushing``
     - every group at once, the sum of the groups, and the sum as a share of the whole

Run time
--------

Scratch copies of the added decks from the runs at tt, ss_hot and ff_cold, on a machine with a
load average near 7.4, took 11 to 14 s of CPU for the VCO bench's pair of supply runs and 9 to
12 s for the model bench's pair, inside the 18 s a corner that each bench may add. The same copies
ran 4 to 9 s each from one run to the next, so these are rough figures. The model bench's pair
first took up to 22 s (failure note "Jitter estimate: run time of the supply runs"). ``make
pushing`` runs nine decks of the VCO bench's form and took 66 to 78 s of CPU a corner.

Regulated ring supply
---------------------

The next step is a regulated supply for the ring, which is a block of its own and is not built
here. For the supply term to stay under the random jitter, with 1 mV rms of flat noise on vdd,
it needs the following. The budget is split evenly between the noise that it passes and its own
noise, so that each term is 1/√2 of the random jitter.

.. list-table::
   :header-rows: 1

   * - quantity
     - need
     - from
   * - rejection of vdd noise, 100 kHz to 125 MHz
     - at least 30 dB (27 dB with a noiseless regulator)
     - the largest ratio of supply to random jitter, 22.3 at ss_cold, N = 18
   * - its own output noise, 100 kHz to 125 MHz
     - at most 32 µV rms, 2.8 nV/√Hz if flat
     - 0.0703 mV for 1 ps times the random 0.637 ps over √2, at ss_cold, N = 18
   * - dropout from vdd's low end
     - the rail sits at 502 to 512 mV at ss_cold, 463 to 469 mV at ss_hot, so 153 mV is left
       under 0.665 V
     - v(xvco.rail) over the cycle of the ISF run before its first kick
   * - load current
     - 1.5 mA (ss_hot) to 3.5 mA (ff_cold)
     - the VCO's supply power at 0.35 V in the band nearest 4.5 GHz, over vdd
   * - current step with the band
     - at most 17 µA between adjacent bands at one vctrl (ff_cold), 0.3 mA over every band and
       the whole window
     - the VCO bench's table of 35 points

The rejection matters most from a few MHz to a few tens of MHz, where :math:`1/(1 + L)` has
opened and :math:`1/f^2` is still large. The rail level and the dropout are those of the present
headers at the corner's own supply. At tt the rail sits at 509 to 517 mV under 0.700 V, and at
ff_cold and ff_hot at 534 to 545 mV and 500 to 505 mV under 0.735 V. A regulator that takes the
floor header's place must deliver the rail at its level from 0.665 V, so it has about 150 mV for
its pass device at the slow corners.

Regulating the headers alone is not enough. The MOS capacitors and band drivers that sit on vdd
give −0.7 to −4.7 MHz/mV by themselves in the breakdown above. Their plates and the switch
drivers must move onto the regulated supply or onto vss, or that part alone gives about 6 ps rms
from 1 mV rms at ff_cold. The output stages can stay on vdd (under 0.03 MHz/mV).
