# VCO gain collapses at high vctrl

With only a vctrl-gated PMOS header beside the fixed header, the bench vco showed a local gain 20 % under the chord between 0.40 and 0.45 V at tt, and 51 % off at ss_cold. Tuning was also too wide, about ±10 % at tt and ±12 % at ss_cold. The control header (pmos_slvt) has only 0.2 to 0.25 V of gate drive at the top of the range, so it runs into weak inversion and its gain falls off quickly, worst at low supply and cold. An NMOS bleeder from the ring rail to vss, gated by vctrl, was added and the control header was halved. The bleeder conducts more as vctrl rises, so its gain grows where the header's shrinks, and both slow the ring. In scratch runs at band 6 the worst local departure dropped to about 11 % at tt and 9 % at ss_cold, with ±8 % tuning at tt. The bench vco at tt on the final bank still shows 12 to 15 % between 0.25 and 0.30 V, where the header compresses and the bleeder is barely on, so the gain row is not met yet.
