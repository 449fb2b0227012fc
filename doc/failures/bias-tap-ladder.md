# Tap ladder spacing short by the switch resistance

The first ladder gave taps of 250.6, 349.5 and 448.5 mV at tt in the bias bench, so the 0.25 V to 0.45 V span was 1.1 % short. The header and footer switches add about 115 and 113 Ohm, which we had counted in the end resistors but not in the total. The resistors were rescaled to 466, 232.5, 232.5 and 469 Ohm, and the taps are now 250.2, 350.2 and 450.2 mV at tt. Because the switches do not follow res_scale, the span is still 3 % short at ff_hot and 2 % short at ss_hot.
