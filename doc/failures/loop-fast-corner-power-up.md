# Loop: phase step lost at power-up at the fast corners

At ff_cold and ff_hot the settling run measured 3.5 ps and 4.2 ps at the first pair of edges,
where 100 ps was intended, while tt, ss_cold and ss_hot measured 118 to 120 ps. The run starts
from power-up, and at the fast corners the PFD comes up with UP asserted. The pump then lowers
vctrl until the first feedback edge resets the PFD, the VCO runs fast for 2.5 ns and the step
is used up before the first comparison. This is still open: the settling run needs a first
pair of aligned edges to reset the PFD, with the pump held off by cp_en until after it. The
other corners' loop rows stay on the pending list until then.
