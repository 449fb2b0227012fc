Random jitter estimate
======================

ngspice has no periodic noise analysis, and its devices are silent in a transient, so the
random jitter of maklink is a model estimate. We take the VCO's impulse sensitivity function
(ISF) from charge kicks in a transient of the transistor ring, the device noise densities from
``.noise`` at operating points of the ring, the ring supply regulator (vreg), pump, bias and
reference inverter, and pass every source through the loop model's own transfer to the output.
Every figure in these notes is such an estimate from the ISF and ``.noise``, not a noise
simulation. The model bench
(``maklink/noise.py``, called at the end of ``maklink.fit.model_bench``) prints the figures, and
the row random_jitter reads ``jitter_ps`` (at most 5 ps rms from 100 kHz to 125 MHz).

The VCO
-------

ISF from charge kicks
^^^^^^^^^^^^^^^^^^^^^

The ring runs at its 4.5 GHz point, which is the band that the cold start selects for N = 18
at the vctrl where the model puts that band on 4.5 GHz. When that band can't reach 4.5 GHz
inside 0.2 to 0.5 V, the band whose 4.5 GHz vctrl lies nearest the mid tap is used instead. The
deck is the model bench's own VCO deck (the ring with its divider, the DCC with its buffer into
50 fF and a kit inverter on cnt_clk), with the ring on vreg. It runs with trap at 200 steps a
cycle from an operating point with the ring held (a1 low, b1 high), because a kicked start under
``uic`` would bring vreg up from 0 V with its reference filter empty (failure note "Model bench:
ring runs behind the regulator").

Two level runs of the same deck, one at 101 % of vdd and one at vctrl moved by 20 mV towards the
mid tap, give the supply pushing and the ring's sensitivity to vring (supply noise notes, section
"Jitter from supply noise"). Two periods after the time by which both have settled, the ISF run
puts 20 triangular
kicks of 1 fC (4 ps wide at the base) into a1, two cycles and a little more apart, so that their
phases step over 1.1 cycles. Two more kicks go into vring, the common source of the ring's PMOS
devices. The rising edges of vco_out are fitted as

.. math::

   t_n = t_0 + n T + p\,(-1)^n + \sum_k \Delta_k\,[t_n > t_k],

leaving out the first edge after each kick. The alternating term takes up the divider's load,
which makes alternate periods differ by about 0.3 ps. The step :math:`\Delta_k` over the
charge gives the sensitivity :math:`h(\phi) = \Delta t / q` in s/C (positive when the edges come
later), at the phase of the kick after the last rising crossing of a1 through the middle of its
swing. In scratch runs at tt the second edge after a kick had settled to well under 1 % of its
step, the first edge was still off by up to 10 %, and 2 fC kicks gave steps within 10 % of
twice those of 1 fC. The fit left 0.4 fs rms at tt against steps of up to 450 fs on the ring
before the regulator, and leaves 1.0 to 3.4 fs rms in the runs below. The bench fails the ISF
when the residual passes 2 % of the largest step. We checked the fit once, on the ring before the
regulator, against a kick-free copy of the tt run (same deck without the kick sources, run
outside the bench): taken as the change of the edge offset to the copy, 21 of the 22 steps agreed with the
fit within 7 fs and one within 20 fs of 342 fs, 2.5 % rms. The rest is the divider's 18-cycle
pattern, which the alternating term does not follow, and the copy would cost another 85 s of CPU
a corner, so the bench keeps the fit.

The other seven ring nodes are copies of a1 shifted in phase, and the latches drive the ring
nodes themselves, so a1's ISF stands for every node. The bench does not kick them.

Device noise at the cycle's phases
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The noise deck holds the eight ring nodes and vring at their voltages at 12 phases of one
kick-free cycle of the ISF run, each through a voltage source, and lets the stack and bank nodes
settle. vreg is left out, because vring is held, and its own noise is a source of its own (below).
``.noise`` (default sparse solver, since KLU breaks it) then gives each device's noise
current into a1 and into the rail at 0.1, 1 and 10 MHz, split into flicker (``1overf``) and the
rest, which we count as white. The kit's BSIM-CMG cards set no noise parameters, so the model's
default flicker and thermal noise apply, and ``.noise`` reports both for every device. The
reader of the noise files fails on a non-finite or negative density, and on device densities
that do not add up to the file's total, so a device whose noise comes out negative can't read
as quiet. A scratch copy of the tt deck at 24 phases gave L(1 MHz) within 0.1 dB of the bench's
12 phases, and 8 phases were 0.3 dB off.

The operating points need care. The deck puts 1 GΩ from every node to ground, without which
operating points failed at ff_cold. On the ring before the regulator that shunt let some phases
at tt converge to false points until the deck started the supply headers' nodes from the run's
own levels (failure note "Jitter estimate: operating points of the ring noise deck"), and the
24-phase tt copy gave the same densities with and without the shunt. A false point showed as one
device hundreds of times noisier at one phase, so the bench fails when a device comes out more
than ten times noisier than the largest median over the phases of any device.

A device that reaches both a1 and the rail (the stage and latch PMOS) carries its current from
one into the other, so its drift rate is :math:`r = (h_{a1} - h_{rail})\,i`, and a device to
ground has :math:`r = h_{a1} i`. White noise adds over the cycle as the mean square, and flicker,
which is slow, only through its mean over the cycle:

.. math::

   S_r = 8 \sum_{d} \overline{(h_{a1} m_d - h_{rail} m'_d)^2},
   \qquad
   S_{r,1/f}(f) = 8 \sum_{d} \Bigl(\overline{h_{a1} m_d(f) - h_{rail} m'_d(f)}\Bigr)^2,

with :math:`m_d` and :math:`m'_d` the densities (A/√Hz) of a1's devices into a1 and into vring.
Before the regulator a second sum took the ring's supply headers and bleeder, which fed the rail
alone. a1's devices are those whose current into a1 is at least a tenth of their current into
vring. The next stage's PMOS and the latch onto b1 have a1 only on their gates, and they belong to
their own nodes. Counted with a1 as well, their rail noise had raised the white rate by half and
L(1 MHz) by 1.5 dB in a first version.
The flicker sum is fitted with a power law through its three frequencies. The free-running
timing density is :math:`S_\theta(f) = (S_r + S_{r,1/f}(f)) / (2\pi f)^2` (s²/Hz, one-sided),
and the phase noise is :math:`L(f) = \tfrac12 (2\pi f_0)^2 S_\theta(f)`.

The ISF is only measured at the 4.5 GHz point, so the same VCO timing density serves N = 14
and 16 as well.

Loop sources
------------

.. list-table::
   :header-rows: 1

   * - source
     - noise
     - to the output
   * - pump
     - ``.noise`` of the output current into vctrl held at the lock point, at the trimmed code,
       with UP and DN both on as in the overlap at lock, and the pump's own bias block (one pump
       and bias for each N in one deck). The pump devices' share is gated by the overlap
       :math:`t_{on}` of the model (white density times :math:`t_{on} f_{ref}`, flicker times its
       square)
     - :math:`L/(1+L)\cdot T/I_{cp}`
   * - bias
     - the bias block's devices (reference amplifier, Rref, the DAC units) in the same run,
       gated the same way. No bias reaches the VCO, because the ring sees vctrl only through
       vreg, which has a reference of its own, and its output stages bias themselves
     - as the pump
   * - resistor
     - 4kTR of the filter's R at the corner's temperature and res_scale (the filter uses an
       ideal resistor)
     - through C2's share :math:`C_1/(C_1 + C_2 + sRC_1C_2)`, the VCO's gain and
       :math:`1/(1+L)`
   * - reference
     - ``.noise`` of ref_in from a kit inverter into the PFD, with the inverter's input at its
       own trip point (a self-biased copy of the cell through a noiseless buffer) and the PFD's
       nodes held at its reset state. The white part over 1 kHz to 1 THz, sampled once a
       period, and the flicker part, over the slope of ref_in on the bench's 15 ps edge (a deck
       of its own)
     - :math:`L/(1+L)`
   * - regulator
     - ``.noise`` of vring from vreg alone at the ISF run's vctrl, with the ring as its mean
       current at the rail's level (a noiseless resistor) and its capacitance on vring
     - the ring's sensitivity to vring over :math:`f_0`, then as the VCO, through
       :math:`1/(1+L)`

:math:`L` is the model's sampled open loop (``maklink.model.sampled_open_loop``) at the lock
point of each N, at the band and code that the cold start selects, so the VCO's noise is
high-passed and the others are low-passed with their own transfers. An N whose loop has no
positive phase margin has no locked state to take noise from, so the bench prints no jitter for
it and says why. With the planted pump fault no N is stable, and the jitter decks are not run.

The reference figure is on the pessimistic side. At its trip point the inverter's output noise
is the stationary one with the cell's whole gain, which the output never reaches during a 10 ps
edge.

The regulator's density on vring :math:`S_{reg}` moves the ring as a noise on its rail does,
so its free-running timing density is :math:`(K_r / f_0)^2 S_{reg} / (2\pi f)^2`, with
:math:`K_r` the ring's sensitivity to vring from the level runs.

Not in the estimate: the PFD's, divider's, DCC's and output buffer's own device noise. Noise on
vdd is not random device noise of the IP, so it has its own figure beside the estimate (supply
noise notes, section "Jitter from supply noise"). It is never added into ``jitter_ps``.

Integration
-----------

Each source's output timing density is integrated from 100 kHz to 125 MHz on 241 log-spaced
points, taking it as a power law between points, which is exact for a flat or a 1/f² density.
``jitter_ps`` is the square root of the sum, and ``jitter_SOURCE_ps`` is each source alone, so
their squares add up to the total.

What the bench prints
---------------------

.. list-table::
   :header-rows: 1

   * - figure
     - meaning
   * - ``jitter_ps``
     - printed once for each N, so the row holds every value
   * - ``jitter_nN_ps``, ``jitter_SOURCE_nN_ps``
     - the total and each source's share at N (SOURCE is vco, pump, resistor, bias, reference
       or regulator)
   * - ``jitter_worst_n``, ``jitter_SOURCE_ps``
     - the N with the largest total, and the shares there
   * - ``vco_pn_1mhz_dbc_hz``, ``vco_pn_10mhz_dbc_hz``
     - free-running L(f) of the VCO at its 4.5 GHz point
   * - ``vco_flicker_corner_mhz``
     - where the VCO's 1/f³ part meets its 1/f² part
   * - ``regulator_noise_uv``, ``regulator_noise_1mhz_nv``, ``regulator_noise_10mhz_nv``
     - vreg's own noise on vring over 100 kHz to 125 MHz (rms), and its density at 1 and 10 MHz
   * - ``ring_f_ghz``, ``ring_vring_mv``, ``ring_current_ma``, ``ring_capacitance_pf``
     - the ring at the ISF run's point, as vreg's load
   * - ``rail_sensitivity_mhz_per_mv``
     - the ring's sensitivity to vring, from the level run at the moved vctrl
   * - ``isf_a1_rms_ps_per_fc``, ``isf_a1_dc_ps_per_fc``, ``isf_rail_ps_per_fc``
     - rms and mean of a1's ISF over the cycle, and vring's (mean of its kicks)
   * - ``isf_residual_fs``, ``isf_rail_spread_ps_per_fc``
     - rms residual of the edge fit, and the spread of the rail kicks
   * - ``reference_edge_jitter_fs``
     - rms jitter of one reference edge
   * - ``supply_jitter_ps``, ``supply_noise_for_1ps_mv`` and their ``_nN`` forms
     - jitter from 1 mV rms of flat supply noise, and the supply noise that gives 1 ps rms,
       each printed once for each N (see the supply noise notes)
   * - ``jitter_cpu_s``
     - CPU of the jitter part, its ngspice runs included

The bench also prints the line "random jitter: a model estimate from the VCO's ISF and .noise
device densities, not a noise simulation", and writes ``phase_noise.csv`` into its run folder:
a comment line naming the bench, then
``frequency_hz,vco,pump,resistor,bias,reference,regulator,total,supply`` in dBc/Hz,
single-sideband at the output, at the worst N. The total is the random sources' sum and leaves
the supply column out. The bench also prints the three devices with the largest share of vreg's
noise at 1 and 10 MHz.

Results
-------

Model estimates from the ISF and ``.noise``, from ``signoff sim`` of model at tt, ss_cold and
ss_hot on 5c7d86c (schematic netlists with estimated wire loads). Figures of this revision at
ff_cold and ff_hot are not given here. The shares are at the worst N, and their squares add up to
the square of its total.

.. list-table::
   :header-rows: 1

   * - corner
     - jitter at N = 14, 16, 18 (ps)
     - VCO
     - pump
     - resistor
     - bias
     - reference
     - regulator
     - VCO L(1 MHz) (dBc/Hz)
     - jitter CPU (s)
   * - tt
     - 1.800, 1.782, 1.797
     - 0.693
     - 0.300
     - 0.355
     - 0.022
     - 0.097
     - 1.591
     - −88.9
     - 131
   * - ss_cold
     - 1.999, 2.008, 1.990
     - 0.701
     - 0.370
     - 0.396
     - 0.023
     - 0.116
     - 1.798
     - −89.0
     - 153
   * - ss_hot
     - 1.696, 1.689, 1.678
     - 0.668
     - 0.335
     - 0.329
     - 0.046
     - 0.158
     - 1.477
     - −89.5
     - 177

The worst N is 14 at tt and ss_hot and 16 at ss_cold, and the three N lie within 1.2 % of each
other. The estimate is 1.7 to 2.0 ps, inside the row's 5 ps, against 0.46 to 0.79 ps before the
regulator (whole run of b7e8b2a). vreg's own noise is now the largest source at every corner run,
1.48 to 1.80 ps, which is 76 to 80 % of the power. The other sources together give 0.83 to
0.89 ps, and of those the VCO's share rose from 0.38 to 0.69 ps at tt, with the ring on a lower
rail (426 against about 510 mV at tt) and a larger ISF (below). The free-running L(1 MHz) of
−88.9 to −89.5 dBc/Hz meets the architecture's budget of −85 dBc/Hz at the three corners.

vreg's own noise from the same runs, with the three devices that the bench prints as the largest
shares of its density:

.. list-table::
   :header-rows: 1

   * - corner
     - own noise (µV rms)
     - density at 1 / 10 MHz (nV/√Hz)
     - ring on vring (MHz/mV)
     - largest shares at 1 MHz
     - largest shares at 10 MHz
   * - tt
     - 56.2
     - 8.65 / 4.68
     - 23.7
     - ``rfilter`` 60 %, ``rtop`` 8 %, ``ncoremp`` 5 %
     - ``rtop`` 27 %, ``rbottom`` 11 %, ``ninref`` 9 %
   * - ss_cold
     - 51.9
     - 6.72 / 4.48
     - 27.3
     - ``rfilter`` 45 %, ``rtop`` 12 %, ``rbottom`` 5 %
     - ``rtop`` 28 %, ``rbottom`` 11 %, ``nloadmirror`` 9 %
   * - ss_hot
     - 73.1
     - 9.22 / 6.45
     - 15.6
     - ``rfilter`` 42 %, ``rtop`` 12 %, ``ncoremp`` 5 %
     - ``rtop`` 24 %, ``rbottom`` 9 %, ``ninref`` 8 %

Noise on vring reaches the output like the VCO's own, so it counts most near the loop's
bandwidth (12 MHz), where :math:`1/(1+L)` has opened and :math:`1/f^2` is still large. There the
divider's resistors lead. At 1 MHz the reference filter's 1 MΩ leads, whose noise the 32 kHz
filter has not yet taken off. vreg's target of 32 µV rms (supply noise notes, section "Targets
and results") assumed flat noise, and the failure note "Ring supply regulator: its own output
noise" records where the noise comes from.

The supply term of the same runs stays outside ``jitter_ps``. 1 mV rms of flat noise on vdd gives
0.0186 ps rms at tt, 0.0300 ps at ss_cold and 0.0587 to 0.0593 ps at ss_hot, and 53.7 to 53.8,
33.3 and 16.9 to 17.0 mV rms of such noise give 1 ps. Before the regulator that noise gave 9.1 to
14.1 ps rms, 0.071 to 0.109 mV rms gave 1 ps (whole run of b7e8b2a), and the supply term was 16 to
22 times the random estimate. It is now a thirtieth to a hundredth of it (supply noise notes,
section "Jitter from supply noise").

The VCO's own figures from the same runs (ISF values in ps/fC, vring's from its two kicks):

.. list-table::
   :header-rows: 1

   * - corner
     - band, vctrl (mV)
     - a1 ISF rms, mean
     - vring ISF
     - flicker corner (MHz)
     - VCO L(10 MHz) (dBc/Hz)
     - reference edge (fs rms)
   * - tt
     - 1, 343
     - 0.358, −0.002
     - −0.008
     - 0.044
     - −109.1
     - 213
   * - ss_cold
     - 0, 344
     - 0.426, −0.040
     - −0.017
     - 0.068
     - −109.3
     - 265
   * - ss_hot
     - 1, 313
     - 0.329, −0.002
     - −0.013
     - 0.059
     - −109.7
     - 360

A kick into vring now moves the edges by 0.008 to 0.017 ps/fC, against 0.135 to 0.315 ps/fC on the
ring's own rail before the regulator, since vring carries the regulator's 60 pF. The flicker
corner fell from 0.18 to 0.68 MHz to under 0.07 MHz with the supply headers gone, which carried a
quarter to a half of the drift rate at 1 MHz.

Before the regulator
^^^^^^^^^^^^^^^^^^^^

The ring then ran from vdd through two supply headers. Model estimates from ``signoff sim
signoff/maklink.toml model --corner CORNER`` at each corner on revision c71de08 (schematic
netlists), with the model bench's decks run two at a time instead of three, which changes no
figure. The shares are at the worst N.

.. list-table::
   :header-rows: 1

   * - corner
     - jitter at N = 14, 16, 18 (ps)
     - VCO
     - pump
     - resistor
     - bias
     - reference
     - VCO L(1 MHz) (dBc/Hz)
     - jitter CPU (s)
   * - tt
     - 0.582, 0.575, 0.569
     - 0.382
     - 0.288
     - 0.316
     - 0.022
     - 0.099
     - −92.9
     - 127
   * - ss_cold
     - 0.663, 0.649, 0.637
     - 0.434
     - 0.347
     - 0.343
     - 0.023
     - 0.117
     - −91.9
     - 114
   * - ss_hot
     - 0.786, 0.778, 0.773
     - 0.590
     - 0.340
     - 0.355
     - 0.039
     - 0.160
     - −89.9
     - 130
   * - ff_cold
     - 0.455, 0.454, 0.449
     - 0.283
     - 0.241
     - 0.255
     - 0.016
     - 0.060
     - −94.6
     - 167
   * - ff_hot
     - 0.542, 0.538, 0.535
     - 0.410
     - 0.231
     - 0.256
     - 0.021
     - 0.080
     - −92.8
     - 145

N = 14 was the worst N at every corner, by 1 to 4 %. The largest estimate was 0.79 ps at ss_hot,
and the VCO was the largest source at every corner, followed by the resistor and the pump, which
lay close together. The free-running L(1 MHz) was −89.9 to −94.6 dBc/Hz. The VCO's own figures
from the same runs (ISF values in ps/fC, the rail's from its two kicks):

.. list-table::
   :header-rows: 1

   * - corner
     - band, vctrl (mV)
     - a1 ISF rms, mean
     - rail ISF
     - flicker corner (MHz)
     - headers' share at 1 MHz (%)
     - reference edge (fs rms)
   * - tt
     - 5, 323
     - 0.222, −0.059
     - −0.196
     - 0.37
     - 38
     - 213
   * - ss_cold
     - 4, 306
     - 0.288, −0.070
     - −0.283
     - 0.47
     - 45
     - 265
   * - ss_hot
     - 0, 391
     - 0.356, −0.106
     - −0.315
     - 0.22
     - 32
     - 360
   * - ff_cold
     - 9, 341
     - 0.148, −0.058
     - −0.146
     - 0.68
     - 52
     - 123
   * - ff_hot
     - 5, 418
     - 0.183, −0.044
     - −0.135
     - 0.18
     - 23
     - 166

The ring's supply headers carried a quarter to a half of the VCO's drift rate at 1 MHz, and their
share was largest at the cold corners.

With the planted pump fault (``fault_pump_swapped_outputs``, in a scratch copy with the patch
applied, ``signoff sim signoff/maklink.toml model --corner tt``) the bench printed, for each N,
that the loop has no lock point with a positive phase margin, ran none of the jitter decks, and
left random_jitter without a value beside the failing phase margin.

Run time
--------

The jitter part took 131 to 177 s of CPU a corner by its own ``jitter_cpu_s`` in the runs of
5c7d86c above, with other simulations sharing the machine. It now adds the two level runs before
the ISF run and the regulator's AC and ``.noise`` deck. Before the regulator it took 114 to
167 s in the runs of c71de08, when the bench's block measurements took 95 to 115 s, against 79 s
at tt in a quieter run. The ISF run was most of it (a kick-free copy of the tt run took 88 s
alone), and the ring noise deck, which follows it, about 25 s. The pump and reference decks run
beside the ISF run, two ngspice processes at a time. The fault run above runs none of them.
