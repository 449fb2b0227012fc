# Loop: static error past 10 ps at ff_cold with the first pump

With the preset moved to the low end of the window at ff_cold (band 10, vctrl 0.26 V, lock near
0.245 V), `signoff sim signoff/maklink.toml loop --corner ff_cold` on the first pump settled at
-11.64 ps, with UP and DN widths of 51.0 and 62.0 ps. The DN copy of that pump ran low through
each pulse, because switching bpo onto bp lifted bp for the whole pulse, and the low end is
where the pump bench measured the larger net charge a cycle. The same corner and preset on
the repaired pump settled at -3.91 ps, with widths of 51.6 and 53.8 ps.
