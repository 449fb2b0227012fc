# DAC output droops at ss_hot

At ss_hot the bias bench gave dac_error_pct = -4.75 against the unit scaled by vdd/Rref, while the other four corners stay within 1.3 %. Code 36 gives 80.1, 79.6, 78.5 and 76.1 uA at 0.30, 0.35, 0.40 and 0.45 V, so the error comes from the top of the output range. That shape points to the cascodes leaving saturation, because at 0.665 V the 0.1 V mirror drop and the cascode's own drop no longer fit above 0.45 V when hot. This is not fixed yet. A smaller drop across rcas or wider cascodes should recover it, and the pump's diode voltage at ss_hot will show how much range is really needed.
