# Model bench: pump DC deck without an operating point at ff_cold

The first version of the model bench measured all eight pumps (codes 20, 36, 52 and 63, UP and
DN each) with their bias blocks in one DC deck. At tt it converged after source stepping, but
in `signoff sim signoff/maklink.toml model --corner ff_cold` gmin stepping, source stepping and
the transient operating point all failed ("timestep too small", trouble at the internal gate
node of a TIEHI cell) after 8.5 CPU-minutes, which alone is more than the bench's budget.
Giving each block its own tie cells, and the filters only to the blocks that force a tap, did
not help. The same deck with one code (two pumps) converged in 4 to 7 s, so the bench now runs
one deck a code, 36 s for all four at ff_cold in a scratch run of `maklink.fit.measure_pump_dc`. The bench now measures three codes (20, 40 and 63), since the unit current is nearly straight in code.
