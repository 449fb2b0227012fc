# PFD overlap with doubled wire load

A scratch run of the pfd bench at ss_hot with wire_scale = 2 gave t_on_ps = 125.7 and pair_skew_ps = 2.5, against 88.9 and 0.9 with the normal wire load. Most internal nodes are driven by one-fin devices whose own gate and drain capacitance is smaller than the 0.15 fF wire load, so the reset loop delay grows almost in step with the wire. This is not fixed yet. Widening the latch, reset and delay devices to two or more fins would make the gates the larger part of each node, and the added delay can then be set by stage count rather than by wire. Power is far below its budget (2.5 uW at tt), so that costs nothing that matters.
