# DCC integrator lost its second stage while slewing

The first mismatch run of the dcc bench at tt (seed 1, 55 % input) drove the pin from 58 % up to 68 % before it turned back, and the duty was still moving at the end of the 60 ns run. The second stage's sink carried 2 uA, the same as the first stage's tail. When the first stage pushed its full current into the integrating capacitor, the second stage had to sink all of it, its PMOS turned fully off, and the trim node then followed the first-stage output through the capacitor in the wrong direction. We doubled the second stage to 4 uA (32 PMOS fins over a 4-fin sink), so it can always absorb the tail current, and halved r_zero to match its gm. The same seed then settled to 50.24 % in 28 ns.
