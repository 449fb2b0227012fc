# Loop: model against the settling run at ss_cold with the raised tuning gain

With vreg's tuning mirror at 96 fins and 850 Ohm, the ring tunes at 4.2 to 5.2 GHz/V at the loop
bench's presets, about twice its gain with the 64-fin mirror, and the cold starts trim the pump to
codes 21 to 26 at tt, ss_cold, ff_cold and ff_hot (model bench at each corner). With the 64-fin
mirror they were 31 to 40 there.

At ss_cold (N = 14, band 5, code 23, -100 ps step) the model missed the row's 20 %:

| preset against the lock point | pull-in before the step | model_error_pct | worst difference |
| --- | --- | --- | --- |
| 17.5 mV below (0.33 V) | about 73 MHz | 24.8 % | 43.4 ps |
| 7.5 mV below (0.34 V) | about 32 MHz | 30.3 % | 28.9 ps |

In the second run the settling run's offset went from -83.6 ps to -95.3 ps, back to -58.2 ps
within six cycles and out again to -71.9 ps, while the model decayed smoothly through -87.1 ps
at the sixth cycle. The same comparison without the regulator in the model gave 28.9 %, so the
regulator's response is not the cause. Code 23 lies below 24, the lowest code that the pump's
replica loop was damped for (failure note "Replica loop rang at the low trim codes"), and the
model takes the pump's DC currents. With the 64-fin mirror the same corner ran at code 36 and the
model agreed within 4.1 %.

Not fixed in the loop bench. A tuning gain that keeps the trimmed codes inside the pump's damped
range at every corner, or a pump damped down to code 21, would remove it. The presets now sit 7.5
to 12.5 mV below the lock point (the lock point less 10 mV, on a 5 mV grid), which keeps the
pull-in near the 20 to 50 MHz of the earlier presets.

Outcome: the tuning gain was lowered (1150 Ohm and 2.3 kOhm), so that the trimmed codes run from
26 to 55, and the ss_cold case at N = 14, now at band 6 and code 30, read `model_error_pct`
17.39 % (`signoff sim` of loop at ss_cold on 5c7d86c). The tries are in the failure note "Ring
supply regulator: a tuning gain that put the trim below the pump's damped codes".
