# Loop: five-cycle ripple at tt with the first pump

With the preset moved to band 4 at tt (lock near vctrl 0.44 V), the settling run of
`signoff sim signoff/maklink.toml loop --corner tt` on the first pump (the one before the DN
mirror's bias was taken off the switched node) did not come to rest. It ended in a pattern that
repeated every five reference cycles, with the offset between -6.4 and -1.8 ps and vctrl
100 ps before each reference edge moving by 1.2 mV, while the top of C1 stayed within 0.1 mV.
The exponential fit left 1.45 ps rms, so the final value (-3.3 ps) was known only to 0.45 ps.
A 120 ns run of the same deck from the lock point with a 2 ps step limit instead of 10 ps
showed the same pattern, so it is not the time step. The DN current of that pump depended on
the charge left on bp by the previous pulse, which gives the loop a memory of the last cycles
and fits a ripple of this kind. The same run with the repaired pump settled with 0.03 ps rms
and -3.67 ps final. The settling test keeps the residual as `settle_rms_ps`, so a ripple of this
kind shows up in the bench output.
