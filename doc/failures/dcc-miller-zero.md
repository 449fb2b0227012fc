# DCC trim ringing from the Miller zero

In the first full run of the dcc bench at tt, the 45 % case overshot to 51.2 % after 20 ns and then rang with a period of about 16 ns, so settle_ns came out at 64 ns of a 70 ns run. The integrating capacitor sat straight between the first-stage output and the trim node. With 240 fF and a second stage at 2 uA, its right-half-plane zero (gm2/C, about 3e8 rad/s) lay close to the loop's crossover and took most of the phase margin. We put a resistor of about 1/gm2 in series with the capacitor (r_zero, 20 kOhm at first and 10 kOhm once the second stage went to 4 uA). The same case then settled without overshoot, and settle_ns fell to 23 ns.
