# Loop model: the regulator's gain at the crossover

The model bench reads the ring's gain at lock from two held starts 40 mV apart, and each start
solves vreg's operating point at its own vctrl. That is the static slope. vreg's reference and
core run from vring, so below the reference filter's corner vring feeds back into its own
reference and the gain from vctrl to vring rises. The AC run of vreg with the ring's load (its
mean current as a resistance and its capacitance) shows this as a doublet below a single pole.

| corner | share of the DC gain above the doublet | slow time constant (us) | pole (MHz) |
| --- | --- | --- | --- |
| tt | 0.76 to 0.77 | 6.6 | 954 to 965 |
| ss_cold | 0.85 | 8.5 | 1230 to 1260 |
| ss_hot | 0.64 to 0.65 | 11.1 to 11.2 | 585 to 594 |
| ff_cold | 0.82 to 0.83 | 3.9 | 1130 to 1160 |
| ff_hot | 0.59 to 0.60 | 5.3 to 5.5 | 554 to 569 |

The figures come from the model bench at each corner with the filter at 1 MOhm and 5 pF and the
64-fin tuning mirror. With the 96-fin mirror the shares were 0.74 to 0.75 at tt, 0.84 to 0.85 at
ss_cold, 0.81 at ff_cold and 0.49 to 0.51 at ff_hot. With the earlier filter of 100 kOhm the share
at tt was 0.77, with 0.72 us.

With the static slope at the crossover, the model's loop at tt crossed at 15.86 to 15.96 MHz with
67.3 degrees, against 12.18 to 12.23 MHz and 68.3 degrees with the midband gain and the pole (the
cold starts' bands and codes at tt). The first lies above the row's 15.625 MHz, and it is not the
loop that the ring sees.

Fix: the model bench fits the AC run at each case's lock point as the DC gain, a doublet that
leaves the share m of it above 1 / (2 pi ts), and a single pole (maklink.fit.regulator_fit). The
sampled loop takes m times the static slope and the pole, and the time-domain plant carries the
pole and the doublet, so the cold start's trim counts see the doublet as the controller would.
The loop bench's behavioural oscillator carries the same response, measured at its preset. The
doublet's own phase at 12.5 MHz, under half a degree, is left out of the sampled loop.
