# Replica loop rang after every DN pulse

With the pump behind the transistor PFD at tt and vctrl 0.46 V, bp2 did not come back to vctrl between pulses. It swung by 7 mV in the first cycle and by 25 mV in the third, with a period near 6 ns. A scratch transient with a single DN pulse (kit-inverter drivers, same filter and bias block) showed the ring growing to about 80 mV on bp2 and holding there, so the replica loop was oscillating and not just slow. We broke the loop at the gate of the amplifier's bp2 input in a scratch AC run (1 kH to the bias, 1 F to the AC source). At tt it crossed 0 dB at 206 MHz with the phase already 19° past the point of instability, because the 150 fF Miller capacitor put the crossover above the poles of bp and bp2. Raising the capacitor to 1.2 pF alone made it worse, since the right-half-plane zero (gm of Nraout over the capacitor, about 40 MHz by hand) came down under the crossover. A 10 kOhm resistor in series with a 450 fF capacitor gave 86° at tt. The precharge reservoirs added later load bp and bp2 through their resistors. With 1 kOhm on both the margin fell to 19°, and with 10 kOhm on bp and 5 kOhm on bp2 it was 69° or more at all five corners at vctrl 0.2 and 0.5 V. The final 2.5 kOhm on bp (see the failure note "Precharge reservoir settled above bp") gives 47.8° or more at all five corners at vctrl 0.2 and 0.5 V, the least at ff_hot and 0.5 V, and the phase stays above 41° wherever the loop gain is above 0 dB. Those AC runs are scratch decks and are not part of the pump bench, which sees the loop only through the net charge a cycle. The crossover follows the pump code, and at the low end of the trim's range 10 kΩ left the loop ringing, so the resistor is now 30 kΩ (note "Replica loop rang at the low trim codes").
