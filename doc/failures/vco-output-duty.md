# VCO output duty below 50 %

The VCO's output buffers were vdd inverters on a1 and b1, while the rings swing from 0 V to their own rail (0.45 to 0.56 V over the runs below, with peaks up to 0.59 V). The first inverter tripped near 0.35 V, well above the ring's midpoint, and the ring edges are slow (about 16 mV/ps at tt), so out and outb rose late and fell early. They ran at 41.5 to 44.1 % duty at every band's 4.5 GHz point and corner, which is outside the 45 to 55 % input that the DCC bench tests. This is case R8 of the design review.

A stage that trips at the ring's own midpoint would not be enough. A ring node measured at the middle of its own swing runs at 47.0 to 49.6 %, because its rising and falling edges have different shapes. The difference a1 − b1 crosses zero exactly every half period, though, because the two rings are copies of each other in antiphase (50.000 % at tt, band 4). The fix is a differential first stage on each node pair. It is a PMOS pair on a1 and b1 with an NMOS mirror load and a tail tied on at vss, followed by the two inverters of the old buffer. The dummy buffers on a2 to a4 and b2 to b4 got the same stage, so every phase keeps an equal load. The stage is now in the VCO netlist, exactly as studied below, and the VCO bench measures out and outb at every band's 4.5 GHz point (last section).

## Study runs

Every figure in this and the next three sections comes from schematic netlists with the estimated wire loads, in scratch copies of the project. The study bench was `signoff sim signoff/maklink.toml vcoduty --corner X`, a bench that exists only in those copies and is not committed. It ran the old VCO and the proposed one (as a second cell) with the loads of the loop bench's VCO fit, which are the divider by 18 on out, and the enabled DCC with the output buffer into 50 fF on outb, plus 1 fF of wire on each. Each point starts from the ring kick (a1 at 0 V, b1 at vdd), runs at a 1.5 ps step limit for 0.1 ns plus 6.5 periods at 4.5 GHz, and measures duty at vdd/2 over the four or five whole periods after the second rising edge of out. The 4.5 GHz point of each band came from interpolating the VCO table of the last whole CI run at that corner, and every point landed within 0.7 % of 4.5 GHz. Only bands that reach 4.5 GHz within vctrl 0.2 to 0.5 V in that table were run.

## Duty at 4.5 GHz

| corner | band | vctrl (V) | f (GHz) | out, outb old (%) | out, outb proposed (%) | VCO supply old, proposed (mA) |
|---|---|---|---|---|---|---|
| tt | 4 | 0.438 | 4.501 | 42.9, 42.9 | 49.7, 49.7 | 2.13, 2.31 |
| tt | 5 | 0.321 | 4.514 | 43.3, 43.3 | 49.7, 49.7 | 2.16, 2.34 |
| ss_cold | 3 | 0.416 | 4.486 | 43.8, 43.8 | 49.8, 49.8 | 1.58, 1.71 |
| ss_cold | 4 | 0.304 | 4.523 | 44.1, 44.1 | 49.8, 49.8 | 1.60, 1.73 |
| ss_hot | 0 | 0.390 | 4.500 | 42.8, 42.8 | 49.6, 49.6 | 1.40, 1.53 |
| ss_hot | 1 | 0.215 | 4.511 | 43.6, 43.6 | 49.6, 49.6 | 1.44, 1.56 |
| ff_cold | 8 | 0.434 | 4.496 | 42.8, 42.8 | 49.6, 49.6 | 3.21, 3.48 |
| ff_cold | 9 | 0.342 | 4.505 | 43.1, 43.1 | 49.6, 49.6 | 3.26, 3.52 |
| ff_cold | 10 | 0.231 | 4.526 | 43.5, 43.4 | 49.6, 49.6 | 3.35, 3.61 |
| ff_hot | 5 | 0.420 | 4.500 | 41.5, 41.5 | 49.4, 49.4 | 2.92, 3.16 |
| ff_hot | 6 | 0.262 | 4.529 | 42.4, 42.4 | 49.4, 49.4 | 2.99, 3.22 |

The frequency column is the old VCO's. The proposed VCO ran at the same vctrl and came within 0.015 % of it. Over every point of the study, including bands 0 and 15 below from 1.8 to 8.6 GHz, the old VCO gave 41.0 to 45.2 % and the proposed one 49.2 to 49.9 %. We have not traced the offset of 0.1 to 0.8 % that is left, which is well inside the input range that the DCC bench tests.

## Band frequencies and supply

The new stage puts the same gate area on each ring node as the old first inverter (8 fins of gate on each node), so the bands do not move. Both VCOs ran in the same study bench at each corner.

| corner | band 0 at 0.2, 0.35, 0.5 V, old (GHz) | change, proposed (%) | band 15 at 0.2, 0.35, 0.5 V, old (GHz) | change, proposed (%) |
|---|---|---|---|---|
| tt | 6.702, 6.339, 5.896 | −0.01, −0.01, −0.02 | 2.907, 2.695, 2.451 | +0.01, +0.01, +0.01 |
| ss_cold | 6.237, 5.834, 5.401 | 0.00, −0.01, −0.02 | 2.774, 2.529, 2.281 | +0.01, 0.00, 0.00 |
| ss_hot | 4.872, 4.595, 4.245 | +0.01, +0.01, 0.00 | 2.170, 2.016, 1.831 | +0.02, +0.02, +0.02 |
| ff_cold | 8.617, 8.201, 7.675 | −0.01, −0.02, −0.03 | 3.644, 3.388, 3.086 | +0.01, +0.01, +0.01 |
| ff_hot | 6.905, 6.619, 6.242 | 0.00, 0.00, −0.01 | 2.979, 2.814, 2.607 | +0.02, +0.02, +0.02 |

The eight tails draw a static current, so the VCO supply rises by 0.12 mA (ss_hot) to 0.27 mA (ff_cold), about 8 % of the VCO, or 0.13 mW at tt.

The VCO bench itself was run with the proposed netlist at tt and ff_cold (`signoff sim signoff/maklink.toml vco`, in scratch copies whose VCO bench also ran the 4.5 GHz duty points). Its figures moved by no more than 0.02 % in frequency, 0.1 % in gain and 0.05 points in overlap, and power_mw rose from 1.506 to 1.631 mW at tt and from 2.396 to 2.589 mW at ff_cold. The bench's CPU rose by about 14 to 17 % (from 408 to 478 s at tt and from 431 to 491 s at ff_cold, on a shared machine), because the VCO has 40 more transistors in every run.

## Mismatch

The pair and its mirror are small, so their offsets are the main risk for this stage. Four ngspice runs at tt, band 4 and vctrl 0.4375 V, with the header that signoff wrote and random threshold shifts on every VCO transistor (seeds 1 to 4, 10 mV over the square root of the fin count), gave 48.9 to 50.0 % on out and 49.0 to 50.2 % on outb. They also show that the pair node reaches 0.68 V, so the PMOS of the inverter behind it is off while that node is high.

## The VCO bench with the stage

The VCO bench now runs one more deck for every band that reaches 4.5 GHz within vctrl 0.2 to 0.5 V. Its vctrl comes from linear interpolation between that band's own points in the same run (0.2 and 0.5 V, and 0.35 V in bands 0 and 15). Each deck has the loads of the loop (the divider on out, the enabled DCC and the output buffer into 50 fF on outb, 1 fF of wire on each net) and starts from the ring kick. It runs at the bench's 1.5 ps step for 0.1 ns plus 4.5 periods at 4.5 GHz, and duty is measured at vdd/2 over the three or more whole periods after the second rising edge of out. In the tt run every single period after the first stayed within 0.04 points of that mean.

The figures below come from `signoff sim signoff/maklink.toml vco --corner X`, one copy of the project per corner, on the schematic with estimated wire loads.

| corner | band | vctrl (V) | f (GHz) | out (%) | outb (%) |
|---|---|---|---|---|---|
| tt | 4 | 0.4375 | 4.5010 | 49.68 | 49.67 |
| tt | 5 | 0.3118 | 4.5383 | 49.65 | 49.66 |
| ss_cold | 3 | 0.4154 | 4.4862 | 49.80 | 49.81 |
| ss_cold | 4 | 0.3019 | 4.5287 | 49.78 | 49.79 |
| ss_hot | 0 | 0.3906 | 4.5001 | 49.59 | 49.61 |
| ss_hot | 1 | 0.2150 | 4.5113 | 49.57 | 49.60 |
| ff_cold | 8 | 0.4341 | 4.4966 | 49.64 | 49.63 |
| ff_cold | 9 | 0.3308 | 4.5379 | 49.62 | 49.62 |
| ff_cold | 10 | 0.2309 | 4.5269 | 49.62 | 49.62 |
| ff_hot | 5 | 0.4105 | 4.5209 | 49.41 | 49.40 |
| ff_hot | 6 | 0.2625 | 4.5293 | 49.38 | 49.38 |

So `duty_4p5_min_pct` and `duty_4p5_max_pct` span 49.38 to 49.81 % over the five corners, close to the study's figures, where the points were set from a table with more vctrl values. Linear interpolation between the band ends put the points up to 0.85 % above 4.5 GHz (tt, band 5). Neighbouring bands differ by only 0.01 to 0.03 points of duty at their points, so that error does not matter here. The bench's other duty figures, of out with its INVx2 load over every sweep point (`duty_min_pct`, `duty_max_pct`), are now 49.13 to 49.91 %.

| corner | f_low_ghz | f_high_ghz | overlap_min_pct | power_mw | cpu_s |
|---|---|---|---|---|---|
| tt | 2.4514 | 6.7001 | 41.04 | 1.631 | 277 |
| ss_cold | 2.2811 | 6.2361 | 48.29 | 1.141 | 356 |
| ss_hot | 1.8318 | 4.8715 | 46.73 | 1.024 | 231 |
| ff_cold | 3.0862 | 8.6169 | 34.07 | 2.589 | 310 |
| ff_hot | 2.6071 | 6.9038 | 26.70 | 2.347 | 413 |

The rows `vco_low_edge`, `vco_high_edge` and `band_overlap` are met at every corner. The CPU is the bench's own `cpu_s`, with two benches running at a time on a machine shared with other simulations.

## The DCC driven by the VCO

The DCC bench now has a case in which the transistor VCO, at the corner's 4.5 GHz point from the table above, drives the enabled DCC. In `signoff sim signoff/maklink.toml dcc --corner X` at all five corners (schematic with estimated wire loads), outb ran at 49.39 to 49.77 % into the DCC and the pin at 49.90 to 50.41 %, within 0.05 % of the kit-driven cases at each corner. The case and its cost are described in the DCC notes and in failure note "DCC bench: the VCO-driven case".

## Not done yet

The new stage has not been run through the model, loop or spur benches, which all use the VCO netlist, so their figures with it are not known yet. The mismatch runs above were scratch runs at tt only.
