# Jitter estimate: operating point of the reference deck at ss_cold

The first reference deck held the kit inverter's input at its trip point and loaded ref_in with
the PFD, and it measured the slope of ref_in with a copy of the inverter and PFD in the same deck.
At ss_cold (`signoff sim signoff/maklink.toml model --corner ss_cold`) the operating point of the
`.noise` run failed after gmin and source stepping ("Transient op failed, timestep too small"),
the slope measures then had no data, and the model bench exited with an error, so none of its
rows got a value. With `rshunt=1e11 itl1=300 itl2=300` and `.nodeset` of the PFD's reset state
the operating point still failed in scratch runs. Without the PFDs, the inverter pair and tie
cells solved at once, so the PFD latches were the cause, as in the model bench's offset run.

The noise deck now holds the PFD's internal nodes and outputs at their reset state with voltage
sources, so its input gates still load ref_in, and the slope comes from a deck of its own that
starts the PFD in reset through `.ic`. Both run at ss_cold, and the estimate there is given in
the random jitter notes.
