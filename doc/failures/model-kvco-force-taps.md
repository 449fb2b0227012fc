# Model bench: VCO gain from the force-tap quadratic

The model took each band's gain from the quadratic through its frequencies at the three force
taps (0.25, 0.35 and 0.45 V), so loop_bandwidth and phase_margin rested on that curve. The ring's
tuning curve is closer to an S than to a parabola. Run outside signoff at tt with
`maklink.fit.lock_gain` on the netlist and corner model of the model bench of the clean-clone CI
run of c381db4, in the bands its cold starts chose (9, 7 and 5), the quadratic's slope was 16.7 to
20.9 % above the measured slope at 0.24 and 0.46 V, and 4.7 to 5.6 % below it at each N's lock
vctrl (322 to 367 mV). The bandwidth that run printed was therefore 4 to 5 % low at tt.

The model bench now measures each case's band at its lock vctrl ±20 mV after the cold start
(the doc's section "The VCO gain at lock"), and the loop figures use that gain. The cold start
and the trim still see only the force taps, as the controller does.

The first version of the lock runs measured three points (the lock vctrl as well) at the bank
runs' length and counted two periods after 0.2 ns. It took 76 s of CPU at tt in the model bench
(MAKLINK_WORKERS=1, on a machine shared with other benches), over the 30 s that the bench could
add. Each run now stops 2.5 periods after the kick and reads the second period, and the centre
point is left out, because the outer chord is a quadratic's slope at the centre. The three decks
took 27 s at tt, and the gain moved by 0.3 % (−2.234 to −2.240 GHz/V at N = 14, 1 mV apart).
