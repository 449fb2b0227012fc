# Bias MOS capacitors stopped the operating point

The first run of the bias bench at tt stopped in the DAC deck with "singular matrix" on the internal nodes of the two MOS capacitors on vbp and vcp. Each capacitor had its drain, source and bulk on one rail, and ngspice reaches every BSIM-CMG operating point here through gmin stepping, where those internal nodes went singular. A plain MOS capacitor driven from a divider converged alone, so the failure needs the larger circuit and the stepping. We removed both capacitors. The vbp node still carries the gates of about 140 mirror fins, and a scratch transient stepping the code from 20 to 57 at ss_cold settled in about 2 ns with no ringing.
