# Model bench: VCO gain from the force-tap quadratic

The model took each band's gain from the quadratic through its frequencies at the three force
taps (0.25, 0.35 and 0.45 V), so loop_bandwidth and phase_margin rested on that curve. The ring's
tuning curve is closer to an S than to a parabola. Run outside signoff at tt with
`maklink.fit.lock_gain` of revision 6d039d7 on the netlist and corner model of the model bench of
the clean-clone CI run of c381db4, in the bands its cold starts chose (9, 7 and 5), the
quadratic's slope was 16.7 to 20.9 % above the measured slope at 0.24 and 0.46 V, and 4.7 to
5.6 % below it at each N's lock vctrl (322 to 367 mV). The bandwidth of that CI run at tt was
therefore 4.4 to 5.7 % low: 12.88, 11.96 and 11.87 MHz at N = 14, 16 and 18, against 13.66,
12.51 and 12.51 MHz from the measured gain (model bench at tt, revision 278e0d3).

The model bench now measures each case's band at its lock vctrl ±20 mV after the cold start
(the doc's section "The VCO gain at lock"), and the loop figures use that gain. The cold start
and the trim still see only the force taps, as the controller does.

The first version of the lock runs (revision 69311ba) measured three points a band, the lock
vctrl as well, in runs 3.5 periods long read over their second and third periods. Its three
decks took 76 s of CPU at tt in the model bench (MAKLINK_WORKERS=1, on a machine shared with other
benches), where the bench should add at most 30 s. Each run now stops 2.5 periods after the kick
and reads the second period, and the centre point is left out, because the outer chord is a
quadratic's slope at the centre. The three decks took 27 s at tt, and the gain moved by 0.3 %
(−2.234 to −2.240 GHz/V at N = 14, with the lock vctrl 1 mV apart). At ff_cold and ff_hot they
still took 38.3 and 34.6 s. Run alone later, the ff_cold deck at N = 16 took 9.6 ms of CPU a
time step against 8.7 ms for the tt deck at N = 18 (the steps are fixed at 1.5 ps). At that
rate the three ff_cold decks would take about 26 s, so part of the excess is the machine's load,
and the fast corners have little margin under 30 s.
