# DN copy sagged during every pulse

With the pump driven by the transistor PFD at zero phase error (`signoff sim signoff/maklink.toml pump --corner tt`, schematic, before the change), the net charge into vctrl was -0.341 fC a cycle at vctrl 0.24 V (-3.65 ps of Icp) and -0.265 fC at 0.46 V (-2.66 ps). At ss_hot it was -0.176 and -0.018 fC (-2.44 and -0.23 ps), and at ff_hot -0.361 and -0.246 fC. bp rose by 4.6 to 7.2 mV at each DN edge (bp_step_0p24_mv and bp_step_0p46_mv). A scratch copy of the same deck with ammeters in the output copy and the UP switch, at tt and 0.46 V, confirmed the mechanism: bpo, precharged to vdd, was switched onto bp, bp rose by 7 mV for the whole pulse, and the DN copy delivered 93 to 95 uA against about 99 uA at DC, while UP delivered 100.8 uA. The same probe showed the replica loop ringing, so the figures before the change vary from cycle to cycle (failure note "Replica loop rang after every DN pulse"). The MUX and the bpo switch now dump their precharge into two reservoirs, bp2r (about 1 pF through 5 kOhm from bp2) and bpr (2 pF through 2.5 kOhm from bp), and the replica amplifier has a nulling resistor. After the change the same bench gives -0.131 and +0.035 fC at tt (-1.40 and +0.35 ps), -0.040 and +0.166 fC at ss_hot (-0.56 and +2.14 ps), and bp moves by 0.7 to 1.2 mV during the pulse at every corner. The reservoirs' averaging leaves each a fraction of a millivolt above its source, which costs a little DC match (nominal_mismatch_pct 0.19 % before and 0.22 % after at tt, see failure note "Precharge reservoir settled above bp").
