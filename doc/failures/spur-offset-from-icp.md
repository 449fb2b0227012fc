# Spur bench: feedback offset from an assumed pump current left a third of the charge

The first lock runs (scratch runs at tt, schematic, estimated wire loads, plain 20 ps step limit) set each seed's feedback offset from its charge at aligned edges divided by an assumed pump current of 120 µA. For seed 1 at 0.24 V the aligned charge was −0.457 fC, the offset −3.79 ps, and the lock run still took −0.145 fC a cycle. The charge had moved by only 84 µA times the lead. The pump bench gives 89.9 µA at code 36 and 0.2 V at tt, so most of the error was the assumed current. The residual charge gave most of the 110 µV ripple of that run.

In the same runs a leakage term, taken from the mean current over the 0.3 ns before the end of the aligned run and spread over the rest of the period, read 11 nA where the settled current between pulses was 0.3 nA. That window still held the tail of the pulse, so the term was dropped.

The bench now measures the slope of the net charge against the offset on each side of zero with nominal cells (feedback 4 ps late and 4 ps early), and divides each seed's aligned charge by the slope on its own side. In `signoff sim signoff/maklink.toml spur --corner tt` with the 4 ps step grid the slopes read −91.3 and −92.3 µA at 0.24 V, close to the DC current, and the charge left in every lock run is printed as charge_left.
