"""DCC and output buffer benches: output duty at 4.5 GHz for 45 % and 55 % inputs, from the transistor VCO, and the trim range."""

import argparse
import sys
import tomllib
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from maklink import mismatch, spice, waveform  # noqa: E402

FREQUENCY = 4.5e9
PERIOD = 1 / FREQUENCY
EDGE = 20e-12
MAX_STEP = "4p"
RETRY_STEP = "2p"
STOP = 60e-9
WINDOW = 20
SETTLE_BAND = 0.2
SEEDS = range(1, 6)
MISMATCH_CELLS = ("dcc", "outbuf")

# A transient is cut at the first check (FIRST_CHECK, then every CHECK_STEP) that ends
# CHECK_PASSES checks in a row at which the pin's mean level over CHECK_PERIODS has moved by
# less than CHECK_DRIFT_PCT of vdd in the last CHECK_LAG. Without such a check it runs to STOP.
FIRST_CHECK = 10e-9
CHECK_STEP = 1e-9
CHECK_LAG = 4e-9
CHECK_PERIODS = 10
CHECK_DRIFT_PCT = 0.005
CHECK_PASSES = 5
POLL_SECONDS = 0.5
TIMEOUT_SECONDS = 3600
INTEGRATOR = ("trim", "first", "zero", "average_true", "average_bar")
SAVED = ["v(in)", "v(pin)", "i(vdcc)", "i(vbuf)"] + [f"v(xdcc.{node})" for node in INTEGRATOR]
LIMITS = Path(__file__).resolve().parents[1] / "signoff" / "maklink.limits.toml"
DUTY_ROW = "duty_cycle"

balance_points = {}

# The transistor VCO at its 4.5 GHz point, as band code and vctrl (V) for each corner, taken
# from the VCO bench's duty runs. A case whose VCO runs more than VCO_TOLERANCE off fails.
VCO_POINTS = {
    "tt": (4, 0.4375),
    "ss_cold": (3, 0.4154),
    "ss_hot": (0, 0.3906),
    "ff_cold": (8, 0.4341),
    "ff_hot": (5, 0.4105),
}
VCO_TOLERANCE = 0.02

# The VCO case's integrator is preset from the nominal cases at the same point of the clock
# period as its own start, where in falls VCO_LEAD after the ring's kick (31 ps at tt, 40 ps
# at ss_hot). The averaging nodes ripple by about 16 mV peak to peak, and a preset at their
# mean kicked the trim by 2.5 mV at tt, which then took the loop's 5 ns time constant to undo.
VCO_LEAD = 31e-12
# The VCO case is cut at four times the drift of the kit-driven cases, because each of its
# points costs about six times as much. That cut it at 18 instead of 26 ns at tt and at 23
# instead of 38 ns at ff_hot, and moved its duty by 0.006 % and 0.025 %.
VCO_CHECK_DRIFT_PCT = 0.02
VCO_STEP = "2p"
VCO_RETRY_STEP = "1.5p"
# At ff_cold the 2 ps run lost its time step at 15.6 ns in every run so far, so that corner
# starts at the retry step.
VCO_FIRST_STEP = {"ff_cold": VCO_RETRY_STEP}

# These inputs ask for 20 % of correction, more than the trim gives on at least one side,
# so the smaller correction reached is the range.
RANGE_INPUTS = (30, 70)


def source_width(duty_pct):
    """Pulse width that gives DUTY_PCT at the inverting driver's output."""
    return (1 - duty_pct / 100) * PERIOD - EDGE


def cells(seed):
    if seed is None:
        return spice.preamble()
    return f".include {spice.header()}\n.include {mismatch.mismatch_netlist(seed, MISMATCH_CELLS)}\n"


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


def mean_level(time, value, area, start, stop):
    """Mean of the linearly interpolated VALUE from START to STOP, from its running integral AREA."""
    def integral(at):
        index = np.clip(np.searchsorted(time, at, side="right") - 1, 0, time.size - 2)
        span = time[index + 1] - time[index]
        here = value[index] + (value[index + 1] - value[index]) * (at - time[index]) / span
        return area[index] + (value[index] + here) / 2 * (at - time[index])

    return (integral(stop) - integral(start)) / (stop - start)


def periods_level(time, pin, area, rises, end):
    """Mean of the pin over the last CHECK_PERIODS whole periods (rise to rise) before END,
    or None if it has not made that many yet."""
    edges = rises[rises <= end][-(CHECK_PERIODS + 1):]
    if edges.size < CHECK_PERIODS + 1:
        return None
    return mean_level(time, pin, area, edges[0], edges[-1])


def settled_at(time, pin, vdd, whole_periods=False, drift_pct=CHECK_DRIFT_PCT):
    """First check time at which the pin's duty counts as settled, or None if no check
    within the data passes. Each check reads only the waveform before it.

    The mean is taken over CHECK_PERIODS of the bench's period, or with WHOLE_PERIODS over the
    pin's own last whole periods, for a clock whose period is not exactly the bench's.
    """
    if time.size < 2:
        return None
    area = np.concatenate([[0.0], np.cumsum((pin[1:] + pin[:-1]) / 2 * np.diff(time))])
    rises = waveform.crossings(time, pin, vdd / 2, "rise") if whole_periods else None
    window = CHECK_PERIODS * PERIOD
    passes = 0
    check = 0
    while True:
        at = FIRST_CHECK + check * CHECK_STEP
        if at > time[-1] or at >= STOP:
            return None
        if whole_periods:
            now = periods_level(time, pin, area, rises, at)
            before = periods_level(time, pin, area, rises, at - CHECK_LAG)
        else:
            now = mean_level(time, pin, area, at - window, at)
            before = mean_level(time, pin, area, at - CHECK_LAG - window, at - CHECK_LAG)
        steady = now is not None and before is not None and 100 * abs(now - before) / vdd < drift_pct
        passes = passes + 1 if steady else 0
        if passes == CHECK_PASSES:
            return at
        check += 1


def run_until_settled(name, body, vdd, whole_periods=False, drift_pct=CHECK_DRIFT_PCT):
    """Run a transient deck and cut it once the pin has settled.

    We tried pausing ngspice at each check instead of killing it, but every resume moved the
    solution by up to 2e-5 V, and at ff_cold that was enough to lose the time step at the
    driver inverter.
    """
    def cut(time, columns):
        return settled_at(time, columns["v(pin)"], vdd, whole_periods, drift_pct)

    time, columns, settled = spice.run_cut(name, body, SAVED, cut, poll_seconds=POLL_SECONDS,
                                           timeout_seconds=TIMEOUT_SECONDS)
    if settled is None and time[-1] < STOP * (1 - 1e-6):
        raise spice.SimulationError(f"{name}: the run ended at {time[-1] * 1e9:.3f} ns")
    return time, columns


def mid_range(vdd, first):
    """Integrator state with the trim at mid-range and the first stage at its balance point."""
    return {"trim": vdd / 2, "first": first, "average_true": vdd / 2, "average_bar": vdd / 2}


def initial(state):
    return " ".join(f"v(xdcc.{node})={state[node]:.4f}" for node in INTEGRATOR if node in state)


def state_at(time, columns, moments):
    """Mean of each integrator node over MOMENTS."""
    return {node: float(np.mean(np.interp(moments, time, columns[f"v(xdcc.{node})"]))) for node in INTEGRATOR}


def settled_state(time, columns, vdd, start, stop):
    """Mean of each integrator node at VCO_LEAD before each fall of in from START to STOP."""
    falls = waveform.crossings(time, columns["v(in)"], vdd / 2, "fall")
    falls = falls[(falls > start) & (falls <= stop)]
    if falls.size == 0:
        raise waveform.MeasurementError(f"in does not fall between {start * 1e9:.3f} and {stop * 1e9:.3f} ns")
    return state_at(time, columns, falls - VCO_LEAD)


def restart_state(time, columns, start, stop):
    """Mean of each integrator node at the source's period starts from START to STOP, the
    point of the period at which every kit-driven deck begins."""
    moments = np.arange(np.ceil(start / PERIOD), np.floor(stop / PERIOD) + 1) * PERIOD
    if moments.size == 0:
        raise waveform.MeasurementError(f"no period starts between {start * 1e9:.3f} and {stop * 1e9:.3f} ns")
    return state_at(time, columns, moments)


def vco_preset(low, high):
    """Integrator state of the nominal cases, interpolated linearly to a 50 % input."""
    if abs(high["in"] - low["in"]) < 1:
        raise waveform.MeasurementError(f"inputs of {low['in']:.2f} and {high['in']:.2f} % are too close to interpolate")
    share = (50 - low["in"]) / (high["in"] - low["in"])
    return {node: low["state"][node] + share * (high["state"][node] - low["state"][node]) for node in INTEGRATOR}


def transient_deck(title, duty_pct, included, state, step=MAX_STEP):
    return f"""{circuit(title, duty_pct, included)}
* Preset integrator. The first stage's high gain puts its output at a rail in the operating
* point, and slewing back from there takes longer than the whole run.
.ic {initial(state)}
.save {" ".join(SAVED)}
.tran 1p {STOP:.4e} 0 {step}
.end
"""


def vco_deck(band, vctrl, vdd, preset, step, options=""):
    ties = "\n".join(
        f"xband{bit} 0 vddb band{bit} " + ("TIEHIx1_ASAP7_75t_R" if band >> bit & 1 else "TIELOx1_ASAP7_75t_R")
        for bit in range(4)
    )
    return f"""dcc bench, driven by the VCO in band {band} at {vctrl} V
{spice.preamble()}.option method=trap {options}

* supplies of the blocks and of the bench's kit cells
vvco vdd_vco 0 {{vdd}}
vdcc vdd_dcc 0 {{vdd}}
vbuf vdd_buf 0 {{vdd}}
vbench vddb 0 {{vdd}}
vcontrol vctrl 0 {vctrl:.4f}

* band code, divider select and enable
{ties}
xhigh 0 vddb high TIEHIx1_ASAP7_75t_R
xlow 0 vddb low TIELOx1_ASAP7_75t_R
xenable 0 vddb enable TIEHIx1_ASAP7_75t_R

* VCO with the divider on out and the corrector on outb, as in the loop
xvco vdd_vco 0 vctrl band0 band1 band2 band3 out in low vco
xdiv vdd_vco 0 out low high cnt_clk fb div
xdcc vdd_dcc 0 in enable pin dcc_out dcc
xoutbuf vdd_buf 0 dcc_out pin outbuf

* top-level wire loads and the pin
cw_out out 0 {{1e-15*wire_scale}}
cw_in in 0 {{1e-15*wire_scale}}
cw_dcc_out dcc_out 0 {{1e-15*wire_scale}}
cw_pin pin 0 {{1e-15*wire_scale}}
cpin pin 0 50f

* ring kick, and the corrector preset to the nominal cases' settled state
.ic v(xvco.a1)=0 v(xvco.b1)={vdd:.4f} {initial(preset)}
.save {" ".join(SAVED)}
.tran 1p {STOP:.4e} 0 {step}
.end
"""


def run_vco_deck(name, band, vctrl, vdd, preset, options, step=VCO_STEP):
    """One VCO-driven run; the ring needs a finer step than the kit driver, so a lost time
    step is run again from the start at VCO_RETRY_STEP."""
    def attempt(run_name, limit):
        deck = vco_deck(band, vctrl, vdd, preset, limit, options)
        return run_until_settled(run_name, deck, vdd, True, VCO_CHECK_DRIFT_PCT)

    return spice.retry_at_finer_step(name, attempt, step, VCO_RETRY_STEP)


def run_vco_case(corner_name, vdd, low, high):
    """The corrector fed by the transistor VCO at the corner's 4.5 GHz point, with its
    integrator preset from the nominal cases LOW and HIGH."""
    if corner_name not in VCO_POINTS:
        raise spice.SimulationError(f"no VCO point for corner {corner_name}")
    band, vctrl = VCO_POINTS[corner_name]
    preset = vco_preset(low, high)

    errors = []
    for attempt, options in enumerate(spice.SOLVER_OPTIONS):
        name = "vco" if attempt == 0 else f"vco_solver{attempt}"
        try:
            step = VCO_FIRST_STEP.get(corner_name, VCO_STEP)
            time, columns = run_vco_deck(name, band, vctrl, vdd, preset, options, step)
        except spice.OperatingPointLost as error:
            errors.append(f"[{options or 'defaults'}] {str(error).splitlines()[0]}")
            continue
        if errors:
            spice.say(f"vco: operating point solved with {options or 'the default settings'}, after {'; '.join(errors)}")
        break
    else:
        raise spice.SimulationError("vco: no solver settings solved the operating point: " + "; ".join(errors))

    level = vdd / 2
    pin_rises = waveform.crossings(time, columns["v(pin)"], level, "rise")
    if pin_rises.size < WINDOW + 1:
        raise waveform.MeasurementError(f"vco: the pin toggled {pin_rises.size} times")
    result = {
        "band": band,
        "vctrl": vctrl,
        "preset": preset,
        "frequency": waveform.frequency(time, columns["v(in)"], level, cycles=WINDOW),
        "in": 100 * waveform.duty(time, columns["v(in)"], level, cycles=WINDOW),
        "out": 100 * waveform.duty(time, columns["v(pin)"], level, cycles=WINDOW),
    }
    try:
        result["settle_ns"] = 1e9 * settle_time(time, columns["v(pin)"], level, result["out"])
    except waveform.MeasurementError as error:
        result["unsettled"] = f"vco: {error}"
    return result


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


def balance_point(seed, vdd, included):
    """Mirror voltage at the balance state, once a netlist.

    The source starts low whatever its width, so every input shares this operating point.
    """
    if seed not in balance_points:
        name = "balance" if seed is None else f"seed_{seed}_balance"
        title = "dcc bench, balance" + ("" if seed is None else f", seed {seed}")
        log = spice.run(name, balance_deck(title, 50, vdd, included))
        balance_points[seed] = spice.measures(log, ["v(xdcc.mirror)"])["v(xdcc.mirror)"]
    return balance_points[seed]


def run_case(name, duty_pct, vdd, settle=True, seed=None, preset=None):
    """One kit-driven case, from PRESET or else from mid-range with the first stage at its
    balance point."""
    title = f"dcc bench, {duty_pct} % input" + ("" if seed is None else f", seed {seed}")
    included = cells(seed)
    state = preset if preset is not None else mid_range(vdd, balance_point(seed, vdd, included))

    # The kit driver can lose the time step at a 4 ps limit (ff_cold, 70 % input), and the
    # solver options we tried only cleared it by moving the time points. Such a case is run
    # again from the start at half the step, and the bench says so.
    def attempt(run_name, step):
        return run_until_settled(run_name, transient_deck(title, duty_pct, included, state, step), vdd)

    time, columns = spice.retry_at_finer_step(name, attempt, MAX_STEP, RETRY_STEP)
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
        "state": settled_state(time, columns, vdd, start, stop),
        "restart": restart_state(time, columns, start, stop),
    }
    if settle:
        try:
            result["settle_ns"] = 1e9 * settle_time(time, columns["v(pin)"], level, result["out"])
        except waveform.MeasurementError as error:
            result["unsettled"] = f"{name}: {error}"
    return result


def settle_ns(case):
    """Settling time of a case, or the reason it has none as an error."""
    if "unsettled" in case:
        raise waveform.MeasurementError(case["unsettled"])
    return case["settle_ns"]


def duty_row(path=LIMITS):
    """Lower and upper bound of the duty row, from the limits that the sign-off judges."""
    try:
        rows = tomllib.loads(Path(path).read_text())["spec"]
        row = next(row for row in rows if row.get("name") == DUTY_ROW)
        return float(row["min"]), float(row["max"])
    except (OSError, KeyError, StopIteration, TypeError, ValueError, tomllib.TOMLDecodeError) as error:
        raise spice.SimulationError(f"no {DUTY_ROW} row with min and max in {path}") from error


def worst_duty(duties):
    """The duty farthest from 50 %."""
    if len(duties) == 0:
        raise waveform.MeasurementError("no duty to judge")
    return max(duties, key=lambda duty: abs(duty - 50))


def within(duty, bounds):
    return bounds[0] <= duty <= bounds[1]


def nominal_cases(vdd):
    """The 45 % and 55 % inputs on the nominal netlist, with their figures printed."""
    low = run_case("duty_45", 45, vdd)
    high = run_case("duty_55", 55, vdd)
    spice.figure("in_45_pct", low["in"])
    spice.figure("in_55_pct", high["in"])
    spice.figure("duty_45_pct", low["out"])
    spice.figure("duty_55_pct", high["out"])
    return low, high


def duty_bench(vdd):
    bounds = duty_row()
    low, high = nominal_cases(vdd)

    nominal = [low, high]
    power = [case["dcc_uw"] + case["outbuf_uw"] for case in nominal]
    spice.figure("power_dcc_uw", max(case["dcc_uw"] for case in nominal))
    spice.figure("power_outbuf_uw", max(case["outbuf_uw"] for case in nominal))
    spice.figure("power_uw", max(power))

    # With the nominal cases already outside the row, the seeds cannot bring the worst case
    # back inside it, so we skip them to keep a failing run short.
    duties = [low["out"], high["out"]]
    if not within(worst_duty(duties), bounds):
        print(f"The seed loop was not run, because the nominal cases already miss the duty row "
              f"({bounds[0]:g} to {bounds[1]:g} %). duty_pct and settle_ns come from the nominal cases, "
              f"and duty_mismatch_spread_pct is not measured.", flush=True)
        unsettled = [case["unsettled"] for case in nominal if "unsettled" in case]
        if unsettled:
            print(f"settle_ns is not measured, because of {' and '.join(unsettled)}.", flush=True)
        else:
            spice.figure("settle_ns", max(settle_ns(case) for case in nominal))
        spice.figure("duty_pct", worst_duty(duties))
        return

    # Each seed starts from the nominal case's settled integrator at the same input, which
    # lies much closer to its own balance than mid-range.
    settles = [settle_ns(low), settle_ns(high)]
    presets = {45: low["restart"], 55: high["restart"]}
    for seed in SEEDS:
        for duty_pct in (45, 55):
            case = run_case(f"seed_{seed}_{duty_pct}", duty_pct, vdd, seed=seed, preset=presets[duty_pct])
            duties.append(case["out"])
            settles.append(settle_ns(case))
    spice.figure("settle_ns", max(settles))
    spice.figure("duty_mismatch_spread_pct", max(duties) - min(duties))
    spice.figure("duty_pct", worst_duty(duties))


def vco_bench(corner_name, vdd):
    bounds = duty_row()
    low, high = nominal_cases(vdd)

    # A preset from nominal cases that miss the row would only lengthen the run.
    worst = worst_duty([low["out"], high["out"]])
    if not within(worst, bounds):
        print(f"The VCO-driven case was not run, because the nominal cases already miss the duty row "
              f"({bounds[0]:g} to {bounds[1]:g} %, worst {worst:.4f} %), so vco_duty_pct is not measured.",
              flush=True)
        return

    # The case starts from the nominal cases' settled integrator. From mid-range its pin crept
    # for 40 to 60 ns with a time constant of about 5 ns, at 16 ms of CPU a point.
    vco = run_vco_case(corner_name, vdd, low, high)
    for node in INTEGRATOR:
        spice.figure(f"vco_preset_{node}_v", vco["preset"][node])
    spice.figure("vco_band", vco["band"])
    spice.figure("vco_vctrl_v", vco["vctrl"])
    spice.figure("vco_f_ghz", vco["frequency"] / 1e9)
    spice.figure("vco_in_pct", vco["in"])
    spice.figure("vco_duty_pct", vco["out"])
    if "unsettled" in vco:
        print(f"vco_settle_ns is not measured, because of {vco['unsettled']}.", flush=True)
    else:
        spice.figure("vco_settle_ns", vco["settle_ns"])
    off = vco["frequency"] / FREQUENCY - 1
    if abs(off) > VCO_TOLERANCE:
        raise spice.SimulationError(
            f"the VCO ran at {vco['frequency'] / 1e9:.4f} GHz, {100 * off:+.2f} % from "
            f"{FREQUENCY / 1e9:g} GHz, so the VCO point for {corner_name} needs updating"
        )
    settle_ns(vco)


def range_bench(vdd):
    corrections = []
    for duty_pct in RANGE_INPUTS:
        case = run_case(f"range_{duty_pct}", duty_pct, vdd, settle=False)
        corrections.append(abs(case["out"] - case["in"]))
    spice.figure("range_pct", min(corrections))


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("part", choices=("duty", "vco", "range"),
                        help="kit-driven cases and seeds, the VCO-driven case, or the trim range")
    part = parser.parse_args(arguments).part

    spice.wire_figure()
    corner = spice.corner()
    vdd = corner["vdd"]
    if part == "duty":
        duty_bench(vdd)
    elif part == "vco":
        vco_bench(corner["name"], vdd)
    else:
        range_bench(vdd)


if __name__ == "__main__":
    main()
    spice.cpu_figure()
