# Divider: charge sharing in the TSPC output stage

The first netlist of the divider did not count at tt. In a scratch ngspice run with N = 18 at 4.5 GHz, fb gave one rising edge in 8 ns, and the counter stage outputs sat at about 0.47 V for a whole cnt_clk phase before they fell.

The output stage of each TSPC flop had the data NMOS (gate on the precharged node) at the output and the clock NMOS at the foot. While the clock is low the precharged node holds the data NMOS on, so the floating output shared its charge with the stack node between the two devices. That node carries its own 0.15 fF wire load, about as much as the output itself, so a high output dropped to half the supply and the next stage read it wrongly.

The clock NMOS now sits next to the output in all six flops, so it cuts the output off from the stack node during the low phase. After this change the tt run counted 14, 16 and 18 exactly, and the bench `div` at tt gives count_error = 0.
