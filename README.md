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
            ▲                                    └──▶ vco ──▶ dcc ──▶ outbuf ──▶ clk_out (50 fF)
            │                                          │  band[3:0]
            └── fb ◀── /7,/8,/9 ◀── cnt_clk ◀── TSPC /2 ◀┘
bias: iref = k·vdd/Rref, pump DAC icp[5:0], force taps for vctrl
```

## Results

Figures from schematic netlists, at the typical corner (tt, 0.7 V, 25 °C) unless the run
says otherwise. The run that made each one is named beside it. The duty-cycle corrector holds
48 to 52 % with five mismatch seeds at four corners, and its bench still stops at ff_cold.
Every row that is not met yet stands in `signoff/pending`, and the closed loop is held to
lock only at tt so far.

| quantity | value | run |
| --- | --- | --- |
| lock at N = 18 from band 5, icp 36, vctrl 0.35 V and a phase step (118 ps at the first edges) | locked (1) | loop bench at tt, both runs (schematic) |
| static phase error, settled after 450 ns | −5.3 ps (feedback before reference) | loop bench at tt, settling run (schematic, behavioural VCO and divider) |
| power in lock at 4.5 GHz, DCC and output buffer included | 1.95 mW | loop bench at tt, transistor run (schematic) |
| divider count, every div_sel at its lock frequency and at 6.5 GHz | exact | div bench, every corner (schematic) |
| PFD overlap into the pump's gate load | 70 ps (95 ps at ss_hot) | pfd bench, every corner (schematic) |
| VCO range within vctrl 0.2 to 0.5 V | 2.45 to 6.70 GHz, 41 % least band overlap | vco bench at tt (schematic) |

The loop figures come from `signoff run signoff/maklink.toml` (bench `loop`, corner tt); the
block figures from the same run's block benches. Random jitter, bandwidth, phase margin and
cold-start lock need the loop model, which is not built yet.

The loop bench runs in the two parts that the specification allows when the whole
transistor loop would take more than 30 minutes a corner. The timing and the split are
described in the loop bench notes (`doc/loop_bench.rst`).

![Settling run at tt](doc/img/lock_tt.png)

The settling run at tt (`signoff sim signoff/maklink.toml loop --corner tt`, schematic,
behavioural oscillator and divider fitted to the transistor VCO): the offset of the feedback
edge after the reference edge at each reference cycle, and vctrl with the top of C1.

![VCO tuning curves at tt](doc/img/tuning_tt.png)

Tuning curves of the 16 bands at tt from the VCO bench (`signoff run`, schematic), with the
3.5 to 4.5 GHz output range shaded. Both plots are made by `doc/plots.py` from the benches' run
folders.

## Setting up and running

The machine needs ngspice with OSDI, the ASAP7 kit under `$PDK_ROOT`, and the sign-off
command `signoff`, which this project needs and does not ship. On a fresh machine:

```
python3 -m pip install -r requirements.txt
make loop CORNER=tt
```

`make loop` runs the closed-loop bench at one corner and prints lock and the static phase
error. `make test` runs the tests of the measurement code. `make vco`, `make div`, `make pump`,
`make pfd`, `make bias` and `make dcc` run the block benches at `CORNER`. `bash .ci/run` is
what CI runs: it installs the packages, runs `make test`, then `signoff run
signoff/maklink.toml` whole, and prints `signoff/pending`.

Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means
that everything that failed is on the pending list, which is the list of what is not met yet.

## Layout of the repository

| path | contents |
| --- | --- |
| `spice/` | one subcircuit a block, and `pll_top.sp` connecting them |
| `benches/` | command benches in Python that write and run ngspice decks |
| `maklink/` | measurement code: edges, duty, phase error, lock, power |
| `tests/` | tests of the measurement code, with inputs in `tests/cases/` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | design review table, loop bench notes and design failure notes |
