# Replica loop rang at the low trim codes

The pump bench's replica step (vctrl moved by 5 mV towards mid-window, bp2 expected to follow) showed that the replica loop's damping fell with the pump code. With 450 fF in series with 10 kΩ in the amplifier, bp2 at code 20 (the plan's lower end) rang with a period of about 50 ns and was still moving by 0.26 to 1.45 mV over the last 20 ns of the 100 ns deck at tt, ss_hot and ff_hot, so the bench had no settling figure and failed (`signoff sim signoff/maklink.toml pump --corner X` on revision 4b9e8c6; at ss_cold and ff_cold that revision stopped earlier, see the note "Pump bench: a pieced-together start for the cp_en deck ran to NaN at the cold corners"). At code 24, the lowest that the trim can set, the bench at tt (revision be604eb) read 29.9 % overshoot and 59.0 ns settling at 0.24 V, and at 0.46 V bp2 still moved by 0.31 mV over the last 20 ns. At code 36 it read 19.2 and 21.5 % and 27 to 28 ns, and at code 63 8.1 and 8.7 % and 21 to 25 ns.

The amplifier's tail and the bp sink copy ibias, so the currents of both stages, their transconductances and with them the loop's crossover follow the code. The Miller zero (10 kΩ with 450 fF, 35 MHz) and the corners of the two reservoirs (2.5 kΩ with 2 pF on bp, 5 kΩ with 0.34 pF on bp2) do not. Our reading, from these step runs and without an AC run of the loop, is that at a low code the crossover falls towards the bp reservoir's pole while the zero stays high and adds little phase there.

Scratch runs of the bench's step deck on the same netlist at code 24 gave 24.5 and 29.7 % overshoot and 53 to 56 ns settling at ss_cold, 22.2 and 25.7 % and 31 to 34 ns at ff_cold, and a ring that had not settled after 100 ns at ss_hot and ff_hot, at both vctrl.

We tried other resistors in scratch runs of the bench's step deck: 20 and 60 kΩ at tt (codes 20 and 63), 40 kΩ at every corner (codes 20, 36 and 63), and 25 and 30 kΩ at every corner (codes 24 and 63). 20 kΩ left 18 to 25 % overshoot at code 20 and tt. 40 kΩ damped code 20 best but gave a fast peak of 28 to 37 % at code 63 and ff_cold, and 60 kΩ gave 26 % at code 63 and tt. 25 kΩ left 22 % at code 24 and ff_hot. 30 kΩ puts the zero at 12 MHz and keeps the overshoot at or under 20 % at both ends and every corner. The net charge behind the PFD did not move with the resistor (−5.49 against −5.51 ps at code 20, ss_hot and 0.24 V with 10 and 40 kΩ).

With 30 kΩ the bench (revision a8bdb3b) gives 4.5 to 18.8 % overshoot and 9.4 to 60.6 ns settling at code 24, 0.5 to 9.7 % and 4.1 to 30.3 ns at code 36, and 0 to 19.9 % and 3.8 to 47.5 ns at code 63, every case settled. The figures at every corner are in the pump notes, section "Trim codes".
