# Loop: phase step lost at power-up at the fast corners

At ff_cold and ff_hot the settling run measured 3.5 ps and 4.2 ps at the first pair of edges,
where 100 ps was intended, while tt, ss_cold and ss_hot measured 118 to 120 ps. We took this
to mean that the PFD came up with UP asserted and that the pump spent the step before the first
comparison, so the settling run now holds cp_en low through a first pair of aligned edges that
resets the PFD, and releases it 1 ns later, before the step.

A 12 ns cut of the old settling deck at ff_cold (same deck as
`signoff sim signoff/maklink.toml loop --corner ff_cold` before the change, run by hand) showed
a different cause. Under `uic` the kit inverters that drive ref_in and fb start at 0 V and
cross mid-supply 0.07 ps and 3.5 ps after power-up. The bench paired those two crossings as
its first edges and printed 3.5 ps. The real first pair came at 2.495 and 2.611 ns, 116 ps
apart, UP first rose at 2.552 ns with the reference edge, and vctrl stayed at the preset until
then. The step was never lost. The bench now ignores edges before the first planned reference
edge, and the new runs at ff_cold measure 116 ps at the step. The cp_en reset stays, since it
puts the PFD in a known state at every corner.
