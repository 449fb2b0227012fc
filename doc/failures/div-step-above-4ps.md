# Divider bench: step limits above 4 ps

To cut the bench's CPU again we ran its decks with larger step limits, in scratch runs that used the header and netlist of `signoff sim signoff/maklink.toml div --corner X` (schematic with estimated wire loads). At tt, ss_cold, ss_hot and ff_hot every case counted exactly at 6 ps. At ff_cold, N = 14 at 3.5 GHz, N = 18 at 4.5 GHz and N = 18 at 7.8 GHz all stopped at 5 ps with "Timestep too small" at the drain of the kit INVx2 that drives clk, within the first 2.7 ns, and the step went down to about 1e-23 s without converging. N = 18 at 7.8 GHz also stopped at 4.5 ps, at 6.5 ns.

Nothing we tried at 5 or 6 ps cleared it: gear, itl4 raised to 200, abstol up to 1e-7, a sine source in place of the trapezoid, and a 3 ps limit over the first 1.5 ns or 5 ns (the run failed soon after the fine part ended). With a kit INVx1 in front of the INVx2 the failure moved to the INVx1. The INVx2 alone with a capacitor on clk ran at 6 ps, and with the divider on clk it failed at 0.19 ns.

We also let the truncation-error control act, with chgtol at 1e-18 to 1e-16 and a 10 ps limit. At tt, N = 18 at 4.5 GHz then took 4808 to 13049 points against 8958 at a plain 3 ps, with 4.0 to 4.3 Newton iterations a point against 3.1. Only chgtol at 1e-16 came out ahead (about three quarters of the CPU), and at 3e-16 the run lost the step at tt. Looser reltol, vntol or abstol left about three iterations a point at 3 ps.

The count cases now run at 6 ps and at 4 ps at ff_cold, and the power case keeps 3 ps, because at 6 ps the power moved by up to 1.3 % (ff_hot). A case that loses the step is run again at 3 ps.
