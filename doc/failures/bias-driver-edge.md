# Settling run stopped on the vf1 edge

The settling deck of the bias bench stopped at the vf1 edge with "time step too small", first at ss_cold inside the kit inverter that drove vf1 and then at ff_cold on vf1 itself when driven through 1 kOhm. The step limit was 20 ps and the edge 20 ps, later 50 ps. The bench now drives vf1 through 1 kOhm with a 50 ps edge and limits the step to 5 ps, which runs at all five corners in about 75 s each.
