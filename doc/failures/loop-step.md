# Loop bench: larger step limits

We tried larger step limits on copies of the loop bench's own decks, to cut its CPU.

Settling run (tt deck from `signoff sim signoff/maklink.toml loop --corner tt`, gear,
`chgtol=1e-17`). At a 60 ps limit it stopped with "Timestep too small" at 2.06 ns, and at
30 ps at 61.1 ns, just after the cp_en release. With the default `chgtol` it stopped within
the first 0.2 ns at 10 ps and at 20 ps. At 20 ps with `chgtol=1e-17` the first 150 ns ran
through, with every offset within 0.22 ps and vctrl within 0.09 mV of the 10 ps run, in 122 s
of analysis time against 160 s. In the whole bench at 20 ps, though, the offsets scattered
more about the fitted tail (0.068 ps rms at tt against 0.039 ps at 10 ps), and at ff_hot the
two fits of a 650 ns run disagreed by 1.87 ps, so the bench would have run the settling once
more at 975 ns. The settling run stays at 10 ps.

Transistor run (ss_cold deck of the earlier whole run, 10 ns from its operating point). At
4 ps and 6 ps it stopped with "Timestep too small" at 0.17 ns and 0.11 ns with trap, and at
0.39 ns and 0.11 ns with gear, each time naming a node of the bench's tie cell. One tie cell
for each code pin, or 2 fF on the tie nets, only moved the stop to 0.22 ns (and the node named
to the reference driver), so the tie cell is not the cause. At 3 ps the run went through in
132 s against 168 s at 2 ps. The bench still runs the transistor check at 2 ps, the step of the
VCO fit runs, because the ring's frequency moves with the step limit.
