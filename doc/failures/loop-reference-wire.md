# Loop bench: the settling run left out the wire load on ref_in

The static error that the pump bench predicts (its net charge a cycle over Icp at the lock
vctrl, plus the PFD bench's input skew, `make phase-error`) differed from the loop bench's by
-1.9 to -4.6 ps over the five corners in the CI run of revision cd4c8f7, always with the loop's
feedback edge earlier.

In that run's settling waveforms the PFD's delay from ref_in to the rising UP was 3.2 ps
shorter than from fb to the rising DN at tt (5.0 ps at ss_hot, 2.1 ps at ff_cold), about the
size of the difference. The reference edge at the PFD rose from 20 to 80 % in 4.0 ps and the
feedback edge in 10.8 ps. In the transistor run of the same bench, where pll_top puts 1 fF of
estimated wire on ref_in, the two took 8.9 and 10.2 ps. The settling deck instantiates the PFD
on its own and had the 1 fF on fb but none on ref_in, so its reference edge was too fast and
the PFD answered it early.

With `cw_ref ref_in 0 {1e-15*wire_scale}` in the settling deck, `signoff sim
signoff/maklink.toml loop --corner tt` gave a static error of -1.26 ps instead of -3.83 ps,
with the same lock vctrl (437.8 mV) and the same UP and DN widths (67.41 and 68.80 ps), against
-0.71 ps predicted.
