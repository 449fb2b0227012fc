# Ring supply regulator: vring feeds its own reference

The core and the reference branch run from vring, and their output moves by 0.14 to 0.23 mV for
each mV of vring (scratch operating points of vreg with the ring as a 91 Ohm and a 1 kOhm load,
tt and ff_hot). Below the reference filter's corner that closes a slow positive loop, so the gain
from vctrl to vring is 1.3 to 1.8 times its value above the corner (scratch AC runs, 0.143 against
0.110 at tt and 0.188 against 0.115 at ff_hot), and the slow state settles over about 5 us. The
controller's gain count and the loop at its crossover see the upper gain.

Two forms that would remove it were tried and dropped.

- The core and reference on vdd, cascoded on both mirrors with wide-swing biases. The doublet
  vanished (0.111 V/V from 100 Hz to 100 MHz at tt), but the core's current then follows vdd by
  2.4 to 4.7 %/V, and the static sensitivity of vring to vdd rose to 11 to 42 mV/V, which is up to
  0.7 MHz/mV at ss_hot.
- The reference branch alone from vdd, fed through an NMOS mirror of the core and a cascoded PMOS
  mirror. Without a cascode on the NMOS the sensitivity to vdd was 40 to 120 mV/V; with one whose
  gate sits on vring, 7 to 57 mV/V, and the doublet grew back to 0.17 to 0.21 mV/mV.

Kept as it is. The model bench fits each lock point's AC run with the doublet and the rail's pole
(failure note "Loop model: the regulator's gain at the crossover"), and the loop bench starts its
slow state where the loop settles (failure note "Loop: the regulator's slow state between the two
runs").
