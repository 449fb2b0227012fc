# Ring supply regulator: its own output noise

The supply noise notes ("Regulated ring supply") give the regulator at most 32 uV rms of its own
noise on vring from 100 kHz to 125 MHz, 2.8 nV/sqrt(Hz) if flat. The supply bench's .noise run of
vreg on the ring model reads 52 to 74 uV rms over the corners, with 3.8 to 6.5 nV/sqrt(Hz) from
10 to 100 MHz (`signoff sim` of the bench at all five corners, schematic, with the divider of 362,
209 and 341 Ohm, the 640-fin pair and the 1 MOhm reference filter). With the first divider of
1450, 836 and 1364 Ohm (revision 32e9019) it read 110 to 150 uV rms at tt, ss_cold, ss_hot and
ff_hot.

At tt on the heaviest load the divider's three resistors give 38 % of the noise power, the
reference filter's resistor 14 %, the pair and its load mirror 28 % and the PTAT core about 8 %
(per-device .noise of the same deck). The divider's noise reaches vring almost whole, so at this
impedance it alone gives about 36 uV rms.

Not fixed in this round. The bench prints the figure (`regulator_noise_uv`), and no row holds it.
