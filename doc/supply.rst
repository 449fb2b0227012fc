Supply noise
============

The ring's frequency follows the voltage it runs from, by 16 to 27 MHz for every mV at the 4.5 GHz
point (model bench at tt, ss_cold and ss_hot, below). So the ring does not run from vdd. The ring of
the VCO, its latches, the plates of its MOS load capacitors, the capacitor bank and the band bit
drivers sit on a rail of their own, vring, which the ring supply regulator (vreg) regulates from vdd
and vctrl tunes. Only the VCO's output stages and its start path stay on vdd. At the 4.5 GHz point
the ring now moves by 0.014 to 0.222 MHz for every mV on vdd (VCO bench at the five corners, below).

Before the regulator, the ring took its current from vdd through two PMOS headers and moved by
7.6 to 11.0 MHz/mV. Through the loop, 1 mV rms of flat noise on vdd then gave 9.1 to 14.1 ps rms,
more than ten times the random jitter estimate (whole run of b7e8b2a). The same noise now gives
0.019 to 0.059 ps rms (model bench at tt, ss_cold and ss_hot, below).
The section "The ring on vdd" keeps the figures of the unregulated ring, which set the targets of
the regulator.

Noise on vdd reaches the output as deterministic jitter wherever the loop does not take it out,
which is from about its bandwidth (12 MHz) upwards. The design's own rows supply_pushing (at most
0.5 MHz/mV), supply_jitter (at most 1 ps) and regulator_phase_margin (at least 45 degrees) hold
the figures below. They come from schematic runs with estimated wire loads and, for the jitter,
from the loop model fitted at each corner.

Regulated ring supply
---------------------

vreg (``spice/vreg.sp``) is a linear regulator with a PMOS pass device. Its reference is a PTAT
voltage that runs from the rail it sets, and vctrl tunes the rail by a current into the feedback
divider, so the loop filter never acts through a device fed from vdd.

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - function
   * - vdd, vss
     - supply
     - 0.7 V ±5 %
   * - vctrl
     - in
     - the loop filter's voltage (a higher vctrl lowers vring)
   * - en
     - in
     - ``ring_en`` of ``pll_top``, which turns the regulator off when low
   * - start
     - in
     - the controller's start; high charges the reference filter
   * - vring
     - out
     - the ring's rail, 0.39 to 0.49 V over vctrl 0.2 to 0.5 V (VCO bench at the five corners)

Pass device and amplifier
^^^^^^^^^^^^^^^^^^^^^^^^^

The pass device is a 2000-fin slvt PMOS from vdd into vring, which carries 3.5 mA with 0.17 V
across it at ss_hot. The error amplifier is an NMOS pair (640 fins each, gm near 20 mS) on a
1000-fin tail of 1.35 mA, with 640-fin cascodes whose gates sit on vring. The load is a
750-fin diode and mirror from vdd, a 3:8 copy of the pass device at the same current density, and
6 kΩ between the amplifier's output (the pass gate) and the diode node gives the gain. A balanced
pair therefore already sets about the ring's current, and the pass gate follows vdd through the
diodes, so vdd reaches vring mostly through the pass device's output conductance (failure note
"Ring supply regulator: amplifier gain and the gate's supply tracking"). The pair and the divider
run at low impedance, because their noise reaches vring almost whole.

The rail carries an 800000-fin MOS capacitor (about 60 pF) with 3 Ω in series. The rail pole
dominates the loop, and the resistor's zero sits near the pole at the pass gate and keeps the
margin at the cold corners, where the loop crosses highest (failure note "Ring supply
regulator: rail settling and operating points").

Reference and tuning
^^^^^^^^^^^^^^^^^^^^

A beta-multiplier core (a 4-fin diode against a 32-fin device of eight units over 14 kΩ, 5 µA)
and a reference branch (16-fin PMOS into 7.5 kΩ and a 16-fin NMOS diode, 11 µA) give about
0.27 V at tt with +0.14 mV/K, so vring rises with temperature and takes out part of the ring's
slowdown. These small weak-inversion devices leave vring with 39.7 mV rms of spread over eight
mismatch seeds at tt, 15 to 20 % of the ring's frequency. Sixteen times the width and current
brought it to 10.1 mV rms in scratch operating points, but the ring benches' operating points
then failed at the slow corners, and that sizing is not in the netlist (failure note "Ring supply
regulator: vring's spread from mismatch", pending item ``case_vco_range_regulator_mismatch``). Both run
from vring, so their own line sensitivity only sees what the loop leaves on the rail (failure
note "Ring supply regulator: the reference followed vdd"). The reference reaches the pair through
1 MΩ and 5 pF (32 kHz), which keeps its own noise off the rail. Below that corner vring feeds
back into its own reference, and the gain from vctrl to vring rises by 1.3 to 1.8 times (failure
note "Ring supply regulator: vring feeds its own reference"). A tenfold copy of the reference
branch charges the filter while start is high or after a supply ramp (start-up notes, section
"Start-up of the ring supply").

The divider from vring is 362, 209 and 341 Ω, with the pair's feedback input between the upper
two. Without tuning current vring sits at 1.66 times vref. The tuning current enters between the
lower two and lowers vring by 224 Ω times the current. An NMOS (96 fins) degenerated by 1150 Ω
carries the upper part of the vctrl range through a cascoded PMOS mirror from vdd into that node,
and a PMOS (24 fins) from vring degenerated by 2.3 kΩ carries the lower part through an NMOS
mirror that sinks from it. The degeneration sets the ring's gain so that every trimmed pump code
lies inside the pump's damped range (failure note "Ring supply regulator: a tuning gain that put
the trim below the pump's damped codes").

With ``en`` low an 8-fin PMOS ties the pass gate to vdd, a 1-fin NMOS holds the core in its zero
state, and series switches open the tail and the start-up pull-down. How vreg comes up from 0 V
is in the start-up notes.

Targets and results
^^^^^^^^^^^^^^^^^^^

Before the regulator was built, we set its targets from the unregulated ring so that the supply
term, with 1 mV rms of flat noise on vdd, would stay under the random jitter (section "The ring on
vdd"). The budget was split evenly between the noise that it passes and its own noise. The built
figures come from ``signoff sim`` of supply at each corner on 5c7d86c (schematic with estimated
wire loads), whose tables follow.

.. list-table::
   :header-rows: 1

   * - quantity
     - target
     - built
     - met
   * - rejection of vdd, 100 kHz to 125 MHz
     - at least 30 dB
     - 38.3 dB (ss_hot, heaviest load) to 60.2 dB
     - yes
   * - its own output noise, 100 kHz to 125 MHz
     - at most 32 µV rms
     - 52 to 76 µV rms
     - no
   * - voltage across the pass device
     - the rail at its level from 0.665 V, with about 150 mV across the pass device
     - keeps the rail within 1 % down to 0.562 V at ss_hot with the heaviest load, 32 to 96 mV
       across the pass device at that point over the corners
     - yes
   * - load current
     - 1.5 to 3.5 mA
     - the ring draws 0.66 to 2.02 mA on the lower rail, and vreg regulates the heaviest load at
       every corner
     - yes
   * - current step with the band
     - up to 17 µA between adjacent bands
     - band 8 to 7 moves the ring by 0.9 to 3.9 µA and vring by 0.24 to 0.54 mV at its peak
     - yes

The own noise is the one target that is missed. The supply bench reads 52 to 76 µV rms, mostly
from the divider's resistors, the pair and its load, and the reference filter's resistor (failure
note "Ring supply regulator: its own output noise"). No row holds it. In the random jitter
estimate it is now the largest source, and it brings that estimate from 0.46 to 0.79 ps (whole
run of b7e8b2a) to 1.7 to 2.0 ps (model bench at tt, ss_cold and ss_hot on 5c7d86c), still
inside the row random_jitter's 5 ps (random jitter notes, section "Results").

The supply bench
^^^^^^^^^^^^^^^^

``benches/supply.py`` runs vreg with the transistor ring and the loop's loads at band 0 and 15,
each at vctrl 0.2 and 0.5 V, and takes the lightest and the heaviest of the four ring currents
(band 0 at 0.5 V and band 15 at 0.2 V at every corner). For each it models the ring as its mean
current at the rail's level (a noiseless resistor) and its capacitance held at the rail, and runs
vreg on that model: the AC transfer from vdd to vring, the loop gain broken at the pass gate by
Middlebrook's double injection (failure note "Supply bench: the loop broken at the amplifier's
feedback input"), ``.noise`` of vring, and at the heaviest load a DC sweep of vdd at vctrl
0.2 V. A transient steps the band from 8 to 7 and back at vctrl 0.35 V with 20 ps edges from
kit inverters. Rejection is the worst over 100 kHz to 125 MHz. Headroom is how far vdd may fall
below the corner's supply before vring falls by 1 %, and the drop across the pass device is taken
at that supply.

Loads, rejection and loop, from ``signoff sim`` of supply at each corner on 5c7d86c (schematic
with estimated wire loads):

.. list-table::
   :header-rows: 1

   * - corner
     - lightest load (mA at mV)
     - heaviest load (mA at mV)
     - worst rejection, lightest / heaviest (dB, at MHz)
     - loop gain at DC, lightest / heaviest (dB)
     - unity, lightest / heaviest (MHz)
     - phase margin, lightest / heaviest (deg)
   * - tt
     - 0.789 at 399.8
     - 1.326 at 451.8
     - 53.5 at 125 / 48.0 at 125
     - 33.8 / 34.9
     - 1003 / 1366
     - 91.0 / 91.0
   * - ss_cold
     - 0.657 at 416.6
     - 1.075 at 461.5
     - 49.5 at 125 / 48.8 at 125
     - 38.9 / 38.7
     - 1223 / 1528
     - 82.8 / 83.8
   * - ss_hot
     - 0.878 at 422.7
     - 1.471 at 489.2
     - 58.2 at 125 / 38.3 at 0.1
     - 23.6 / 26.3
     - 484 / 835
     - 100.6 / 100.6
   * - ff_cold
     - 0.793 at 389.2
     - 1.371 at 434.9
     - 60.2 at 125 / 48.5 at 125
     - 36.3 / 36.9
     - 1198 / 1638
     - 92.7 / 93.1
   * - ff_hot
     - 1.145 at 391.3
     - 2.015 at 460.4
     - 48.2 at 0.1 / 41.7 at 0.1
     - 20.3 / 26.1
     - 413 / 806
     - 102.1 / 106.5

The rejection falls towards the loop's crossover, so at tt and the cold corners its worst lies at
the band's top, 125 MHz. At the hot corners the loop's gain at DC is 20 to 26 dB, against 34 to
39 dB elsewhere. There the rejection at the heaviest load is flat over the band and lowest at
100 kHz, and the 38.3 dB at ss_hot is the lowest figure. The least phase margin is 82.8 degrees (ss_cold, lightest load), against the row's 45.

Headroom, band step, own noise and current, from the same runs:

.. list-table::
   :header-rows: 1

   * - corner
     - headroom under the corner's supply (mV)
     - supply where vring has fallen 1 % (mV)
     - across the pass device there (mV)
     - band step: current (µA), vring peak (mV), settled within 0.1 mV (ns)
     - own noise, lightest / heaviest (µV rms)
     - vdd current, lightest / heaviest (mA)
     - of that, vreg's own (mA)
   * - tt
     - 205.7
     - 494.3
     - 47.1
     - −1.85, 0.30, 0.64
     - 60.0 / 59.5
     - 2.58 / 2.98
     - 1.79 / 1.66
   * - ss_cold
     - 176.3
     - 488.7
     - 31.8
     - −1.24, 0.24, 0.64
     - 56.9 / 54.6
     - 1.96 / 2.23
     - 1.30 / 1.15
   * - ss_hot
     - 103.0
     - 562.0
     - 77.8
     - −3.47, 0.51, 0.86
     - 67.5 / 75.7
     - 2.79 / 3.36
     - 1.91 / 1.89
   * - ff_cold
     - 268.5
     - 466.5
     - 35.9
     - −0.86, 0.26, 0.65
     - 54.6 / 52.3
     - 2.69 / 3.04
     - 1.90 / 1.67
   * - ff_hot
     - 182.8
     - 552.2
     - 96.2
     - −3.89, 0.54, 0.88
     - 64.8 / 72.6
     - 3.93 / 4.80
     - 2.79 / 2.78

vreg's own current is the vdd current less what the ring model draws, 1.15 to 2.79 mA, more than
the ring itself. The largest part is the amplifier, whose tail is sized for the pair's noise
(0.87 to 1.14 mA through its load in the pushing runs below), then the divider (vring over 912 Ω, about
0.5 mA) and the tuning mirror (0.22 to 0.27 mA). The band step's peak is taken against the level
before the step, and the rail's settled level moves by under 0.01 mV.

Supply pushing
--------------

The VCO bench measures the pushing at each corner's 4.5 GHz point. That is the band whose window
centre lies nearest 4.5 GHz, at the vctrl where that band's own points cross 4.5 GHz, in the deck
that carries vreg and the loop's loads (the divider on ``out``, the DCC and output buffer on
``outb``). vctrl is held against ground, and the tie cells stay on the corner's supply. The static
slope comes from two settled runs with vdd of vreg, the VCO and its loads at 99 % and 101 % of the
corner's supply, each from its own operating point, so the reference filter has settled too. The
stepped slope comes from a run in which vdd steps by 1 % with 20 ps edges, read 2 to 10 ns after
the step against a run without it. ``kvdd_mhz_per_mv``, which the row supply_pushing reads, is the
larger of the two.

Figures from ``signoff sim`` of vco at each corner on 5c7d86c (schematic with estimated wire
loads):

.. list-table::
   :header-rows: 1

   * - corner
     - band, vctrl (mV)
     - frequency at 99 %, 100 %, 101 % of vdd (GHz)
     - vring at 99 % / 101 % (mV)
     - static (MHz/mV)
     - stepped (MHz/mV)
     - pushing (MHz/mV)
   * - tt
     - 1, 346.7
     - 4.48914, 4.48923, 4.48934
     - 425.270 / 425.295
     - 0.0145
     - 0.0055
     - 0.0145
   * - ss_cold
     - 0, 341.2
     - 4.50115, 4.50110, 4.50089
     - 440.067 / 440.077
     - −0.0193
     - −0.0204
     - 0.0204
   * - ss_hot
     - 0, 352.8
     - 4.49696, 4.49782, 4.49851
     - 452.888 / 453.000
     - 0.1172
     - 0.0636
     - 0.117
   * - ff_cold
     - 2, 361.6
     - 4.51604, 4.51623, 4.51637
     - 410.244 / 410.270
     - 0.0225
     - 0.0162
     - 0.0225
   * - ff_hot
     - 4, 345.0
     - 4.48934, 4.49048, 4.49261
     - 425.257 / 425.465
     - 0.2220
     - 0.0743
     - 0.222

The pushing is 0.014 to 0.222 MHz/mV, under the row's 0.5 MHz/mV at every corner and 35 (ff_hot)
to 620 (tt) times below the unregulated ring of b7e8b2a. The hot corners lead, because the loop has
least gain there and vring moves by 8 to 14 µV for every mV of vdd, against 0.8 to 1.8 µV/mV at the
other corners. There the static slope is two to three times the stepped one. We take the
difference to be the slow state of the reference filter, which takes about 4 to 11 µs (failure note
"Loop model: the regulator's gain at the crossover") and so has not followed the rail 10 ns after
the step.

Pushing by supply group
^^^^^^^^^^^^^^^^^^^^^^^

``make pushing CORNER=X VCO_RUN=...`` splits the pushing by the devices that vdd feeds. It writes
copies of ``spice/vreg.sp`` and ``spice/vco.sp`` (subckts ``vreg_split`` and ``vco_split``) in
which every vdd connection moves onto a port of its group, and runs the VCO bench's deck with those
copies at the point of a VCO bench run at the same corner. Each group has its own source. The run
moves one group at a time to 101 % of vdd, then every group at once, while the divider, the DCC
and the output buffer stay on the corner's supply. Every case solves its own operating point. A
device that no group names would fall into a group "other", so a device added to either netlist
is still counted in the whole. The run also prints the mean current of each group's source at the
nominal point.

.. list-table::
   :header-rows: 1

   * - group
     - devices on vdd
   * - pass
     - the pass device (vreg)
   * - amplifier
     - the amplifier's load diode and mirror (vreg)
   * - tuning
     - the tuning NMOS's PMOS mirror and cascode, and the cascode's bias diode (vreg)
   * - startup
     - the start-up detector's resistor, the power-on capacitor, the enable inverter's PMOS and the
       pass device's off switch (vreg)
   * - output
     - the comparators and buffers of the output and dummy stages (VCO)
   * - start
     - the start inverter's PMOS, the pull-up on b1 and its dummy on a1 (VCO)

Slopes in MHz/mV and currents in µA from ``make pushing`` at tt, ss_hot and ff_cold on 5c7d86c,
each at the point of the ``signoff sim`` run of vco at the same corner (schematic with estimated
wire loads). The row for the pass device and the amplifier together is the sum of their two
rows.

.. list-table::
   :header-rows: 1

   * - group
     - tt (band 1, 346.7 mV)
     - ss_hot (band 0, 352.8 mV)
     - ff_cold (band 2, 361.6 mV)
     - current at tt, ss_hot, ff_cold (µA)
   * - pass
     - 2.439
     - 2.914
     - 3.099
     - 1560, 1600, 1660
   * - amplifier
     - −2.326
     - −2.626
     - −3.002
     - 934, 1142, 870
   * - pass and amplifier together
     - 0.113
     - 0.288
     - 0.097
     - 2493, 2743, 2530
   * - tuning
     - −0.047
     - −0.045
     - −0.060
     - 219, 220, 273
   * - startup
     - 0.0001
     - −0.0016
     - 0.0002
     - 6.5, 5.3, 8.2
   * - output
     - −0.029
     - −0.022
     - −0.035
     - 265, 185, 396
   * - start
     - −0.0001
     - −0.0002
     - 0.0001
     - 0.02, 0.55, 0.01
   * - sum of the groups
     - 0.037
     - 0.220
     - 0.001
     -
   * - every group at once
     - 0.004
     - 0.064
     - 0.012
     -

The pass device alone gives 2.4 to 3.1 MHz/mV, because a higher vdd on its source with the gate
held opens it further. The amplifier's load alone takes off nearly as much, because the gate is
referred to vdd through the load diode and the mirror, so moving their source moves the gate by
the same amount. Together they leave 0.10 to 0.29 MHz/mV. The tuning mirror and the output stages
each take off a few hundredths of a MHz/mV, and the start-up and start groups give nothing
measurable. The pass device and the load must therefore see one vdd. Noise that reached the pass
device's source and not the load diode's would act with the full 2.4 to 3.1 MHz/mV.

The groups do not add up to the whole as they did on the unregulated ring (sum over the whole
942 % at tt, 343 % at ss_hot and 12 % at ff_cold), because the whole is a small difference of two
large slopes. An error of 1 % in either single-group slope, 0.02 to 0.03 MHz/mV, is already of the
whole's size. The whole reads 0.011 MHz/mV (tt), 0.053 (ss_hot) and 0.010 (ff_cold) below the
VCO bench's static slope, which also moves the divider, the DCC and the output buffer and takes
the slope over ±1 %. On the unregulated ring that difference was 0.05 to 0.07 MHz/mV, so it is of
the loads' size.

Jitter from supply noise
------------------------

The model bench's jitter part takes a stated supply noise, 1 mV rms spread evenly from 100 kHz to
125 MHz (a one-sided density :math:`S_v` of 8.0 × 10⁻¹⁵ V²/Hz), and passes it to the output in
two parts. The rail's part is the regulator's AC transfer :math:`T_{dd}(f)` from vdd to vring,
from an AC run of vreg alone at the ISF run's vctrl with the ring as its mean current (a noiseless
resistor) and its capacitance on vring, times the ring's sensitivity to vring :math:`K_r`. That
comes from a settled run at vctrl moved by 20 mV towards the mid tap, 3 to 5 mV of vring. The
direct part :math:`K_d` is the static pushing of the ring on vreg, from a settled run at 101 % of
vdd, less what its change of vring accounts for. It covers the output stages, the start path and
the loads on vdd. The two come from the same vdd and add as amplitudes:

.. math::

   K(f) = K_r\,T_{dd}(f) + K_d,
   \qquad
   S_{\theta,dd}(f) = \left|\frac{K(f)}{f_0}\right|^2 \frac{S_v}{(2\pi f)^2},
   \qquad
   S_{out,dd}(f) = \left|\frac{1}{1 + L(f)}\right|^2 S_{\theta,dd}(f),

with :math:`f_0` the frequency of the ISF run and :math:`L` the model's sampled open loop at each
N's lock point, the same :math:`1 - H` that the VCO's own noise goes through. The integral over
100 kHz to 125 MHz is taken as for the random sources. ``supply_jitter_ps`` is its square root,
and ``supply_noise_for_1ps_mv`` is the flat supply noise (rms, over the same band) that gives 1 ps
rms, which is 1 mV times 1 ps over ``supply_jitter_ps``.

The supply term is deterministic and comes from outside the IP, so it is never added into
``jitter_ps``, which stays the random jitter of the row random_jitter. ``phase_noise.csv`` carries
it as a column of its own after the total, and the phase-noise plot draws it dashed beside the
sources.

Estimates from ``signoff sim`` of model at tt, ss_cold and ss_hot on 5c7d86c (model, with the
ring and vreg from schematic runs with estimated wire loads). Figures of this revision at ff_cold
and ff_hot are not given here. The point is the ISF run's (band and vctrl), and the rejection is the worst
of :math:`T_{dd}` over 100 kHz to 125 MHz.

.. list-table::
   :header-rows: 1

   * - corner
     - band, vctrl (mV)
     - ring on vring (MHz/mV)
     - vring per vdd (µV/mV)
     - pushing, through vring / direct / whole (MHz/mV)
     - rejection (dB, at MHz)
     - supply jitter at N = 14, 16, 18 (ps rms)
     - supply noise for 1 ps at N = 14, 16, 18 (mV rms)
   * - tt
     - 1, 342.6
     - 23.7
     - 1.59
     - 0.038 / −0.028 / 0.010
     - 51.4 at 125
     - 0.0186, 0.0186, 0.0186
     - 53.7, 53.8, 53.7
   * - ss_cold
     - 0, 344.3
     - 27.3
     - 0.92
     - 0.025 / −0.035 / −0.010
     - 48.8 at 125
     - 0.0300, 0.0300, 0.0300
     - 33.3, 33.3, 33.3
   * - ss_hot
     - 1, 313.2
     - 15.6
     - 9.30
     - 0.146 / −0.022 / 0.123
     - 45.4 at 125
     - 0.0593, 0.0591, 0.0587
     - 16.9, 16.9, 17.0

1 mV rms of flat supply noise gives 0.019 to 0.059 ps rms, under the row's 1 ps and a thirtieth
(ss_hot) to a hundredth (tt) of the random jitter estimate of the same runs. The IP tolerates
16.9 mV rms (ss_hot) for 1 ps, against 0.071 to 0.109 mV rms in the whole run of b7e8b2a. The
model's whole pushing lies within 0.007 MHz/mV of the VCO bench's static slope at tt and ss_hot,
and is negative at ss_cold as the VCO bench's is (−0.010 against −0.019 MHz/mV), at points a few
mV of vctrl apart.

The estimate has these limits:

- The pushing is measured at one point, the 4.5 GHz point, and serves N = 14 and 16 as well, as
  the ISF does. Each N has its own loop transfer.
- The sensitivity to vring and the direct part are static slopes. The regulator's transfer is
  taken in AC, but the direct paths' own dependence on frequency is not. The VCO bench's stepped
  slope (2 to 10 ns after a 20 ps step) reads below the static one, or 0.001 MHz/mV above it at
  ss_cold.
- Only the VCO's and vreg's supply is counted. The pump, bias, divider, DCC and output buffer also
  sit on vdd, and their supply sensitivity is not measured.

Open items
----------

The reference filter keeps what the tenfold copy gave it when start falls. After a supply ramp
the power-on switch also holds it for about 200 ns. A calibration without a supply ramp (a change
of N) charges the filter through start alone, and scratch transients put it −0.71 to +1.48 mV off
the unfiltered reference 20 ns after start falls, about 1 to 2 % of the ring's frequency, which
then drifts over microseconds while the band search and the gain measurement run (failure note
"Ring supply regulator: the reference when start falls"). No bench runs that case, and it is a
pending item (``case_recalibration_reference``).

vreg's own noise stays over its target of 32 µV rms, as above (failure note "Ring supply
regulator: its own output noise").

The ring on vdd
---------------

Before the regulator, the ring took its current from vdd through two PMOS headers into its rail:
the control header, whose gate was vctrl, and the floor header, whose gate sat at vss. The floor
header carried most of the current, and its gate drive was vdd itself, so the ring's frequency
followed vdd. At the 4.5 GHz point it moved by 7.7 to 11.1 MHz for every mV on vdd on revision
6739e58, three to four times its tuning gain there (2.1 to 2.6 MHz/mV, table below). The whole run of b7e8b2a (``signoff run
signoff/maklink.toml``, schematic) read 7.6 to 11.0 MHz/mV, and 9.1 to 14.1 ps rms from 1 mV rms
of flat supply noise with the model bench's loop (failure note "VCO: the ring follows its
supply").

The VCO bench then took the pushing from two runs at 99 % and 101 % of the corner's supply, and
the model bench the same slope at the point of its ISF run from the free-running ring. Figures
from ``signoff sim signoff/maklink.toml vco --corner CORNER`` and ``signoff sim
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

``make pushing`` split that ring's pushing by the same method as above, with the headers and
capacitors of ``spice/vco.sp`` on vdd in these groups:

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
     - the band bit drivers, which also drove the bank switches' gates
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

The floor header alone gave 96 to 140 % of the whole, and the control header another 12 to 18 %
of the floor's share. The MOS capacitors worked the other way, because their plates sat on vdd,
and that part depended on the band (none at band 0, 3.8 MHz/mV at band 9). At the nominal point
the floor header carried 1.88 mA at tt, 1.26 mA at ss_hot and 2.89 mA at ff_cold, the control
header 223, 85 and 322 µA, and the output stages 232, 181 and 321 µA.

This is why resizing the headers could not help, since any header fed from vdd carries a current
that follows vdd, and why the regulator carries the capacitors' plates and the band drivers as
well. Those alone gave −0.7 to −4.7 MHz/mV. The output stages could stay on vdd.

The model bench's estimate of the jitter from 1 mV rms of flat supply noise, then taken through
the static pushing alone, on revision 6739e58 (model, with the pushing from schematic runs of the
VCO), with the random jitter estimate of the same runs:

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

The regulator's targets followed from these. The largest ratio of supply to random jitter, 22.3
at ss_cold for N = 18, asked for 27 dB of rejection with a noiseless regulator and 30 dB with the
budget split evenly. Its own noise was to stay under 0.0703 mV for 1 ps times the random 0.637 ps
over √2, which is 32 µV rms, 2.8 nV/√Hz if flat. The rail sat at 502 to 512 mV at ss_cold and 463
to 469 mV at ss_hot, which left 153 mV under 0.665 V for a pass device. The ring drew 1.5 mA
(ss_hot) to 3.5 mA (ff_cold) at 0.35 V in the band nearest 4.5 GHz, and at most 17 µA more or less
between adjacent bands at one vctrl (ff_cold).

What the benches print
----------------------

.. list-table::
   :header-rows: 1

   * - figure
     - bench
     - meaning
   * - ``kvdd_mhz_per_mv``
     - vco
     - pushing at the 4.5 GHz point, the larger of the static and the stepped slope
   * - ``kvdd_static_mhz_per_mv``, ``kvdd_step_mhz_per_mv``
     - vco
     - the slope over vdd at 99 % and 101 %, and 2 to 10 ns after a 1 % step
   * - ``kvdd_band``, ``kvdd_vctrl_mv``
     - vco
     - the point where it is taken
   * - ``kvdd_f_low_ghz``, ``kvdd_f_nominal_ghz``, ``kvdd_f_high_ghz``, ``kvdd_vdd_low_mv``, ``kvdd_vdd_high_mv``, ``kvdd_vring_low_mv``, ``kvdd_vring_high_mv``
     - vco
     - the frequencies and rails that the static slope comes from, and the two supplies
   * - ``kvdd_step_f_reference_ghz``, ``kvdd_step_f_stepped_ghz``
     - vco
     - the frequencies that the stepped slope comes from
   * - ``rejection_LOAD_worst_db``, ``rejection_LOAD_worst_mhz``, ``regulator_rejection_db``
     - supply
     - worst rejection over 100 kHz to 125 MHz at the lightest and heaviest load, and the lesser
   * - ``loop_LOAD_dc_gain_db``, ``loop_LOAD_unity_mhz``, ``loop_LOAD_phase_margin_deg``, ``regulator_phase_margin_deg``
     - supply
     - the regulator's loop at each load, and the lesser margin
   * - ``headroom_mv``, ``headroom_supply_mv``, ``headroom_dropout_mv``
     - supply
     - how far vdd may fall before vring falls 1 %, that supply, and the drop across the pass device
   * - ``band_step_peak_mv``, ``band_step_settle_ns``, ``band_step_current_ua``
     - supply
     - vring's largest excursion and settling after the band steps, and the ring's current step
   * - ``noise_LOAD_uv``, ``regulator_noise_uv``
     - supply
     - vreg's own noise on vring over 100 kHz to 125 MHz, and the larger
   * - ``regulator_current_LOAD_ua``, ``regulator_overhead_LOAD_ua``
     - supply
     - vdd current, and that less the ring model's
   * - ``supply_pushing_mhz_per_mv``, ``supply_line_uv_per_mv``, ``supply_rail_mhz_per_mv``, ``supply_direct_mhz_per_mv``
     - model
     - static pushing at the ISF run's point, vring per vdd, and the parts through vring and direct
   * - ``rail_sensitivity_mhz_per_mv``, ``supply_rejection_worst_db``
     - model
     - the ring's sensitivity to vring, and the worst of vreg's transfer from vdd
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

The supply bench took 74 to 144 s of CPU a corner by its own ``cpu_s`` in the runs above, the
longest at ff_hot. ``make pushing`` runs eight decks of the VCO bench's form and took 117 to 138 s
of CPU a corner (tt, ss_hot and ff_cold). Each ``make pushing`` run writes into one shared run
folder, so the corners run one after another. Before the regulator, the VCO bench's pair of supply
runs took 11 to 14 s of CPU a corner and ``make pushing`` 66 to 78 s.
