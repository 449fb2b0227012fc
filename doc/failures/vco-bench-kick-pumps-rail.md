# VCO bench: the kick pumped the ring's rail

The VCO bench kicks the ring by holding a1 at 0 V and b1 high in the operating point. With b1 held at vdd, as before the regulator, the antiphase latch's PMOS (gate on a1, so on) drives current from b1 back into vring, and vreg's pass device can only source. The operating point then has vring well above its regulated level whenever that level is low, and the reference, which runs from vring, charges its filter for the wrong rail. The filter takes microseconds to recover, so the ring runs fast for the whole run.

In scratch runs of the bench's deck at ff_cold, band 1 at vctrl 0.5 V (2 ps steps), the operating point put vring at 425.5 mV. Six nanoseconds after the release the ring still ran at 4.559 GHz with vring at 404.8 mV, against 4.372 GHz and 399.1 mV with b1 held below the rail. At tt, band 1 at 0.5 V read 4.241 GHz against 4.177 GHz (1.5 % fast). At vctrl 0.2 V, where the regulated rail sits above the pumped level, the two holds agreed.

Fix: b1 is held at 0.35 V, below the lowest vring of any corner (about 0.40 V at ff_cold, vctrl 0.5 V). The held ring then draws about the current of the running one (2.04 mA against 2.14 mA at tt, band 5, 0.2 V), and the frequency settles within the first windows after the release. The same hold at vdd is in other decks that kick the ring behind vreg.
