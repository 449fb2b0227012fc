# Controller bench: trim past 63 at an estimated slow end of the VCO spread

Before the model bench had run at any corner but tt, the logic bench moved the tt corner to an estimated slow end, 0.72 of the bank frequency and 0.7 of the tuning about mid vctrl. In `signoff sim signoff/maklink.toml logic --corner tt` on the model's tt corner this failed cold_start_n16_slow and cold_start_n18_slow with cal_fail. At N = 16 the search chose band 2 and measured |dcount| = 71, so round(285*16/71) = 64 passed the DAC's 63, and at N = 18 it chose band 0 with |dcount| = 74, which gives 69. The model bench at ss_hot then measured the spread: 0.73 to 0.76 of the tt frequency and 0.86 to 0.93 of the relative tuning over the taps, so the estimate was too pessimistic in gain, and the slow end now uses 0.73 and 0.86. The run still shows the margin of the trim range: a corner with 0.7 of the tt relative gain would fail calibration at N = 16 and N = 18 with A = 285.
