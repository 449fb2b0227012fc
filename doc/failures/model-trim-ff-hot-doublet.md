# Loop model: trim code past 63 at ff_hot with the regulator's doublet

With the regulator's reference filter at 1 MOhm and its tuning mirror at 64 fins, vreg's AC run at each lock point passes only
0.59 to 0.60 of its DC gain above the filter's corner at ff_hot, against 0.76 at tt and 0.82 to
0.85 at ss_cold and ff_cold. The slow state takes 5.3 to 5.5 us at ff_hot. The controller
measures the ring's gain between the force taps well inside that time, so its count sees little
more than the midband gain. In `signoff sim signoff/maklink.toml model --corner ff_hot` the counts
were 62, 72 and 80 at N = 14, 16 and 18, and A N / count came to 64, 63 and 64. At N = 14 and 18
the quotient passed 63, the controller set cal_fail, and neither cold start locked (final phase
error -597 and +807 ps). At N = 16 the code went to 63 and the loop crossed at 12.83 MHz with
65.5 degrees and locked in 2.258 us. The loop figures of the two failed cases, 7.61 and 8.00 MHz
at code 36, fall below the bandwidth row. At ss_hot, where the share is 0.64 to 0.65, the codes
came to 59 and 60 and every case still locked.

The model follows the hardware here, because its plant carries the doublet that the AC run
measured. The codes that would put N = 16 and 18 on 12.5 MHz, 61.0 and 62.0, leave one or two
codes of the pump's range, and the controller's counts ask for a little more.

Not fixed in the model bench. The doublet comes from the regulator, whose reference and core
run from vring, so that vring feeds back into its own reference below the filter's corner. A
reference that does not follow vring, a shorter filter, or a wider pump range would each remove
the failure.

With the tuning mirror at 96 fins and 850 Ohm the ring's gain roughly doubled, and the same bench
at ff_hot trimmed to codes 49 and 50 (counts 80 to 104, share 0.49 to 0.51), crossed at 12.17
to 12.66 MHz with 65.2 to 65.4 degrees, and locked in 2.114 to 2.266 us. The codes over the
corners now run from 21 (ff_cold) to 50 (ff_hot), because the doublet's share moves from 0.49
to 0.85 with the corner while the controller's count follows it.

Outcome: that tuning gain put the cold corners' codes below 24, so it was lowered to 1150 Ohm
and 2.3 kOhm. The trim then selects 26 to 55 over the corners, with 55 at ff_hot (model bench
on 5c7d86c, failure note "Ring supply regulator: a tuning gain that put the trim below the
pump's damped codes").
