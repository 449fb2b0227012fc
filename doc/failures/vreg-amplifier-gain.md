# Ring supply regulator: amplifier gain and the gate's supply tracking

A regulator's pass device passes vdd through its output conductance (2 to 3 mS) and through any
part of its gate drive that does not follow vdd. Two amplifier forms fell short in scratch AC and
DC runs of the regulator with a resistive and capacitive model of the ring's load.

A cascoded NMOS pair with resistor loads to vdd keeps the gate on vdd, but the load must drop the
pass device's source-gate voltage, about 0.25 V, so its gain is at most gm times 0.25 V over the
branch current, near 5. The loop gain was 1.1 to 10.5 over the corners, and vring moved by up to
0.2 V per volt of vdd at ss_hot, where the pass device also ran out of headroom.

A mirror load gives gain, but the gate then moved 1.18 times as far as vdd at ss_cold, because the
mirror amplifies the diode node's small error. With a fixed load diode, the balanced gate sat far
from what the pass device needed at the hot corners, which put 50 mV of systematic offset on the
pair and the pass device in triode.

Fix: the load diode is a 1:7 copy of the pass device at the same current density, so a balanced
pair already delivers about the ring's current, the gain comes from a resistor between the output
and the diode node (15 kOhm), and cascodes on the pair keep the output referred to vdd. The
static sensitivity of vring to vdd came to 0 to 13 mV/V over the corners and vctrl 0.25 to 0.45 V.
