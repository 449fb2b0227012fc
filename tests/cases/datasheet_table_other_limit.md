| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| open-loop unity-gain frequency after trim, printed once for each N | at least 9.375, at most 15.625 | 15.2 | MHz | tt | 10 | 15.2 | met on the schematic |
| phase margin after trim, printed once for each N | at least 55 | 52 | deg | ss_cold | 52 | 68.46 | missed on the schematic |
| reset release to lock, band search and trim included, printed once for each N | at most 4 | 2.9 | us | tt | 2.266 | 2.9 | met on the schematic |
| integrated random jitter 100 kHz-125 MHz, a model estimate from ISF and .noise | at most 5 |  | ps |  |  |  | not measured |
| UP/DN current mismatch over Vctrl 0.2-0.5 V, worst of the mismatch run | at most 3 | 7.77 | % | ff_hot | 4.36 | 7.77 | missed on the schematic (stretch) |
