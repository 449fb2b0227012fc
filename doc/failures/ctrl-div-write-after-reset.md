# Controller: a div_sel write lost in the reset synchroniser

The first cold starts at N = 14 and N = 18 (`maklink.cosim.cold_start` on the model's design-point corner, before the logic bench existed) returned exactly the N = 16 result: band 5, icp 41, |dcount| 112. The harness wrote div_sel in the first clk_ref cycle after rst_n rose, but the register block leaves reset two clk_ref edges later, through the reset synchroniser, so the write was dropped and the controller calibrated for its reset value. The harness now waits two reference periods after the release before it writes, and the same runs gave band 8 at N = 14 and band 3 at N = 18. Software must wait the same two cycles, which the controller notes state.
