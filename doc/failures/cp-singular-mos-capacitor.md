# Pump bench stopped at the operating point

The first run of the pump bench at tt stopped in its DC deck with "singular matrix, check node n.xcp.nbiascap#t". Every MOS capacitor and gate-load dummy in the pump had its drain and source on the same net, and ngspice finds the internal nodes of such an OSDI device singular during the first Newton iterations, before gmin stepping recovers. The simulator would have converged, but the project's run helper treats the warning as a failure, which is the right behaviour for a real singular circuit. We now take the drains of the capacitors and dummies onto four shared nets (capn, capp, dumn, dump), each tied back to its rail or to offn by a 1 MOhm resistor. The operating point then converges without a warning at every corner we ran.
