# DCC detector offset from the complement inverter

With a 2-fin by 2-fin complement inverter the loop settled the pin at 49.65 % for a 45 % input at tt, and with 3 PMOS fins over 2 NMOS fins the dcc bench gave 50.28 %. The detector compares the area of the pin waveform with that of its complement, and the complement's edges sit where the inverter's trip point crosses the pin's 25 ps edges. A trip point away from the level where the duty is read shifts the complement's high time, so the loop nulls a slightly wrong duty (about 0.04 % a millivolt here). The DC trip points were 0.338 V and 0.353 V. We chose 5 PMOS fins over 4 NMOS fins, whose trip point is 0.346 V, and the bench then gave 50.02 % and 50.03 % at tt. This remains the detector's main corner-dependent error, since the trip point follows the PMOS-to-NMOS strength ratio.
