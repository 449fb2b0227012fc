# The DN bias takes over 100 ns to settle after cp_en at ss_cold

While cp_en is low, bp is pulled to vdd and the replica and its amplifier have no tail current. When cp_en rises, the amplifier's 16 uA sink has to pull bp down by about 0.5 V, and the precharge reservoir on bp (2 pF through 2.5 kOhm) has to follow it, so bp slews at a few mV/ns. The pump bench prints bp_settle_ns, the time from the cp_en edge until bp stays within 1 mV of its final value: 111 ns at tt, 144 ns at ss_cold, 194 ns at ss_hot, 92 ns at ff_cold and 124 ns at ff_hot (`signoff sim signoff/maklink.toml pump --corner X`, schematic). A scratch run of the same deck at ss_cold with 10 kOhm on bpr showed bpr itself settling about 40 ns after bp. Until then the DN copy delivers less than its DC current. Before the reservoirs bp never settled, because the replica loop went into its 6 ns limit cycle after the enable edge: the bench at ss_cold saw 66 mV peak to peak on bp over the last 50 ns and gave no figure, and a scratch run of the same deck saw 291 mV on bp2. We did not find a quick cure: pulling bp to ground instead of vdd while disabled would let bpo follow bp through the switch when up and dn are held high with cp_en low, and turn the DN copy on.

The cure was to stop disturbing bp at all. cp_en low now stops only the two main tails: the replica tail, both amplifier tails, the bp sink and the offn sink take their gates from the bias diode itself, so the replica loop keeps bp and bp2 at their levels while the pump is disabled, and nothing pulls bp to vdd. The precharge paths from the reservoirs to the MUX and to the bpo switch each pass through a static transmission gate that cp_en opens, so with dn held high and cp_en low the pull-ups on dnop and bpo still hold the DN copy off. The same bench after the change (`signoff sim signoff/maklink.toml pump --corner X`, schematic) gives bp_settle_ns of 0.62 ns at tt and 0.71 ns at ss_cold, with the current into vctrl while disabled at 0.98 nA at tt. The first try drove the series switches straight from cp_en, and the enable deck at ss_cold stopped with "timestep too small" at the kit inverter driving cp_en; a local inverter (enl) now drives them.
