# PFD: overlap over 100 ps into the pump's real gate load

The PFD was first sized against a stand-in of one 4-fin NMOS gate on each output. The pump as
built puts 44 fins of gate on each of up, upb, dn and dnb (its switch, the MUX or bpo switch,
and their dummies). With that load in the PFD bench, the overlap at ss_hot grew from 88.9 ps
to 105.9 ps and the up/upb crossing skew to 3.6 ps. The output drivers went from 2 to 6 fins
and the phase-split inverter and pass gate from 2 to 4. The bench now loads each output with
the pump's devices, and gives 95.5 ps at ss_hot and 70.2 ps at tt, with 1.2 ps of pair skew.
