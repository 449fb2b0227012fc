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

Figures at the typical corner (tt, 0.7 V, 25 °C) from schematic netlists. The run that made
each one is named beside it. Everything not listed here is open and stands in
`signoff/pending`.

| quantity | value | run |
| --- | --- | --- |
| lock at N = 18 from preset codes and a 100 ps phase error | LOCK_RESULT | loop bench, tt (schematic) |
| static phase error, settled | PHASE_RESULT | loop bench settling run, tt (schematic, behavioural VCO and divider) |
| power in lock at 4.5 GHz, DCC and output buffer included | POWER_RESULT | loop bench transistor run, tt (schematic) |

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
