# Controller flow: the window counter missed 300 ps at the slow corner

The first routed layout (RVT cells only, the RTL of 3e9c89f, timed with the SS Liberty and the flow's extracted parasitics) had a worst setup slack of −219.9 ps on cnt_clk, at `count[11]`. The path was the counter's carry, six OR3 gates in a ripple after a clock-to-QN of 97 ps, and 18 endpoints failed, among them the watchdog's `wd_count` (−139 ps) and even `count[1]` (−16 ps). The flow's repair (sizing, buffering, pin swaps) moved the worst slack by 1 ps.

We tried in turn:

| attempt | worst slack on cnt_clk at the slow corner |
| --- | --- |
| ABC target of 150 and 100 ps (`ABC_CLOCK_PERIOD_IN_PS`) | netlist unchanged (same area and path), so the flow's speed script does not use the target |
| yosys' own ABC script with `-D 150`, outside the flow | −265 ps before placement, the same ripple |
| `SYNTH_WRAPPED_OPERATORS` with the Kogge-Stone adder | synthesis stops: it needs `OPENROAD_HIERARCHICAL` |
| whole design in LVT, then SLVT | −143 ps and −60 ps before placement |
| RVT with SLVT for synthesis and the repair's VT swap, routed | −17.0 ps |

The fix is in the RTL and the flow together. The counter now steps in 4-bit nibbles whose carries are flops set one count ahead, so its deepest path is a 4-bit increment. We compared the old and new RTL in Icarus over 100,000 clk_ref cycles with random bus writes and resets and a cnt_clk period that wandered between 200 and 455 ps (counts up to 2136): the count and every output matched at every edge. The counter block alone, copied beside a plain 12-bit incrementer under the same enables and reset, was also proved equal to it by k-induction in SymbiYosys (smtbmc), which failed as it should when the low carry was set one count early. With RVT and SLVT cells offered to synthesis and to the repair, the routed slow-corner setup slack is positive (figures in the controller flow notes).
