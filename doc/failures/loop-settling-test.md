# Loop: settling test withheld the static error at ss_hot

The loop bench used to call the settling run settled only when every offset of the last ten
cycles was within 20 ps and their mean had moved by less than 1 ps from the ten cycles before.
`signoff sim signoff/maklink.toml loop --corner ss_hot`, with the old preset (band 0, vctrl
0.37 V, 450 ns), ended with a mean of -7.91 ps that still moved by 1.43 ps every ten cycles,
with UP and DN widths of 91.9 and 95.5 ps. The bench printed `settle_locked = 0` and no
`phase_error_ps`, so both rows failed although the transistor run locked. The offsets were
still coming in on the slow tail of the filter zero (about 86 ns here), which the 20 mV pull-in
from the preset had started at -170 ps.

An exponential fitted to the last 60 cycles of the same run puts the final value at -5.46 ps,
with 1.95 ps of tail left and 0.06 ps rms residual. The old mean therefore held 2.5 ps of
tail, and a drift test at 1 ps lets about that much through as static error at other corners.
The bench now always prints the last-window mean and its drift, gives the fitted final value
as the static error, and judges lock on the cycle count and the window alone. The run's
offsets are kept as `tests/cases/loop_settle_ss_hot_before.txt`, where the old test returned 0
and the new one returns -5.46 ps.

After the change, `signoff sim signoff/maklink.toml loop --corner ss_hot` (band 1, preset
vctrl 0.25 V, final pump) ended with a mean of -4.23 ps that still moved by -1.11 ps every ten
cycles. The bench now prints `phase_error_ps = -5.67` with an uncertainty of 0.29 ps and
0.99 ps of tail left on a 63 ns time constant, where the old test would again have given no
figure.
