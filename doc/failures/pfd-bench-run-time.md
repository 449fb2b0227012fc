# PFD bench run time at ff_cold

The first full pfd bench put all seven detectors (one for each phase offset) in one deck. It took about 3 minutes at tt but 25 minutes at ff_cold, although the run at ff_cold had only 14,500 time points. A scratch run with `rusage` showed the cause. With four detectors in one deck, Newton needed about 7 iterations a point against 2 for a single detector, because every point had to converge on all of them at once. The bench now runs one deck for each offset, one after the other, and ff_cold takes about 3 minutes with the same figures as before.
