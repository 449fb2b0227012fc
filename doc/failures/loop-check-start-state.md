# Loop: transistor run pulled away from lock at its first edges

With the pump that has a 2 pF reservoir behind bp, the ten-cycle transistor run of
`signoff sim signoff/maklink.toml loop --corner tt` stopped showing a correction towards lock.
Three starts were tried.

1. Pump and bias nodes from 0 V, cp_en held low through a first aligned pair and released
   1 ns later, reference 20 ps early at the second pair. vctrl fell by about 6 mV in the first
   cycles and stayed low, the offset ran from +18 to -93 ps, and `check_locked = 0` (ff_hot
   went to -57 ps). The reservoir and the replica bias had 3 ns to come up from 0 V, and cp_en
   low had pulled bp towards vdd.
2. Every node of the PFD, pump, filter and bias preset from the settling run, sampled half a
   period before a reference edge, cp_en tied high. The reference arming latch read 0.12 V
   and the feedback one 0.26 V, because ref falls at that moment. The first pair (+15 ps)
   pulled vctrl down by 19 mV, about 80 ps worth of UP current, the offset ran to -112 ps at tt
   and -70 ps at ff_cold, and the check failed again. As the third trial showed, most of this
   preset did not hold under `uic` in any case.
3. The same preset sampled 0.5 ns after a reference edge, when the PFD has just reset and
   both arming latches are waiting for their inputs to go low. The offset still ran from
   +16 ps to -78 ps at tt, -64 ps at ss_hot and -42 ps at ff_hot. An 11 ns cut of the tt deck
   with the pump nodes probed showed why: under `uic` the preset held on vctrl and the top of
   C1, which carry the filter's capacitors, but not on nodes that only MOS capacitance holds.
   bp read 0.45 V at the first point and 0.8 V at 1 ns against 0.19 V settled, and was still
   at 0.52 V after 8 ns, so the DN copy was nearly off and every pair pulled vctrl down by 12
   to 23 mV. The same cut without
   `uic`, where ngspice solves the operating point with the preset nodes held, kept bp at
   0.19 V, but the ring did not start and no feedback edge came.

In the whole `signoff run` of the revision that made the gmin and rshunt settings the only
ones, ss_cold, ss_hot, ff_cold and ff_hot locked, but the tt operating point now failed with
them ("Transient op failed, timestep too small" after gmin and source stepping), although the
defaults had solved it. The bench therefore tries the defaults first and then the two settings
above in turn on the pre-run, and keeps the first that solves for the check. With that, the tt
run (`signoff sim signoff/maklink.toml loop --corner tt`) solved with the defaults and locked:
+15.3 ps to -0.5 ps over the ten cycles.
