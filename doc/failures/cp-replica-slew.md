# Pump replica loop slewed after every DN pulse

The first pump had a 4 uA second stage in the replica amplifier, a 60 fF Miller capacitor and only about 5 fF of MOS capacitance on bp and bp2. In a scratch ngspice transient at tt with vctrl held at 0.35 V, each DN pulse kicked bp up by about 30 mV when bpo, precharged to vdd, was connected to it. The amplifier then slewed, bp2 swung between 0.1 and 0.62 V over the following cycle, and the next DN pulse delivered only 60 to 65 uA instead of 95 uA. We raised the MOS capacitors on bp and bp2 to 500 fins each side (about 50 fF), raised the second stage to 16 uA and the Miller capacitor to 150 fF. In the same scratch transient bp2 then stayed within about 20 mV of vctrl, and the DN current during the pulse came within about 3 % of its DC value.
