# Force settling too slow at ss_cold

With 48-fin tap switches in the bias block and a 48-fin C1 switch in the filter, the bias bench gave force_settle_ns = 78 at ss_cold against about 60 ns, while tt gave 48 ns. The source resistance seen by C1 was about 1.05 kOhm at ss_cold, made of the ladder, the tap switch and the filter switch in series. We doubled all these switches to 96 fins, which gives 56 ns at ss_cold and 37 ns at tt. The cost is leakage, which rose to 1.3 nA at ff_hot and 3.9 nA at ss_hot at vctrl = 0.5 V.
