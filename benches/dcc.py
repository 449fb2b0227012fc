"""DCC and output buffer bench: output duty at 4.5 GHz for 45 % and 55 % inputs."""

import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from maklink import spice, waveform  # noqa: E402

FREQUENCY = 4.5e9
PERIOD = 1 / FREQUENCY
EDGE = 20e-12
MAX_STEP = "4p"
STOP = 60e-9
WINDOW = 20
SETTLE_BAND = 0.2
SEEDS = range(1, 6)
SIGMA_ONE_FIN = 10e-3
MISMATCH_CELLS = ("dcc", "outbuf")

# These inputs ask for 20 % of correction, more than the trim gives on at least one side,
# so the smaller correction reached is the range.
RANGE_INPUTS = (30, 70)


def source_width(duty_pct):
    """Pulse width that gives DUTY_PCT at the inverting driver's output."""
    return (1 - duty_pct / 100) * PERIOD - EDGE


def mismatch_netlist(seed):
    """A copy of the sign-off netlist with a random threshold shift on every device of our cells."""
    rng = np.random.default_rng(seed)
    inside = False
    shifted = 0
    lines = []
    for line in Path(os.environ["SIGNOFF_NETLIST"]).read_text().splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            inside = words[1] in MISMATCH_CELLS
        elif len(words) >= 1 and words[0].lower() == ".ends":
            inside = False
        elif inside and line.startswith(("N", "n")):
            fins = re.search(r"nfin=(\d+)", line)
            if not fins:
                raise spice.SimulationError(f"no nfin on {line!r}")
            shift = rng.normal(0, SIGMA_ONE_FIN / np.sqrt(int(fins.group(1))))
            device, _, comment = line.partition(" $")
            line = f"{device} delvtrand={shift:.5e}" + (f" ${comment}" if comment else "")
            shifted += 1
        lines.append(line)
    if shifted == 0:
        raise spice.SimulationError(f"no devices of {MISMATCH_CELLS} in the netlist")
    path = spice.workdir() / f"mismatch_{seed}.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def cells(seed):
    if seed is None:
        return spice.preamble()
    return f".include {os.environ['SIGNOFF_HEADER']}\n.include {mismatch_netlist(seed)}\n"


def circuit(title, duty_pct, included):
    return f"""{title}
{included}.option method=trap

* supplies of the two blocks and of the bench's kit cells
vdcc vdd_dcc 0 {{vdd}}
vbuf vdd_buf 0 {{vdd}}
vbench vddb 0 {{vdd}}

* input through a kit inverter, as the VCO's buffered output
vsource source 0 pulse(0 {{vdd}} 0 {EDGE:.4g} {EDGE:.4g} {source_width(duty_pct):.6e} {PERIOD:.6e})
xdriver 0 vddb source in INVx2_ASAP7_75t_R
xenable 0 vddb enable TIEHIx1_ASAP7_75t_R

xdcc vdd_dcc 0 in enable pin dcc_out dcc
xoutbuf vdd_buf 0 dcc_out pin outbuf

* top-level wire loads and the pin
cw_in in 0 {{1e-15*wire_scale}}
cw_dcc_out dcc_out 0 {{1e-15*wire_scale}}
cw_pin pin 0 {{1e-15*wire_scale}}
cpin pin 0 50f
"""


def balance_deck(title, duty_pct, vdd, included):
    return f"""{circuit(title, duty_pct, included)}
.ic v(xdcc.trim)={vdd / 2:.4f} v(xdcc.average_true)={vdd / 2:.4f} v(xdcc.average_bar)={vdd / 2:.4f}

.control
op
print v(xdcc.mirror)
.endc
.end
"""


def transient_deck(title, duty_pct, vdd, included, first, record):
    return f"""{circuit(title, duty_pct, included)}
* Preset trim at mid-range with the integrating capacitor charged to the second stage's balance
* point. The first stage's high gain puts its output at a rail in the operating point, and
* slewing back from there takes longer than the whole run.
.ic v(xdcc.trim)={vdd / 2:.4f} v(xdcc.first)={first:.4f}
+ v(xdcc.average_true)={vdd / 2:.4f} v(xdcc.average_bar)={vdd / 2:.4f}
.tran 1p {STOP:.4e} 0 {MAX_STEP}

.control
run
{spice.wrdata_lines(record, ["v(in)", "v(pin)", "i(vdcc)", "i(vbuf)"])}.endc
.end
"""


def cycle_duties(time, value, level):
    """Rise times and high-time share of each whole period."""
    rises = waveform.crossings(time, value, level, "rise")
    falls = waveform.crossings(time, value, level, "fall")
    starts, duties = [], []
    for begin, end in zip(rises[:-1], rises[1:]):
        fall = falls[(falls > begin) & (falls < end)]
        if fall.size != 1:
            raise waveform.MeasurementError(f"period at {begin:.4g} s has {fall.size} falling edges")
        starts.append(begin)
        duties.append((fall[0] - begin) / (end - begin))
    return np.array(starts), 100 * np.array(duties)


def settle_time(time, value, level, final_pct):
    """Time after which every period's duty stays within SETTLE_BAND of the final duty."""
    starts, duties = cycle_duties(time, value, level)
    outside = np.nonzero(np.abs(duties - final_pct) > SETTLE_BAND)[0]
    if outside.size == 0:
        return starts[0]
    if outside[-1] + 1 >= starts.size - WINDOW:
        raise waveform.MeasurementError(f"duty still moving at {starts[outside[-1]] * 1e9:.1f} ns")
    return starts[outside[-1] + 1]


def run_case(name, duty_pct, vdd, settle=True, seed=None):
    folder = spice.workdir()
    record = folder / f"{name}.dat"
    title = f"dcc bench, {duty_pct} % input" + ("" if seed is None else f", seed {seed}")
    included = cells(seed)
    log = spice.run(f"{name}_balance", balance_deck(title, duty_pct, vdd, included))
    first = spice.measures(log, ["v(xdcc.mirror)"])["v(xdcc.mirror)"]
    spice.run(name, transient_deck(title, duty_pct, vdd, included, first, record))
    time, columns = spice.read_wrdata(record, ["v(in)", "v(pin)", "i(vdcc)", "i(vbuf)"])
    level = vdd / 2
    pin_rises = waveform.crossings(time, columns["v(pin)"], level, "rise")
    if pin_rises.size < WINDOW + 1:
        raise waveform.MeasurementError(f"{name}: the pin toggled {pin_rises.size} times")
    start = pin_rises[-(WINDOW + 1)]
    stop = pin_rises[-1]
    result = {
        "in": 100 * waveform.duty(time, columns["v(in)"], level, cycles=WINDOW),
        "out": 100 * waveform.duty(time, columns["v(pin)"], level, cycles=WINDOW),
        "dcc_uw": 1e6 * waveform.average_power(time, columns["i(vdcc)"], vdd, start, stop),
        "outbuf_uw": 1e6 * waveform.average_power(time, columns["i(vbuf)"], vdd, start, stop),
    }
    if settle:
        result["settle_ns"] = 1e9 * settle_time(time, columns["v(pin)"], level, result["out"])
    return result


def main():
    vdd = spice.corner()["vdd"]

    low = run_case("duty_45", 45, vdd)
    high = run_case("duty_55", 55, vdd)
    spice.figure("in_45_pct", low["in"])
    spice.figure("in_55_pct", high["in"])
    spice.figure("duty_45_pct", low["out"])
    spice.figure("duty_55_pct", high["out"])

    duties = [low["out"], high["out"]]
    settles = [low["settle_ns"], high["settle_ns"]]
    for seed in SEEDS:
        for duty_pct in (45, 55):
            case = run_case(f"seed_{seed}_{duty_pct}", duty_pct, vdd, seed=seed)
            duties.append(case["out"])
            settles.append(case["settle_ns"])
    spice.figure("settle_ns", max(settles))
    spice.figure("duty_mismatch_spread_pct", max(duties) - min(duties))
    spice.figure("duty_pct", max(duties, key=lambda duty: abs(duty - 50)))

    power = [case["dcc_uw"] + case["outbuf_uw"] for case in (low, high)]
    spice.figure("power_dcc_uw", max(low["dcc_uw"], high["dcc_uw"]))
    spice.figure("power_outbuf_uw", max(low["outbuf_uw"], high["outbuf_uw"]))
    spice.figure("power_uw", max(power))

    corrections = []
    for duty_pct in RANGE_INPUTS:
        case = run_case(f"range_{duty_pct}", duty_pct, vdd, settle=False)
        corrections.append(abs(case["out"] - case["in"]))
    spice.figure("range_pct", min(corrections))


if __name__ == "__main__":
    main()
