# maklink

maklink is a 4 GHz forwarded-clock PLL with an output duty-cycle corrector, for the clock
lane of a die-to-die link. It multiplies a 250 MHz reference by 14, 16 or 18 to 3.5, 4.0 or
4.5 GHz and drives a 50 fF pin at 50 % duty. It is built from ASAP7 FinFETs on the kit's
predictive BSIM-CMG models, at 0.7 V ±5 % from −40 to 125 °C. This is a pre-layout design:
every figure below comes from schematic netlists.

The charge pump is the low-mismatch pump of "Design of a Low-Mismatch Charge Pump for
High-Performance Integrated Phase-Locked Loops" (sections 4.1 to 4.3): two symmetric
differential-pair halves on matched tails, a DN mirror held at vctrl by a half-branch replica
and its amplifier, a MUX that precharges the mirror node, and MOS capacitors on the bias
nodes.

```
ref_in ──▶ pfd ──up,upb,dn,dnb──▶ cp ──▶ vctrl ──┬── filter (R + C1, C2)
            ▲                                    └──▶ vreg ──vring──▶ vco ──▶ dcc ──▶ outbuf ──▶ clk_out (50 fF)
            │                                                          │  band[3:0]
            └── fb ◀── /7,/8,/9 ◀── cnt_clk ◀── TSPC /2 ◀──────────────┘
bias: iref = k·vdd/Rref, pump DAC icp[5:0], force taps for vctrl
vreg: the ring's supply, regulated from vdd and tuned by vctrl (ring_en turns it off)
```

## Results

Figures from schematic netlists and from the loop model fitted to them, at the five corners
of the specification. The run that made each one is named beside it. Every row that is not
met yet stands in `signoff/pending`. The datasheet (`doc/datasheet.md`) gives every row at
every corner with its limit and margin, the pins, modes and registers, the area and the plots.

| quantity | value | run |
| --- | --- | --- |
| lock from the band and pump code that the trim selects, after a 100 ps phase step: +100 ps at N = 18 at tt, −100 ps at N = 14 at ss_cold and ff_hot, +100 ps at N = 16 at ss_hot and ff_cold | locked (1) at all five corners | loop bench, every corner, both runs (schematic) |
| static phase error, settled | −2.4 to +2.1 ps. The static phase error holds once the ring supply's reference filter has settled, several of its 5 µs time constants after lock. Until then the loop follows the filter, and the offset is larger. | loop bench, every corner, settling run (schematic, behavioural VCO and divider) |
| static phase error of the worst of 8 mismatch seeds | −9.68 to −6.68 ps (limit ±10 ps, 0.32 ps of margin at ss_cold) | spur bench, every corner (schematic) |
| model against transistors on the phase step | 3.5 to 17.4 % (limit 20 %, least margin at ss_cold) | loop bench, every corner (model and schematic) |
| model's VCO gain near lock against the loop bench's fit of the transistor ring | within 0.08 % (limit 3 %) | loop bench, every corner (model and schematic) |
| power in lock at 4.5 GHz, ring supply regulator, DCC and output buffer included | 2.52 mW | loop bench at tt, transistor run (schematic) |
| pump code that the trim selects, N = 14, 16 and 18 | 26 to 55 (33 at tt) | model bench, every corner (model) |
| loop bandwidth after trim, N = 14, 16 and 18 | 11.8 to 13.7 MHz | model bench, every corner (model, VCO gain measured at each lock point through the regulator) |
| phase margin after trim | 65.2° to 68.3° | model bench, every corner (model) |
| cold-start lock from reset release, band search and trim included | 2.11 to 2.27 µs | model bench, every corner, controller RTL in Icarus (model) |
| random jitter 100 kHz to 125 MHz, N = 14, 16 and 18 | 1.48 to 2.01 ps rms (limit 5), a model estimate from the ISF and .noise, of which the ring supply regulator's own noise gives 1.27 to 1.80 ps | model bench, every corner (model, with the ISF and device noise from schematic runs), `doc/jitter.rst` |
| supply pushing at the 4.5 GHz point, the larger of the settled slope at vdd ±1 % and the slope 2 to 10 ns after a 1 % step | 0.014 to 0.222 MHz/mV (limit 0.5), 7.6 to 11.0 before the regulator | vco bench, every corner (schematic), `doc/supply.rst` |
| jitter from 1 mV rms of flat supply noise, 100 kHz to 125 MHz | 0.019 to 0.105 ps rms (limit 1); 9.5 mV rms of such noise gives 1 ps at ss_hot and 11.7 mV rms at ff_hot, 33 to 54 mV rms at tt and the cold corners | model bench, every corner (model, with the regulator's rejection and the ring's pushing from schematic runs) |
| ring supply regulator: loop phase margin at the lightest and heaviest band load | 82.8° to 106.5° (limit 45°) | supply bench, every corner (schematic) |
| ring supply regulator: least rejection from vdd to vring over 100 kHz to 125 MHz, headroom at full load, own noise over 100 kHz to 125 MHz, own current | 38.3 to 48.8 dB, 103 to 269 mV, 54.6 to 75.7 µV rms (32 µV aimed at, not met, no row), 1.96 to 4.80 mA | supply bench, every corner (schematic) |
| pump net charge a cycle over Icp at vctrl 0.24 and 0.46 V, codes 24, 36 and 63 | −4.6 to +3.6 ps | pump bench, every corner (schematic) |
| pump UP/DN current mismatch over vctrl 0.2 to 0.5 V, worst of 8 seeds (stretch row, 3 %) | 4.4 to 7.8 %, not met | pump bench, every corner, mismatch run (schematic) |
| reference spur, worst of 8 seeds at vctrl 0.24 and 0.46 V | −67.0 to −63.9 dBc (limit −35) | spur bench, every corner (schematic, Kvco from the transistor VCO on its regulator) |
| VCO out and outb duty at every band's 4.5 GHz point, with the loop's loads | 49.6 to 50.2 % | vco bench, every corner (schematic) |
| output duty into 50 fF at 4.5 GHz, 45 % and 55 % inputs, worst of 5 seeds | 49.4 to 50.7 % | dcc bench, every corner (schematic) |
| output duty into 50 fF, DCC driven by the transistor VCO at 4.5 GHz | 49.9 to 50.4 % | dcc_vco bench, every corner (schematic) |
| VCO and its regulator coming up from supply ramps of 0.1, 1 and 3 ns (two seeds each), and the in-phase latched state | 0 failures, steady oscillation 0.09 to 0.11 ns after start falls | startup and startup_latch benches, every corner (schematic), `doc/startup.rst` |
| with every wire load doubled: spur, static error, duty at tt and the least-margin corner | −64.1 dBc, −3.8 ps, 50.7 % at worst, every row met | `make wire2x` on revision 8e39e26 (schematic with doubled wire-load estimates), `doc/wire2x.rst` |
| controller bench, 27 cases | 0 failures, 0 unknown outputs after reset | logic bench (RTL in Icarus, model tt plant) |
| controller through the stock OpenROAD flow, clk_ref 4 ns and cnt_clk 300 ps, 5 % derate | setup slack +20.6 ps (slow) and +142.1 ps (fast), hold slack +44.1 ps (slow) and +20.5 ps (fast), 0 router violations, 2236 cells in 256.7 µm² | flow bench (routed layout with OpenRCX parasitics, kit Liberty at its slow and fast corners), `doc/flow.rst` |
| planted faults (pump outputs swapped, DCC detector swapped, band search sign, flow repairing only the fast corner, start-up devices removed, regulator's rail capacitor without its series resistor) | all six caught | faults of the same run |
| divider count, every div_sel at its lock frequency and at 6.5 GHz | exact | div bench, every corner (schematic) |
| PFD overlap into the pump's gate load | 54 to 95 ps (most at ss_hot) | pfd bench, every corner (schematic) |
| VCO range within vctrl 0.2 to 0.5 V | 2.20 to 6.04 GHz, 84.1 % least band overlap, top edge 5.07 GHz at the slow corners | vco bench, every corner (schematic) |
| whole CI (`bash .ci/run`) on 8 cores | 47.2 minutes, 325 CPU-minutes, SIGNOFF PASS; past the 45 minutes allowed and the 30 aimed at, and on the pending list | clean clone, `doc/bench_time.rst` |

Every figure in the table comes from the whole `signoff run` of `bash .ci/run` on a clean
clone of revision c2fe506, except the doubled-wire row, which `make wire2x` made on revision
8e39e26 and which has not been rerun since the start-up devices, the pump's new replica
compensation and the ring supply regulator. The random jitter estimate has its own notes
(`doc/jitter.rst`), and so has the controller's OpenROAD flow (`doc/flow.rst`). The ring supply
regulator, its rejection, its own noise and the ring's supply pushing by supply group are in the
supply noise notes (`doc/supply.rst`), and the repairs of the last review in the design review
table (`doc/design_review.rst`). Two cases of the regulator are open on the pending list: its
reference's spread from mismatch, which moves the ring by about 20 % rms and which no bench runs
(failure note "Ring supply regulator: vring's spread from mismatch"), and its reference after a
calibration without a supply ramp.

The loop bench runs in the two parts that the specification allows when the whole
transistor loop would take more than 30 minutes a corner, a settling run with a behavioural
VCO and divider fitted at the corner and four reference cycles of the whole transistor loop
started in lock. The timing, the split and the figures at each corner are in the loop bench
notes (`doc/loop_bench.rst`). The loop model (`maklink/model.py`, `doc/model.rst`) and the
calibration controller (`rtl/pll_ctrl.sv`, `doc/controller.rst`) are described in their own
notes, the pump in `doc/pump.rst`, the duty-cycle corrector in `doc/dcc.rst`, and the VCO's
start-up path and its bench in `doc/startup.rst`.

![Settling run at tt](doc/img/datasheet_lock.png)

The loop bench's settling run at tt in the whole run of c2fe506 (schematic, behavioural
oscillator and divider fitted to the transistor VCO): the offset of the feedback edge after the
reference edge at each reference cycle, and vctrl with the top of C1.

![VCO tuning curves over the corners](doc/img/datasheet_tuning.png)

Tuning curves of the 16 bands at every corner, the ring on its regulator, from the VCO bench of
the same run (schematic),
with the 3.5 to 4.5 GHz output range shaded. The bench runs each band at vctrl 0.2 and 0.5 V
(bands 0 and 15 and the band nearest 4.5 GHz at 0.35 V as well), and the lines join those points.
Both plots are made by `make datasheet` through `doc/plots.py`, with the others of the datasheet.

## Setting up and running

The machine needs ngspice with OSDI, the ASAP7 kit under `$PDK_ROOT`, and the sign-off
command `signoff`, which this project needs and does not ship. On a fresh machine:

```
python3 -m pip install -r requirements.txt
make loop CORNER=tt
```

`make loop` runs the closed-loop bench at one corner and prints lock, the static phase
error and the model's agreement. `make model` fits the loop model at `CORNER` and prints
bandwidth, phase margin, cold-start lock and the random jitter estimate for each N. `make
logic` runs the controller's cocotb bench and reset test in Icarus, which must be installed. `make test` runs the tests of
the measurement code and the model. `make vco`, `make div`, `make pump`, `make pfd`,
`make bias`, `make dcc`, `make dcc_vco`, `make dcc_range`, `make spur`, `make startup`,
`make startup_latch` and `make supply` run
the block benches at `CORNER` (`dcc_range`, which no row reads, is not part of CI). `make supply`
prints the ring supply regulator's rejection against frequency, its loop's phase margin at the
lightest and heaviest band load, its headroom, band step, own noise and own current
(`doc/supply.rst`). `make pushing CORNER=X VCO_RUN=...` splits the VCO's supply pushing by
supply group at the 4.5 GHz point that a VCO bench run found, and is not part of CI.
`make flow` takes the controller through the stock OpenROAD flow for ASAP7 and prints its
slack at the slow and fast Liberty corners, the router's violations, area and cell count
(`doc/flow.rst`).
`make phase-error` reads the pump, PFD and loop benches' folders of the last whole `signoff
run` and writes the predicted static error beside the loop bench's (`doc/phase_error.rst`).
`make datasheet RUN=build/signoff/maklink REVISION=...` writes `doc/datasheet.md` and its plots
in `doc/img/` from the tables and run folders that a whole `signoff run` left, and names that
run and its revision at the top. RUN can also list the folders of several `signoff sim` runs,
and the datasheet then says that it comes from a partial run.
`make wire2x` is the layout study, which is not part of CI. It reruns the spur, loop and DCC
benches with every estimated wire load doubled, at tt and at each row's least-margin corner of
a whole run (`VALUES=` its `values.csv`), and writes `doc/wire2x.rst`.
`bash .ci/run` is what CI runs: it installs the packages, runs `make test`, then `signoff run
signoff/maklink.toml` whole, and prints `signoff/pending`.

Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means
that everything that failed is on the pending list, which is the list of what is not met yet.

## Layout of the repository

| path | contents |
| --- | --- |
| `spice/` | one subcircuit a block, and `pll_top.sp` connecting them |
| `rtl/` | the calibration controller in SystemVerilog |
| `flow/` | the controller's ORFS design configuration, SDC, post-CTS repair and per-corner timing script |
| `benches/` | command benches in Python that write and run ngspice decks, and the controller's cocotb bench |
| `maklink/` | measurement code (edges, duty, phase error, lock, power, charge, ISF and jitter integration), the loop model, its fit to the block benches, the jitter estimate's decks, and the cocotb harness around the controller |
| `tests/` | tests of the measurement code and the model, the controller's cocotb cases in `tests/logic/`, and inputs in `tests/cases/` |
| `signoff/` | the sign-off configuration, the locked limits, the planted faults and the pending list |
| `doc/` | the generated datasheet, design review table, notes on the loop bench, pump, duty-cycle corrector, model, random jitter, controller flow and bench run time, and design failure notes |
