# Tail-bias pass device at ss_cold

The tail gates (nbias) were passed from the bias diode by one NMOS with cp_en on its gate. Read with nbias at about 0.45 V, it would have had only 0.22 V of Vgs at ss_cold and let nbias creep for 100 to 200 ns after cp_en. The pump bench now raises cp_en through a kit inverter with the bias block running at code 36 and prints nbias_settle_ns, the time from the cp_en edge until nbias stays within 1 mV of its final value. With the NMOS alone (`signoff sim signoff/maklink.toml pump --corner ss_cold`, schematic, before the change) nbias settled at 369.6 mV after 1.22 ns, so the creep did not show: with the real DAC current at ss_cold (72 to 78 uA over vctrl, set by vdd/Rref with Rref 20 % high) nbias sits near 0.37 V and the pass device has 0.3 V of Vgs. A scratch run of the same deck at code 57 gave 402 mV and 2.6 ns. We added the PMOS half of a transmission gate anyway, driven by enb, which gives 0.62 ns at code 36 in the same bench and 0.7 ns at code 57 in the scratch run. The before run stopped after that figure, because bp never settled (see the failure note "The DN bias takes over 100 ns to settle after cp_en at ss_cold").
