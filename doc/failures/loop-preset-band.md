# Loop: preset band left the lock point at the edge of the window

With the final VCO bank, the loop bench's first tt preset (band 6, vctrl 0.36 V) settled at
vctrl = 0.205 V, because band 6 tops out at 4.40 GHz at 0.25 V and 4.5 GHz lies beyond it.
The offset was still moving by more than 1 ps every ten cycles after 450 ns, so the run
reported `settle_locked = 0`. The VCO bench puts 4.5 GHz at about 0.33 V in band 5, so the tt
preset is now band 5 with vctrl 0.35 V.

The presets have since moved near an end of the window, chosen by the pump's net charge and by
which bands lock there (band 4 with vctrl 0.41 V at tt, lock near 0.44 V), as the loop bench
notes describe.
