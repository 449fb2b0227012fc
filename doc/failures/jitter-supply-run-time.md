# Jitter estimate: run time of the supply runs

The model bench's two supply runs first used its VCO deck with the band's own stop time (1.16 ns at band 5). Scratch copies of the tt run took 7.2 to 11.2 s of CPU a run on the shared machine (three runs), up to 22 s for the pair, against the 18 s a corner that the supply term may add. The deck now stops 2.8 periods after the 0.2 ns start-up (0.82 ns at 4.5 GHz), which still leaves the two whole periods that the frequency is read from. At tt the pushing moved from 9.153 to 9.127 MHz/mV with the cut (0.3 %), and the supply jitter at N = 14 from 11.15 to 11.12 ps. The cut runs took 4.0 to 7.4 s each in scratch copies at tt, ss_hot and ff_cold, 9 to 12 s a pair.
