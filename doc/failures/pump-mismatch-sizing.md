# Pump mismatch: sizing tries toward the 3 % stretch row

The first pump read `mismatch_pct` = 8.73 % at tt, worst of seeds 1 to 8 (seed 4), with a spread of 4.6 % over the seeds. We resized the matched devices in scratch copies of `spice/cp.sp` and ran the pump bench on each (`signoff sim signoff/maklink.toml pump --corner tt`, schematic with estimated wire loads). The seeds draw the same normal deviates in every try, because the device order does not change, so the tries compare seed by seed. None reaches 3 %. T4 is now in the project's netlist, and the others are not.

To see where the mismatch comes from, a scratch script shifted one transistor at a time by its own sigma (10 mV/sqrt(nfin)) and ran the UP and DN DC sweeps from the nominal operating point. The root sum of squares of those shifts is the linear sigma below, the largest of vctrl 0.2, 0.34 and 0.5 V. In the first pump the largest terms are Nuptail (2.7 %), Noutbias (2.1 %), Nreptail (2.1 % at 0.5 V), Ndntail (1.6 %), Ndnbias (1.3 %) and Nrepbias (1.2 %). The replica amplifier's inputs and mirror and the 1- and 2-fin diode loads add 0.5 to 0.9 % each, and the bias block under 0.03 %. The DN current follows the replica through the MUX, which is why the replica tail weighs about as much as the DN tail.

| try | change from the first pump | worst of 8 seeds | spread over seeds | linear sigma | net charge at 0.24 / 0.46 V | DN turn-on at 0.2 V | bp_settle_ns | area, resized devices / whole pump |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| T0 | none | 8.73 % | 4.62 % | 4.55 % | -2.26 / -0.53 ps | 7.9 ps | 0.62 | 6.0 / 1300 fin-um |
| T1 | Nbiasdiode, Nuptail, Ndntail 96 fins l=160n, Nreptail 48 fins l=160n; the replica amplifier's tail, the bp sink and the offn buffer's tail and sink scaled the same way to keep their currents | 5.95 % | 3.42 % | 3.69 % | -2.44 / -0.18 ps | 7.8 ps | 1.21 | 62 / 1356 |
| T2 | T1, and the mirror (Ndnbias, Noutbias, Nrepbias and the three diode loads) at twice the fins and twice the length | 5.61 % | 3.06 % | 3.17 % | -6.16 / -3.75 ps | 13.3 ps | 1.15 | 67 / 1362 |
| T3 | T2, and the replica amplifier's inputs at 32 fins and its mirror at 8 fins l=160n | 4.48 % | 2.59 % | 3.08 % | -6.17 / -3.71 ps | 13.3 ps | 1.19 | 71 / 1365 |
| T4 | T1 with the replica amplifier of T3, mirror as now | 5.34 % | 2.80 % | 3.61 % | -2.44 / -0.16 ps | 7.8 ps | 1.27 | 65 / 1360 |
| T5 | T4 with the diode and main tails at 384 fins l=640n and the replica tail at 192 | 4.47 % | 2.05 % | 3.11 % | -2.76 / -0.68 ps | 7.8 ps | 13.7 | 958 / 2253 |
| T6 | T4 with the mirror at twice the length and the same fins | 6.15 % | 2.83 % | 3.06 % | -1.95 / +0.82 ps | 9.7 ps | 2.53 | 67 / 1362 |

Area is the sum of fins times drawn length. The whole pump is dominated by its MOS capacitors (about 1290 fin-um).

What the tries show:
- The tails can grow cheaply. Four times the fins at four times the length (T1) keeps the DN timing and the net charge, costs 56 fin-um and takes the worst seed from 8.7 to 6.0 %. It doubles the settling after cp_en (bp 0.62 to 1.21 ns), because nbias has 16 times the gate capacitance. The term of each tail falls by about 1.6 rather than 2, because the longer devices sit closer to weak inversion (nbias fell from 356 to 341 mV). Another four times (T5) halves the tail terms again, but nbias then has 256 times the present gate capacitance behind the 2-fin transmission gate, and nbias and bp take 8.9 and 13.7 ns to settle after cp_en instead of 0.4 and 0.6 ns. That try would need a larger pass gate.
- The mirror is what is left, at about 2.9 % linear sigma in T4 and T5, and it does not grow for free. Noutbias and Noutload are switched at their gates (bpo and dnop), so their gate capacitance sets the DN turn-on. Twice the fins and length (T2) cut the mirror's terms by only a quarter, slowed the DN turn-on from 7.8 to 13.3 ps and put the net charge at 0.24 V at -6.2 ps, outside the project's row of +-5 ps. Twice the length alone (T6) lowers the linear sigma to 3.1 % but adds 0.75 % of systematic mismatch and doubles bp_settle_ns.
- The replica amplifier's offset is worth about 1 % of worst seed at this stage (T3 against T2, T4 against T1) and costs nothing else that the bench measures.

So 3 % worst of 8 seeds needs the mirror's share cut by about three, which by the specification's 1/sqrt(fins) rule is about nine times its fins. With the gate-switched copy that cannot be had without losing the net-charge row. The sizing that can land now is T4 (tails and replica amplifier). We ran it at the two slow corners as well, against the pump bench of the first pump at the same corners:

| corner | worst of 8 seeds, first / T4 | spread, first / T4 | nominal mismatch, first / T4 | net charge at 0.24 / 0.46 V, T4 | bp_settle_ns, first / T4 |
| --- | --- | --- | --- | --- | --- |
| ss_cold | 10.14 / 6.20 % | 5.44 / 3.47 % | 0.37 / 0.12 % | -1.62 / +0.39 ps | 0.71 / 1.35 |
| ss_hot | 11.18 / 7.77 % | 4.81 / 3.00 % | 2.92 / 3.71 % | -1.52 / +1.34 ps | 0.47 / 0.91 |

At ss_hot the resized pump has more nominal mismatch (3.71 against 2.92 %), and the seeds' figures lean positive with it. T4 alone has not been run at ff_cold or ff_hot, and T4 with the upb dummy fix has (below). Reaching 3 % needs the copy's switching moved off its gates, or a larger switch drive for bpo and dnop. That is a change of topology, not of sizing.

## T4 in the pump

T4 went into `spice/cp.sp` together with the upb dummy fix (note "Pump: upb's dummy pass devices carry more gate charge than dnb's real ones"). The pump bench was run at every corner on the project with both changes (`signoff sim signoff/maklink.toml pump --corner X`, one corner at a time, schematic with estimated wire loads). The figures before come from the pump bench of the whole `signoff run` of `.ci/run` on a clean clone of revision 5493435, which has the first pump.

| corner | worst of 8 seeds, before / after | spread, before / after | nominal mismatch, before / after | net charge at 0.24 / 0.46 V, after | bp_settle_ns, before / after |
| --- | --- | --- | --- | --- | --- |
| tt | 8.73 / 5.34 % | 4.62 / 2.80 % | 0.22 / 0.03 % | -2.56 / -0.24 ps | 0.62 / 1.27 |
| ss_cold | 10.14 / 6.24 % | 5.44 / 3.47 % | 0.37 / 0.11 % | -1.65 / +0.41 ps | 0.71 / 1.35 |
| ss_hot | 11.18 / 7.77 % | 4.81 / 3.00 % | 2.92 / 3.71 % | -1.65 / +1.22 ps | 0.47 / 0.91 |
| ff_cold | 8.42 / 6.32 % | 4.46 / 2.85 % | 0.05 / 0.02 % | -3.00 / -1.05 ps | 0.60 / 1.04 |
| ff_hot | 7.39 / 4.36 % | 3.87 / 2.32 % | 0.29 / 0.13 % | -3.19 / -0.88 ps | 0.45 / 0.92 |

T4 alone, rerun in a scratch copy at tt, gave the figures of the table of tries (5.34 %, 2.80 %, -2.44 ps at 0.24 V, 7.8 ps, 1.27 ns), with -0.15 against -0.16 ps at 0.46 V. The seeds at tt are the same with and without the dummy fix, which moves no device's order or fins.

The tries above did not look at the UP timing, and T4 moves it. At vctrl 0.5 V UP now turns off about 2 ps earlier and turns on about 0.4 ps later at every corner, so `delta_up_minus_dn_0p5_ps` moved by 2.1 to 2.5 ps, to -2.25 ps at tt and -5.47 ps at ss_hot, against 2 ps for this term in the static-error budget. The tail node has four times the drain capacitance, and the UP current now overshoots at turn-on (141 against 108 uA peak at tt, T4 alone) and falls faster at turn-off. The charge does not follow the delays. Integrated over the pulse at 0.5 V, UP gains 0.08 fC on DN at tt (T4 alone) and 0.10 fC at ff_hot (both changes), and behind the PFD the net charge at 0.46 V moved by -0.03 to +0.36 ps. At 0.2 V the same term improved, to +0.2 to +1.8 ps against +1.4 to +2.5 ps. The current with cp_en low rose by up to 6 nA (42.1 against 35.8 nA at ff_hot), which we have not traced.

The worst seed is still 1.5 to 2.6 times the stretch row, and what is left is mostly the mirror.
