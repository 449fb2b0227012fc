# Ring supply regulator: vring's spread from mismatch

The start-up bench runs vreg and the VCO with two mismatch seeds. At tt both seeds held vring
at 381 to 394 mV at the release of start, against about 425 mV with nominal devices, and the
ring ran 18 to 25 % slow (`signoff sim` of the start-up bench at tt on 5c7d86c). Most of it
came from the unfiltered reference. The PTAT core ran at 5 uA on 4, 8 and 32 fins and the
reference branch at 11 uA on 16 fins, all in weak inversion, where the current follows a
threshold shift at about 3 %/mV.

Scratch operating points of vreg alone at tt (vctrl 0.35 V, 425 Ohm to ground, enabled, the
bench's threshold spread of 10 mV over the square root of the fins on every vreg device, seeds
1 to 8 of the benches' mismatch netlists) gave the shift of vring from the nominal run:

| core and reference branch | nominal vring | shifts, seeds 1 to 8 (mV) | rms |
| --- | --- | --- | --- |
| 5 and 11 uA, fins as above | 425.0 mV | -24.2, -45.3, -4.6, +37.9, -29.9, +16.8, +6.1, +85.5 | 39.7 mV |
| every core and reference device 16 times wider, resistors 16 times lower | 424.1 mV | -6.7, -12.2, -1.8, +7.7, -6.6, +3.4, +3.4, +22.2 | 10.1 mV |
| the same, 32 times | 423.1 mV | -5.0, -8.8, -1.6, +4.9, -4.2, +1.9, +3.1, +16.4 | 7.3 mV |

The current densities and so the levels stay where they were, and every mirror that copies
coren or corep keeps its current. The core and branch then draw 80 and 176 uA from vring.

We tried 16 times (Ncore1 64 fins, Ncore2 512, the PMOS mirror 128, the branch 256, 875 Ohm and
469 Ohm). In the clean-clone CI of 21768f3 the operating points of the ring behind that vreg then
failed under every solver setting in the VCO bench at ss_cold (band 3 at 0.5 V), the model bench
at ss_hot (band 7) and the loop bench's fit at ss_hot, where the same benches on 5c7d86c had
solved, and the DCC bench's VCO case at ff_cold ran 7.5 % off its 4.5 GHz point. The start-up
bench at tt with that sizing held vring at 410 to 416 mV at the release for the two seeds. Which
guess or solver setting those operating points need is not known yet, so the core and branch are
back at their first sizes.

Open: 40 mV rms of vring is about 20 % of the ring's frequency (band 0 at tt moves by about
25 GHz/V of vring in the VCO bench's table), well past the top edge's margin
over 4.5 GHz at ss_hot. No bench runs the VCO's range or the band search with vreg's mismatch, so
that case stays on the pending list (`case_vco_range_regulator_mismatch`). The wider core and
branch remove most of it, once the benches' operating points solve with them.
