# VCO: the ring follows its supply

At its 4.5 GHz point the ring moves 7.7 to 11.1 MHz for every mV on vdd (`signoff sim signoff/maklink.toml vco --corner CORNER` at all five corners, revision 6739e58, schematic), three to four times its tuning gain there. Through the loop, 1 mV rms of supply noise spread flat over 100 kHz to 125 MHz gives 9.2 to 14.3 ps rms at the output, 16 to 22 times the random jitter estimate, and the IP tolerates 0.070 mV rms for 1 ps (model bench at all five corners, same revision, model with the pushing from schematic runs).

The cause is the floor header. Its gate sits at vss, so its gate drive is vdd itself, and it alone gives 96 to 140 % of the pushing (`make pushing` at tt, ss_hot and ff_cold). The control header adds 1.2 to 1.9 MHz/mV, and the MOS capacitors and band drivers on vdd take off 0.7 to 4.7 MHz/mV depending on the band.

Not fixed in this round. Resizing the headers can't remove it, because any header fed from vdd carries a current that follows vdd. The fix is a regulated ring supply that also carries the capacitors' plates and the band drivers, a block of its own. Its needs are in the supply noise notes, section "Regulated ring supply".

Outcome: the ring, its latches, the load capacitors' plates, the bank and the band drivers now run from vring, which the ring supply regulator regulates from vdd (supply noise notes, section "Regulated ring supply"). At the 4.5 GHz point the pushing is 0.014 to 0.222 MHz/mV over the five corners, against 7.6 to 11.0 MHz/mV in the whole run of b7e8b2a (`signoff sim` of vco at each corner on 5c7d86c, schematic with estimated wire loads), and 1 mV rms of flat supply noise gives 0.019 to 0.059 ps rms (model bench at tt, ss_cold and ss_hot, same revision). The regulator's own noise now leads the random jitter estimate instead (failure note "Ring supply regulator: its own output noise").
