# Controller bench: a 10 % reference step did not always lose lock

The first full run of the logic bench (design-point corner, before the model's tt corner existed) failed the case reference_step_relock with "lock held through a 10 % reference step": the lock flag stayed high for the 100 periods after the reference moved from 250 to 275 MHz at N = 16. The lock windows are counted in reference cycles, so a loop that follows the reference always counts 16*N, and a frequency step shows only as the phase that the loop slips while it settles. A scratch run of the same step put the peak phase error at about 1.0 ns, which is 4.5 VCO cycles or about 2 counts of cnt_clk, right on the loss threshold of more than 2. Whether one window caught it depended on where the step fell in the window. The case now steps the reference 5 % beyond what the locked band reaches even at vctrl = 0, so the loop must slip cycles, and it passed in the next runs. The detector itself is unchanged, because a loop that stays within 2 counts of the reference over 32 cycles is still in lock.
