"""Block measurements at one corner, the loop model built from them, and the model bench."""

import math
import os
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from maklink import charge, regulator, spice, waveform
from maklink.model import (BANDS, DIVIDE, TAPS, CornerModel, ModelError, Plant, loop_figures, ideal_code,
                           phase_step_response)

REFERENCE_HZ = 250e6
PERIOD = 1 / REFERENCE_HZ

# filter at scale 1, as in the filter netlist
R_OHM = 5.23e3
C1_F = 14.6e-12
C2_F = 0.417e-12

PUMP_VCTRL = [0.2, 0.25, 0.3, 0.35, 0.4, 0.45, 0.5]
PUMP_CODES = [20, 40, 63]
OFFSET_CODE = 36

# PFD internal nodes in the reset state, with ref and fb low (the pump bench uses them too)
PFD_HIGH = "arf arfp arm armrp dncomp dnsp dnx rd2 rdumo rstb rstn upcomp upsp upx".split()
PFD_LOW = "arfb arfs armb armrs dnkeep dnsr dnss dntrue rd1 rd3 rdum rdums rst rsts upkeep upsr upss uptrue".split()

# From its operating point the offset run's charge a cycle settles within four cycles, so the
# run lasts eight and averages the last four. The 20 ps step limit only binds between the pulses.
OFFSET_PERIOD = PERIOD
OFFSET_FIRST_EDGE = 0.5e-9
OFFSET_CYCLES = 8
OFFSET_AVERAGED = 4
OFFSET_STEP = 20e-12

# Bands measured at each corner. The rest of the bank is interpolated in capacitance.
MEASURED_BANDS = [0, 7, 15]
# ngspice runs of the model at once; the pump DC decks, and then the offset run and the band
# runs, do not depend on each other
WORKERS = 4
# The step is the VCO bench's, which stopped at 2 ps at ff_cold.
VCO_STEP = 1.5e-12
VCO_PERIODS = 2

# Every ring run starts from an operating point with the ring held (a1 low, b1 high) and the
# regulator running. Once released, the ring draws 1 to 3 mA that the operating point did not
# have, and vring takes about 1 ns (tt) to 2 ns (ss_hot) to recover from the dip. Each run is
# cut once three double periods in a row agree within SETTLE_SHARE, and read over those six
# periods. A run that has not settled by SETTLE_LIMIT fails. VCO_SETTLE is a safe bound for
# decks with a fixed stop.
SETTLE_SHARE = 1e-4
SETTLED_PAIRS = 3
SETTLE_LIMIT = 6e-9
VCO_SETTLE = 2.5e-9
RING_METER = "vmeter_ring"
# The bank only places the bands and the force-tap gains, so its runs stop at 0.05 %, which
# the earlier kicked runs also held, and take about a third less time.
BANK_SHARE = 5e-4
# Solver settings for a held start, in the order tried. KLU with gmin stepping and 1 GOhm on
# every node solved eleven of twelve held starts over the five corners in 1 to 4 s, where the
# sparse solver's sets each failed somewhere, and 10 GOhm solved the twelfth (band 0 at ss_hot).
# The shunts pull the reference filter's node down by their own current through its resistor,
# which vreg passes on to vring. With the filter at 1 MOhm the ring ran 0.3 % slower with 1 GOhm
# than with 10 GOhm (ss_hot), so 10 GOhm comes first, the points of one gain always share one set
# (ring_group), and the sets without a shunt come last.
HELD_OPTIONS = ["klu gmin=1e-10 rshunt=1e10 itl1=500", "klu gmin=1e-10 rshunt=1e11 itl1=500",
                "klu gmin=1e-10 rshunt=1e9 itl1=500", "klu gminsteps=0 gmin=1e-10 rshunt=1e10 itl1=500",
                "klu gmin=1e-11 rshunt=1e10 itl1=500", "gmin=1e-10 rshunt=1e9", "gminsteps=0", ""]

# regulator AC run: points a decade, lowest and highest frequency
REGULATOR_SWEEP = (10, 1e3, 3e9)
# The operating point of vreg alone failed with the defaults at ss_cold, ss_hot, ff_cold and
# ff_hot, and 1 GOhm shunts solved it at ff_cold. In an AC run the shunts only load the
# reference filter's node, 1000 times above its 1 MOhm.
SMALL_OPTIONS = ["", "klu gmin=1e-10 rshunt=1e9 itl1=500", "gmin=1e-10 rshunt=1e9",
                 "klu gmin=1e-10 rshunt=1e10 itl1=500", "gminsteps=0"]
# The single pole is fitted from a quarter to eight times the loop's crossover, above the
# reference filter's doublet and below the rail's second pole.
POLE_FIT_BAND = (0.25, 8.0)
# vreg alone must hold its rail this close to the ring run's. With the ring's current as a
# resistor its rail settles with the reference, which the held start leaves where the held ring
# put it, and at ff_hot the two lay 12.5 to 14.1 mV apart. A false operating point lay 270 mV off.
REGULATOR_LEVEL_V = 0.05
# the ring's capacitance on vring, held in its in-phase latched state
RING_CAPACITANCE_HZ = 1e7

TARGET_HZ = 12.5e6
# reference periods that a cold start may run before it counts as failed (maklink.cosim.MAX_PERIODS)
COLD_START_LIMIT_PERIODS = 2000
FORCE_BITS = {0: (0, 0), 1: (1, 0), 2: (0, 1), 3: (1, 1)}
GENERATOR = "signoff sim signoff/maklink.toml model --corner {corner} (maklink.fit.model_bench)"


def _bits(value, width, high="hi", low="lo"):
    return [high if (value >> bit) & 1 else low for bit in range(width)]


def _supplies():
    return """vsupply vdd 0 {vdd}
vbench vddb 0 {vdd}
xtiehi 0 vddb hi TIEHIx1_ASAP7_75t_R
xtielo 0 vddb lo TIELOx1_ASAP7_75t_R
"""


def _scaled_filter(corner):
    return R_OHM * corner["res_scale"], C1_F * corner["cap_scale"], C2_F * corner["cap_scale"]


# ---------------------------------------------------------------------------
# pump currents and force taps, DC


def pump_dc_deck(code, volts, record, taps=()):
    """UP and DN pumps at CODE, each fed by its own bias block from kit tie cells. The bias
    blocks also force the listed TAPS, each into a filter of its own."""
    lines = [f"maklink model pump currents at code {code}", spice.preamble(),
             "vsupply vdd 0 {vdd}", "vbench vddb 0 {vdd}", f"vsweep sweep 0 {volts[0]}"]
    vectors = []
    taps = iter(taps)
    for mode in ("up", "dn"):
        name = f"c{code}_{mode}"
        high, low = f"hi_{name}", f"lo_{name}"
        up, upb, dn, dnb = (high, low, low, high) if mode == "up" else (low, high, high, low)
        tap = next(taps, 0)
        vf0, vf1 = (high if bit else low for bit in FORCE_BITS[tap])
        code_bits = " ".join(high if (code >> bit) & 1 else low for bit in range(6))
        lines += [
            f"* {mode.upper()} held on" + (f", bias forcing tap {tap} into a filter" if tap else ""),
            f"xtiehi_{name} 0 vddb {high} TIEHIx1_ASAP7_75t_R",
            f"xtielo_{name} 0 vddb {low} TIELOx1_ASAP7_75t_R",
            f"xbias_{name} vdd 0 {code_bits} {vf0} {vf1} ibias_{name} vtap_{name} "
            f"force_{name} forceb_{name} bias",
            f"xcp_{name} vdd 0 {up} {upb} {dn} {dnb} {high} ibias_{name} out_{name} cp",
            f"vmeter_{name} out_{name} sweep 0",
            f"cw_ibias_{name} ibias_{name} 0 {{3e-15*wire_scale}}",
            f"cw_vtap_{name} vtap_{name} 0 {{3e-15*wire_scale}}",
        ]
        vectors.append(f"i(vmeter_{name})")
        # A filter whose switches are open floats at DC, so only the forcing blocks get one.
        if tap:
            lines += [f"xfilter_{name} vdd 0 vctrl_{name} vtap_{name} force_{name} forceb_{name} filter",
                      f"cw_vctrl_{name} vctrl_{name} 0 {{3e-15*wire_scale}}"]
            vectors.append(f"v(vtap_{name})")
    step = volts[1] - volts[0]
    # rshunt and the iteration limits as in the bias and pump benches: nodes held only by
    # leakage (tie cell internals, off stacks) otherwise stop the operating point at the cold corners
    lines += [".option rshunt=1e11 itl1=300 itl2=300",
              f".dc vsweep {volts[0]} {volts[-1] + step / 2:.4f} {step:.4f}",
              ".control", "run", spice.wrdata_lines(record, vectors).rstrip(), ".endc", ".end"]
    return "\n".join(lines) + "\n", vectors


def measure_pump_dc(folder, codes=PUMP_CODES, volts=PUMP_VCTRL, force_taps=True):
    """UP and DN currents (A, positive) for each code and vctrl, the pump's sign, and the taps.

    One deck a code: at ff_cold the operating point of all eight pumps in one deck failed.
    """
    into_vctrl = {}
    taps = {}
    pending = list(TAPS) if force_taps else []
    jobs = []
    for code in codes:
        mine, pending = pending[:2], pending[2:]
        record = folder / f"pump_dc_c{code}.txt"
        deck, vectors = pump_dc_deck(code, volts, record, mine)
        jobs.append((code, mine, record, vectors, deck))
    spice.run_many([(f"model_pump_dc_c{code}", deck, folder) for code, _, _, _, deck in jobs], WORKERS)
    for code, mine, record, vectors, _ in jobs:
        sweep, columns = spice.read_wrdata(record, vectors)
        if sweep.size != len(volts) or not np.allclose(sweep, volts, atol=1e-6):
            raise spice.SimulationError(f"pump DC sweep returned points {sweep}")
        for mode in ("up", "dn"):
            into_vctrl[(code, mode)] = columns[f"i(vmeter_c{code}_{mode})"]
        for tap, name in zip(mine, [v for v in vectors if v.startswith("v(")]):
            taps[tap] = float(np.mean(columns[name]))
    if pending:
        raise spice.SimulationError(f"no deck measured taps {pending}")
    return pump_table(codes, volts, into_vctrl, taps)


def pump_table(codes, volts, into_vctrl, taps):
    """Pump table from the current into vctrl (A, positive raises vctrl) with UP or DN held on.

    The sign is +1 when UP lowers vctrl and DN raises it, as designed, and -1 when both are
    reversed. Anything else (both one way, or a current that changes sign) is an error.
    """
    up = np.array([into_vctrl[(code, "up")] for code in codes])
    dn = np.array([into_vctrl[(code, "dn")] for code in codes])
    if np.all(up < 0) and np.all(dn > 0):
        sign = 1
    elif np.all(up > 0) and np.all(dn < 0):
        sign = -1
    else:
        raise spice.SimulationError("the pump's UP and DN currents do not keep opposite signs over vctrl and code")
    return {"codes": list(codes), "vctrl": list(volts), "i_up": np.abs(up).tolist(),
            "i_dn": np.abs(dn).tolist(), "sign": sign, "taps": taps}


# ---------------------------------------------------------------------------
# net pump charge and overlap at zero phase error, with the transistor PFD


def offset_state_deck(vhold):
    """The pump and bias of the offset run at rest (UP and DN off), for its operating point."""
    return f"""maklink model pump at rest
{spice.preamble()}
{_supplies()}
xcp vdd 0 lo hi lo hi hi ibias out cp
xbias vdd 0 {' '.join(_bits(OFFSET_CODE, 6))} lo lo ibias vtap force forceb bias
xfilter vdd 0 held vtap force forceb filter
vmeter out held 0
vhold held 0 {vhold:.5f}
cw_ibias ibias 0 {{3e-15*wire_scale}}
cw_vtap vtap 0 {{3e-15*wire_scale}}
cw_force force 0 {{1e-15*wire_scale}}
cw_forceb forceb 0 {{1e-15*wire_scale}}
.option rshunt=1e11 itl1=300
.control
op
print all
.endc
.end
"""


def rest_state(folder, vhold):
    """Node voltages of the pump and bias at rest, which the offset run holds for its operating point."""
    text = spice.run("model_offset_rest", offset_state_deck(vhold), folder)
    found = re.findall(r"^\s*((?:xcp|xbias|xfilter|xtiehi|xtielo)\.[\w.%]+|ibias|vtap|force|forceb|hi|lo)"
                       r"\s*=\s*([-+0-9.eE]+)\s*$",
                       text, re.MULTILINE)
    if not any(name == "xcp.bp" for name, _ in found):
        raise spice.SimulationError("the rest state of the pump gave no node voltages")
    return {name: float(value) for name, value in found}


def offset_deck(vhold, record, probes, stop, first_edge, rest, vdd):
    width = OFFSET_PERIOD / 2 - 15e-12
    source = f"pulse({{vdd}} 0 {first_edge:.6e} 15p 15p {width:.6e} {OFFSET_PERIOD:.6e})"
    return f"""maklink model pump charge at zero phase error
{spice.preamble()}
{_supplies()}
* aligned reference and feedback through kit inverters
vrefsrc refsrc 0 {source}
vfbsrc fbsrc 0 {source}
xrefdrv 0 vddb refsrc ref INVx1_ASAP7_75t_R
xfbdrv 0 vddb fbsrc fb INVx1_ASAP7_75t_R

xpfd vdd 0 ref fb up upb dn dnb pfd
xcp vdd 0 up upb dn dnb hi ibias out cp
xbias vdd 0 {' '.join(_bits(OFFSET_CODE, 6))} lo lo ibias vtap force forceb bias
xfilter vdd 0 held vtap force forceb filter

* vctrl held at the mid tap by a source through an ammeter, with the filter on it
vmeter out held 0
vhold held 0 {vhold:.5f}

cw_ref ref 0 {{1e-15*wire_scale}}
cw_fb fb 0 {{1e-15*wire_scale}}
cw_up up 0 {{1e-15*wire_scale}}
cw_upb upb 0 {{1e-15*wire_scale}}
cw_dn dn 0 {{1e-15*wire_scale}}
cw_dnb dnb 0 {{1e-15*wire_scale}}
cw_ibias ibias 0 {{3e-15*wire_scale}}
cw_vtap vtap 0 {{3e-15*wire_scale}}
cw_force force 0 {{1e-15*wire_scale}}
cw_forceb forceb 0 {{1e-15*wire_scale}}

* The operating point of the PFD latches with the bias failed at ss_cold and ff_cold, so the
* operating point holds the pump and bias at their own state at rest and the PFD in reset.
* Avoid uic here. It starts the devices' internal nodes at zero, and the kick at the first
* step threw the reservoirs far off for about 100 ns. Trap stopped with a time step too small
* in that uic start, so the run uses gear with the charge tolerance of the loop bench's
* settling run.
{ic_lines({**rest, **pfd_rest_state(vdd)})}
.option method=gear chgtol=1e-17 rshunt=1e11
.tran 1p {stop:.6e} 0 {OFFSET_STEP:.3g}
.control
run
{spice.wrdata_lines(record, probes)}.endc
.end
"""


def pfd_rest_state(vdd):
    """Node voltages of the PFD and its outputs in reset, with ref and fb low."""
    state = {f"xpfd.{node}": vdd for node in PFD_HIGH} | {f"xpfd.{node}": 0.0 for node in PFD_LOW}
    return state | {"ref": 0.0, "fb": 0.0, "up": 0.0, "upb": vdd, "dn": 0.0, "dnb": vdd}


def ic_lines(values):
    names = sorted(values)
    return "\n".join(".ic " + " ".join(f"v({name})={values[name]:.6f}" for name in names[k:k + 8])
                     for k in range(0, len(names), 8))


def measure_offset(folder, vhold, vdd):
    """Net charge into vctrl a cycle (C), the mean of the last few cycles, the mean UP and DN
    pulse width (s) of the last cycle, both widths, and the charge of each averaged cycle."""
    probes = ["i(vmeter)", "v(up)", "v(dn)"]
    record = folder / "offset.txt"
    first = OFFSET_FIRST_EDGE
    stop = first + OFFSET_CYCLES * OFFSET_PERIOD - OFFSET_PERIOD / 4
    rest = rest_state(folder, vhold)
    spice.run("model_offset", offset_deck(vhold, record, probes, stop, first, rest, vdd), folder)
    time_axis, columns = spice.read_wrdata(record, probes)
    return offset_figures(time_axis, columns, vdd)


def offset_figures(time_axis, columns, vdd, first=OFFSET_FIRST_EDGE, cycles=OFFSET_CYCLES):
    """The figures of measure_offset from its record, in windows from a quarter period before
    each reference edge."""
    stop = first + cycles * OFFSET_PERIOD - OFFSET_PERIOD / 4
    if time_axis[-1] < stop - 1e-12:
        raise spice.SimulationError(f"the offset run stopped at {time_axis[-1]:.4g} s, before {stop:.4g} s")
    charges = []
    for cycle in range(cycles - OFFSET_AVERAGED, cycles):
        begin = first + cycle * OFFSET_PERIOD - OFFSET_PERIOD / 4
        end = begin + OFFSET_PERIOD
        grid = (time_axis >= begin) & (time_axis <= end)
        t = np.concatenate(([begin], time_axis[grid], [end]))
        charges.append(float(np.trapezoid(np.interp(t, time_axis, columns["i(vmeter)"]), t)))
    widths = [waveform.pulse_width(time_axis, columns[f"v({line})"], vdd / 2, begin) for line in ("up", "dn")]
    if not all(0 < width < OFFSET_PERIOD / 4 for width in widths):
        raise spice.SimulationError(f"UP and DN pulses of {widths} s at zero phase error")
    return float(np.mean(charges)), float(np.mean(widths)), widths, charges


# ---------------------------------------------------------------------------
# oscillator bands


def vco_circuit(band, vctrl, vdd, meter=False, state=None):
    """The ring and its regulator at VCTRL with the loop's loads, held for its operating point.
    With METER, an ammeter sits between the regulator's rail (vring) and the ring (vring_ring).
    STATE (node to volts) of an earlier run starts the regulator's operating point."""
    band_bits = " ".join(_bits(band, 4))
    sel = " ".join(_bits(2, 2))
    ring = "vring_ring" if meter else "vring"
    ammeter = f"{RING_METER} vring vring_ring 0\n" if meter else ""
    return f"""vcontrol vctrl 0 {vctrl:.5f}

* ring supply and oscillator, with the divider, corrector and buffer as loads
xvreg vdd 0 vctrl hi lo vring vreg
xvco vdd 0 {ring} {band_bits} vco_out vco_outb lo vco
{ammeter}xdiv vdd 0 vco_out {sel} cnt_clk fb div
xdcc vdd 0 vco_outb hi clk_out dcc_out dcc
xoutbuf vdd 0 dcc_out clk_out outbuf
xcount 0 vddb cnt_clk cnt_clk_load INVx1_ASAP7_75t_R
cw_vring vring 0 {{3e-15*wire_scale}}
cw_out vco_out 0 {{1e-15*wire_scale}}
cw_outb vco_outb 0 {{1e-15*wire_scale}}
cw_cnt cnt_clk 0 {{1e-15*wire_scale}}
cw_fb fb 0 {{1e-15*wire_scale}}
cw_dcc dcc_out 0 {{1e-15*wire_scale}}
cw_clk clk_out 0 {{1e-15*wire_scale}}
cpin clk_out 0 50f

* ring held for the operating point, released at the start of the run
.ic v(xvco.a1)=0 v(xvco.b1)={vdd}
{regulator_start(vdd, state)}
"""


def vco_deck(band, volts, vdd, records, stop=None):
    """BAND at each of VOLTS by alter, each run from its own held operating point, writing
    v(vco_out) to its record. Every run lasts STOP, by default the band's vco_stop."""
    stop = stop or vco_stop(band)
    runs = []
    for vctrl, record in zip(volts, records):
        runs.append(f"alter vcontrol dc = {vctrl:.5f}\ntran {VCO_STEP:.3g} {stop:.4g} 0 {VCO_STEP:.3g}\n"
                    + spice.wrdata_lines(record, ["v(vco_out)"]) + "destroy all")
    return f"""maklink model vco band {band}
{spice.preamble()}
{_supplies()}
{vco_circuit(band, volts[0], vdd)}
.option method=trap
.control
{chr(10).join(runs)}
.endc
.end
"""


def vco_stop(band):
    # 2.7 periods after VCO_SETTLE at 0.7 of the band's frequency at tt (6.3 GHz for band 0 to
    # 2.7 GHz for band 15, even in 1/f^2), which leaves two whole ones at the slowest corner
    inverse = 1 / 6.3e9 ** 2 + band / 15 * (1 / 2.7e9 ** 2 - 1 / 6.3e9 ** 2)
    return VCO_SETTLE + 2.7 * math.sqrt(inverse) / 0.7


RING_PROBES = ["v(vco_out)", "v(vring)", f"i({RING_METER})"]
_regulator_nodes = {}


def regulator_nodes():
    """Nodes inside vreg in the bench's netlist, other than its ports."""
    netlist = os.environ.get("SIGNOFF_NETLIST", "")
    if netlist not in _regulator_nodes:
        if not Path(netlist).is_file():
            raise spice.SimulationError(f"missing netlist {netlist!r}")
        try:
            nets = regulator.internal_nets(Path(netlist).read_text().lower())
        except waveform.MeasurementError as error:
            raise spice.SimulationError(f"{netlist}: {error}") from None
        _regulator_nodes[netlist] = sorted(set(nets) - {"0"})
    return _regulator_nodes[netlist]


def regulator_probes():
    return [f"v(xvreg.{node})" for node in regulator_nodes()]


def regulator_start(vdd, state=None):
    """The .nodeset that starts vreg's operating point: STATE, the rail and vreg's nodes from a
    settled ring run at the same corner, or spice.regulator_nodeset's guesses without one. The
    regulator alone has a second operating point with vring near 160 mV (tt), into which it fell
    from the guesses at one point."""
    if not state:
        return spice.regulator_nodeset("xvreg", "vring", vdd)
    items = [f"v({node})={value:.5f}" for node, value in sorted(state.items())]
    return "\n".join(".nodeset " + " ".join(items[k:k + 6]) for k in range(0, len(items), 6))


# the regulator's state in the last settled ring run, which starts the next operating points
_regulator_state = {}


def ring_run_deck(band, vctrl, vdd, options="", step=VCO_STEP, state=None):
    """One held start of BAND at VCTRL for spice.run_cut, with the ammeter in the rail."""
    return f"""maklink model ring band {band} at {vctrl:.4f} V
{spice.preamble()}
{_supplies()}
{vco_circuit(band, vctrl, vdd, meter=True, state=state)}
.option method=trap {options}
.save {" ".join(RING_PROBES + regulator_probes())}
.tran {step:.3g} {SETTLE_LIMIT:.4g} 0 {step:.3g}
.end
"""


# the solver settings that last solved a held start, tried first by the next group
_solver = {"first": 0}


def solver_order():
    """HELD_OPTIONS, the settings that solved the last group first."""
    first = _solver["first"]
    return [first] + [index for index in range(len(HELD_OPTIONS)) if index != first]


def run_held(name, make, probes, cut, folder, options=None):
    """spice.run_cut of MAKE(options). Without OPTIONS, HELD_OPTIONS are tried in turn until the
    operating point solves. Returns the run and the settings that solved it."""
    order = solver_order() if options is None else [HELD_OPTIONS.index(options)]
    errors = []
    for index in order:
        try:
            found = spice.run_cut(name, make(HELD_OPTIONS[index]), probes, cut, folder)
        except spice.OperatingPointLost as error:
            errors.append(f"[{HELD_OPTIONS[index] or 'defaults'}] {str(error).splitlines()[0]}")
            continue
        if options is None:
            _solver["first"] = index
        if errors:
            spice.say(f"{name}: operating point solved with {HELD_OPTIONS[index] or 'the default settings'} after "
                      f"{len(errors)} other settings failed")
        return found, HELD_OPTIONS[index]
    raise spice.OperatingPointLost(f"{name}: no solver settings solved the operating point: " + "; ".join(errors))


def settled_window(edges, share=SETTLE_SHARE, pairs=SETTLED_PAIRS):
    """Indices (first, last) into the rising EDGES of the first PAIRS double periods in a row
    that lie within SHARE of their mean, or None. Periods are taken two at a time, because
    alternate ones differ with the divider's load."""
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise waveform.MeasurementError("edges must be increasing times")
    for first in range(0, edges.size - 2 * pairs):
        double = edges[first + 2:first + 2 * pairs + 1:2] - edges[first:first + 2 * pairs - 1:2]
        if np.ptp(double) < share * np.mean(double):
            return first, first + 2 * pairs
    return None


def settled_cut(vdd, share=SETTLE_SHARE):
    """run_cut's test: a quarter period after the end of the settled window."""
    def cut(time, columns):
        edges = waveform.crossings(time, columns["v(vco_out)"], vdd / 2, "rise")
        window = settled_window(edges, share)
        if window is None:
            return None
        end = edges[window[1]]
        return float(end + 0.25 * (end - edges[window[1] - 1]))
    return cut


def settled_point(time, columns, vdd, label="the ring", share=SETTLE_SHARE):
    """Frequency (Hz) over the settled window, with the mean of vring (V), the ring's current
    (A, from the regulator) and the time the window starts (s)."""
    edges = waveform.crossings(time, columns["v(vco_out)"], vdd / 2, "rise")
    window = settled_window(edges, share)
    if window is None:
        raise waveform.MeasurementError(f"{label}: not settled within {time[-1] * 1e9:.2f} ns "
                                        f"({max(edges.size - 1, 0)} periods)")
    begin, end = edges[window[0]], edges[window[1]]
    state = {name[2:-1]: charge.mean_level(time, column, begin, end) for name, column in columns.items()
             if name.startswith("v(xvreg.") or name == "v(vring)"}
    return {"hz": (window[1] - window[0]) / (end - begin),
            "vring": charge.mean_level(time, columns["v(vring)"], begin, end),
            "current": charge.mean_level(time, columns[f"i({RING_METER})"], begin, end),
            "settled_s": float(begin), "state": state}


def ring_point(folder, name, band, vctrl, vdd, step=VCO_STEP, share=SETTLE_SHARE, options=None):
    """The frequency, vring and current of BAND at VCTRL from a held start, settled to SHARE,
    with the solver settings that solved it."""
    state = _regulator_state.get(vdd)
    (time, columns, _), used = run_held(name, lambda chosen: ring_run_deck(band, vctrl, vdd, chosen, step, state),
                                        RING_PROBES + regulator_probes(), settled_cut(vdd, share), Path(folder),
                                        options)
    point = settled_point(time, columns, vdd, f"band {band} at {vctrl:.4f} V", share)
    _regulator_state[vdd] = point["state"]
    return {**point, "options": used}


def ring_group(folder, jobs, vdd, step=VCO_STEP, share=SETTLE_SHARE, mixed=False):
    """ring_point for each (name, band, vctrl) of JOBS, in order, every one with the same solver
    settings. A shunt moves the ring, which cancels in a gain only when every point carries the
    same one. The first point picks the settings, and where a later one does not solve with them,
    the group starts again with the next settings. With MIXED, which only the bank takes, a group
    that no one set solves takes each point's own first settings that solve it. Each point names
    its settings."""
    errors = []
    for index in solver_order():
        options = HELD_OPTIONS[index]
        points = []
        try:
            for name, band, vctrl in jobs:
                points.append(ring_point(folder, name, band, vctrl, vdd, step, share, options))
        except spice.OperatingPointLost as error:
            errors.append(str(error).splitlines()[0])
            continue
        _solver["first"] = index
        if errors:
            spice.say(f"{jobs[0][0]}: group solved with {options or 'the default settings'} after " + "; ".join(errors))
        return points
    if mixed:
        spice.say(f"{jobs[0][0]}: no one set of solver settings solved every point of the group, so each point "
                  "takes its own")
        return [ring_point(folder, name, band, vctrl, vdd, step, share) for name, band, vctrl in jobs]
    raise spice.OperatingPointLost(f"{jobs[0][0]}: no solver settings solved every point of the group: "
                                   + "; ".join(errors))


def ring_groups(folder, groups, vdd, step=VCO_STEP, share=SETTLE_SHARE, extra=(), mixed=False):
    """ring_group for each list of jobs in GROUPS, WORKERS groups at a time, with the (function,
    arguments) of EXTRA run beside them. Returns the points of each group, then EXTRA's results."""
    with ThreadPoolExecutor(max_workers=spice.pool_size(WORKERS)) as pool:
        others = [pool.submit(function, *arguments) for function, *arguments in extra]
        runs = [pool.submit(ring_group, folder, jobs, vdd, step, share, mixed) for jobs in groups]
        return [run.result() for run in runs], [other.result() for other in others]


def ring_points(folder, jobs, vdd, step=VCO_STEP):
    """ring_group of JOBS."""
    return ring_group(folder, jobs, vdd, step)


def measure_band(folder, band, volts, vdd, name=None):
    """Settled frequency (Hz) of BAND at each of VOLTS."""
    name = name or f"vco_b{band}"
    points = ring_points(folder, [(f"model_{name}_{k}", band, v) for k, v in enumerate(volts)], vdd)
    return [point["hz"] for point in points]


def lock_volts(vctrl, span=0.02, centre=False):
    """The points of a lock gain run. By default only the outer two, whose chord is the slope at
    VCTRL of any quadratic through them and the centre."""
    return [vctrl - span, vctrl, vctrl + span] if centre else [vctrl - span, vctrl + span]


def lock_result(band, vctrl, volts, points):
    """The band's table near lock from ring POINTS at VOLTS: volts and hz (CornerModel.near_lock
    takes them), kvco_hz_per_v its slope at VCTRL, and vring and the ring's current there."""
    share = (vctrl - volts[0]) / (volts[-1] - volts[0])
    at = {key: points[0][key] + share * (points[-1][key] - points[0][key]) for key in ("vring", "current")}
    return {"band": band, "vctrl": vctrl, **gain_from_points(volts, [point["hz"] for point in points], vctrl),
            **at, "settled_s": max(point["settled_s"] for point in points), "options": points[0].get("options", ""),
            "mixed": len({point.get("options", "") for point in points}) > 1, "state": points[0].get("state")}


def lock_gain(folder, band, vctrl, vdd, span=0.02, centre=False):
    """The ring's gain where a case locks, from BAND run by transistors at lock_volts with the
    loop's loads."""
    volts = lock_volts(vctrl, span, centre)
    tag = f"lock_b{band}_{round(vctrl * 1e4):04d}"
    points = ring_points(folder, [(f"model_{tag}_{k}", band, v) for k, v in enumerate(volts)], vdd)
    return lock_result(band, vctrl, volts, points)


# ---------------------------------------------------------------------------
# regulator between vctrl and the ring


def run_small(name, make, folder):
    """spice.run of MAKE(options) with each of SMALL_OPTIONS in turn until one runs. Returns
    the log and the settings."""
    errors = []
    for options in SMALL_OPTIONS:
        try:
            return spice.run(name, make(options), folder), options
        except spice.SimulationError as error:
            errors.append(f"[{options or 'defaults'}] {str(error).splitlines()[0]}")
    raise spice.SimulationError(f"{name}: no solver settings ran the deck: " + "; ".join(errors))


def ring_capacitance_deck(band, vring, vdd, options=""):
    """The ring on a rail source at VRING, its eight nodes held in the in-phase latched state,
    for the capacitance it puts on vring."""
    held = {"a1": 0.0, "a2": vring, "a3": 0.0, "a4": vring, "b1": 0.0, "b2": vring, "b3": 0.0, "b4": vring}
    holds = "\n".join(f"vhold_{node} xvco.{node} 0 {value:.5f}" for node, value in held.items())
    return f"""maklink model ring capacitance on vring, band {band}
{spice.preamble()}
{_supplies()}
vrail vring 0 {vring:.5f} ac 1
xvco vdd 0 vring {" ".join(_bits(band, 4))} vco_out vco_outb lo vco
{holds}
cpin vco_out 0 1f
{f".option {options}" if options else ""}
.control
ac lin 1 {RING_CAPACITANCE_HZ:.4g} {RING_CAPACITANCE_HZ:.4g}
let ring_capacitance = -imag(i(vrail))/(2*pi*{RING_CAPACITANCE_HZ:.4g})
print ring_capacitance
.endc
.end
"""


def regulator_deck(vctrl, resistance, capacitance, vdd, record, options="", state=None):
    """vreg alone at VCTRL, loaded by the ring's mean current as RESISTANCE and its CAPACITANCE,
    with the AC transfer from vctrl to vring written to RECORD, its operating point started from
    the ring run's STATE. The log prints the rail's level as vring_dc."""
    points, low, high = REGULATOR_SWEEP
    return f"""maklink model regulator from vctrl to vring
{spice.preamble()}
{_supplies()}
vcontrol vctrl 0 {vctrl:.5f} ac 1
xvreg vdd 0 vctrl hi lo vring vreg
cw_vring vring 0 {{3e-15*wire_scale}}
rring vring 0 {resistance:.6g}
cring vring 0 {capacitance:.6g}
{regulator_start(vdd, state)}
{f".option {options}" if options else ""}
.control
op
let vring_dc = v(vring)
print vring_dc
ac dec {points} {low:g} {high:g}
let gain_re = real(v(vring))
let gain_im = imag(v(vring))
{spice.wrdata_lines(record, ["gain_re", "gain_im"])}.endc
.end
"""


def read_transfer(record):
    """Frequencies and the complex transfer of a regulator_deck record."""
    frequency, columns = spice.read_wrdata(record, ["gain_re", "gain_im"])
    if frequency.size < 10 or frequency[0] <= 0:
        raise spice.SimulationError(f"{record}: the regulator's AC run gave {frequency.size} points")
    return frequency, columns["gain_re"] + 1j * columns["gain_im"]


def regulator_fit(frequency, transfer, crossover_hz=TARGET_HZ, band=POLE_FIT_BAND):
    """The regulator's transfer from vctrl to vring as DC gain, a reference-filter doublet and a
    single pole:

        H(s) = H0 (m + (1 - m) / (1 + s ts)) / (1 + s tp)

    The pole and the midband gain H0 m come from a least-squares fit of the complex response
    between BAND times the crossover, and ts from where the gain passes the geometric mean of
    H0 and H0 m. The errors are those of the whole form against the run at the crossover."""
    frequency = np.asarray(frequency, dtype=float)
    transfer = np.asarray(transfer, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != transfer.shape or frequency.size < 10:
        raise ModelError("a regulator response needs ten or more frequencies, each with a value")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(transfer))) or np.any(np.diff(frequency) <= 0):
        raise ModelError("the regulator's frequencies must increase and its values be finite")
    low, high = crossover_hz * band[0], crossover_hz * band[1]
    if frequency[0] > crossover_hz / 1e3 or frequency[-1] < high:
        raise ModelError(f"the regulator's response must run from {crossover_hz / 1e3:g} Hz to {high:g} Hz")
    dc = transfer[0]
    if abs(dc) == 0:
        raise ModelError("the regulator passes nothing from vctrl to vring")

    inside = (frequency >= low) & (frequency <= high)
    if np.count_nonzero(inside) < 3:
        raise ModelError("too few points of the regulator's response around the crossover")
    below = frequency < low
    share, slow_s = 1.0, 0.0
    # The doublet's tail still reaches into the band, so the pole is fitted again with the
    # doublet taken out, until both stop moving.
    for _ in range(4):
        f = frequency[inside]
        h = transfer[inside] / regulator_response(f, 1.0, share, slow_s, math.inf) * share
        # H0 m / H = 1 + j f / fp is linear in (1 / (H0 m), 1 / (H0 m fp)) for each complex point
        rows = np.column_stack([h, 1j * f * h])
        matrix = np.vstack([rows.real, rows.imag])
        target = np.concatenate([np.ones(f.size), np.zeros(f.size)])
        (inverse_gain, inverse_product), *_ = np.linalg.lstsq(matrix, target, rcond=None)
        pole_hz = inverse_gain / inverse_product
        if not (pole_hz > 0 and math.isfinite(pole_hz)):
            raise ModelError(f"the regulator's response gives no pole near the crossover ({pole_hz} Hz)")
        share = float(np.real(1 / inverse_gain / dc))
        if not 0 < share <= 1.5:
            raise ModelError(f"the regulator's midband gain is {share:.3f} of its DC gain")

        # the doublet's gain passes the geometric mean of its ends at f = 1 / (2 pi ts sqrt(m))
        slow_s = 0.0
        if abs(share - 1) > 1e-3:
            level = np.log(np.abs(transfer[below])) - math.log(abs(dc) * math.sqrt(share))
            change = np.nonzero(np.sign(level[:-1]) != np.sign(level[1:]))[0]
            if not change.size:
                raise ModelError("the regulator's gain does not pass between its DC and midband values")
            k = change[0]
            x = np.log(frequency[below][k:k + 2])
            corner_hz = math.exp(x[0] - level[k] * (x[1] - x[0]) / (level[k + 1] - level[k]))
            slow_s = 1 / (2 * math.pi * corner_hz * math.sqrt(share))
    fitted = regulator_response(crossover_hz, dc, share, slow_s, pole_hz)
    at = math.log(crossover_hz)
    measured = complex(np.interp(at, np.log(frequency), transfer.real), np.interp(at, np.log(frequency), transfer.imag))
    return {"dc_gain": float(np.real(dc)), "midband": share, "slow_s": slow_s, "pole_hz": float(pole_hz),
            "error_pct": 100 * abs(fitted / measured - 1),
            "phase_error_deg": math.degrees(np.angle(fitted / measured))}


def regulator_response(frequency, dc, midband, slow_s, pole_hz):
    """regulator_fit's form at FREQUENCY (Hz)."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    return dc * (midband + (1 - midband) / (1 + s * slow_s)) / (1 + s / (2 * np.pi * pole_hz))


def measure_regulator(folder, name, band, vctrl, vring, current, vdd, state=None):
    """The regulator's fitted response at VCTRL with the ring of BAND as its load: its mean
    CURRENT at VRING as a resistance, and its capacitance held at VRING. STATE, the ring run's
    rail and vreg nodes, starts the operating point."""
    if not (current > 0 and vring > 0):
        raise spice.SimulationError(f"{name}: the ring draws {current} A at {vring} V")
    folder = Path(folder)
    log, _ = run_small(f"{name}_ring_c", lambda options: ring_capacitance_deck(band, vring, vdd, options), folder)
    capacitance = spice.measures(log, ["ring_capacitance"])["ring_capacitance"]
    if not 0 < capacitance < 1e-9:
        raise spice.SimulationError(f"{name}: the ring's capacitance on vring came out as {capacitance} F")
    # The operating point of vreg alone can settle away from regulation, so a rail far from the
    # ring run's, or no gain, counts as failed.
    record = folder / f"{name}_ac.txt"
    errors = []
    for options in SMALL_OPTIONS:
        try:
            log = spice.run(name, regulator_deck(vctrl, vring / current, capacitance, vdd, record, options, state),
                            folder)
            level = spice.measures(log, ["vring_dc"])["vring_dc"]
            frequency, transfer = read_transfer(record)
            if abs(level - vring) > REGULATOR_LEVEL_V or not 0.02 < abs(transfer[0]) < 1:
                raise spice.SimulationError(f"rail at {level * 1e3:.1f} mV against {vring * 1e3:.1f} mV in the "
                                            f"ring run, gain {abs(transfer[0]):.4f}")
            fit = regulator_fit(frequency, transfer)
            break
        except (spice.SimulationError, ModelError) as error:
            errors.append(f"[{options or 'defaults'}] {str(error).splitlines()[0]}")
    else:
        raise spice.SimulationError(f"{name}: no solver settings gave a regulating operating point: " + "; ".join(errors))
    if errors:
        spice.say(f"{name}: solved with {options or 'the default settings'} after " + "; ".join(errors))
    return {**fit, "capacitance_f": capacitance, "resistance_ohm": vring / current, "options": options,
            "vring_dc": level}


def gain_from_points(volts, hz, vctrl):
    """Slope (Hz/V) and frequency at VCTRL of the quadratic through three or more measured
    points, or the line through two."""
    volts = np.asarray(volts, dtype=float)
    hz = np.asarray(hz, dtype=float)
    if volts.ndim != 1 or volts.shape != hz.shape or volts.size < 2:
        raise ModelError("a gain needs two or more points, each with a vctrl and a frequency")
    if not (np.all(np.isfinite(volts)) and np.all(np.isfinite(hz))) or np.any(hz <= 0):
        raise ModelError(f"measured frequencies {hz.tolist()} must be positive numbers")
    if np.any(np.diff(volts) <= 0):
        raise ModelError(f"the points' vctrl {volts.tolist()} must increase")
    if not volts[0] <= vctrl <= volts[-1]:
        raise ModelError(f"vctrl {vctrl} lies outside the points {volts[0]} to {volts[-1]}")
    fitted = np.polyfit(volts - vctrl, hz, min(2, volts.size - 1))
    a2, a1, a0 = np.pad(fitted, (3 - fitted.size, 0))
    return {"volts": volts.tolist(), "hz": hz.tolist(), "kvco_hz_per_v": float(a1), "hz_at_vctrl": float(a0),
            "curvature_hz_per_v2": float(a2)}


def interpolate_bank(measured):
    """Every band's frequencies from a few measured ones, taking 1/f^2 as a polynomial in the
    band code (the bank is binary, so its capacitance is close to linear in the code)."""
    bands = sorted(measured)
    table = np.array([measured[band] for band in bands], dtype=float)
    degree = min(2, len(bands) - 1)
    rows = np.empty((BANDS, table.shape[1]))
    for column in range(table.shape[1]):
        fit = np.polyfit(bands, table[:, column] ** -2.0, degree)
        rows[:, column] = np.polyval(fit, np.arange(BANDS)) ** -0.5
    return rows


# ---------------------------------------------------------------------------
# the corner model


def build_model(corner, pump, q_offset, t_on, band_volts, band_rows, notes=None):
    r_ohm, c1_f, c2_f = _scaled_filter(corner)
    return CornerModel(
        name=corner["name"], vdd=corner["vdd"], fref=REFERENCE_HZ,
        r_ohm=r_ohm, c1_f=c1_f, c2_f=c2_f,
        pump_vctrl=list(pump["vctrl"]), pump_codes=list(pump["codes"]),
        i_up=[list(map(float, row)) for row in pump["i_up"]],
        i_dn=[list(map(float, row)) for row in pump["i_dn"]],
        pump_sign=int(pump["sign"]), q_offset=float(q_offset), q_code=OFFSET_CODE, t_on=float(t_on),
        band_vctrl=[float(v) for v in band_volts], band_hz=[list(map(float, row)) for row in band_rows],
        taps={tap: float(pump["taps"][tap]) for tap in TAPS},
        generator=GENERATOR.format(corner=corner["name"]), notes=notes or {},
    )


def measure_corner(folder, corner):
    """Every block measurement the model needs at this corner, as a CornerModel."""
    vdd = corner["vdd"]
    pump = measure_pump_dc(folder)
    volts = [pump["taps"][tap] for tap in TAPS]
    groups = [[(f"model_vco_b{band}_{k}", band, v) for k, v in enumerate(volts)] for band in MEASURED_BANDS]
    # the bank only places the bands, so its points may take settings of their own
    found, (offset,) = ring_groups(folder, groups, vdd, share=BANK_SHARE,
                                   extra=[(measure_offset, folder, pump["taps"][2], vdd)], mixed=True)
    q_offset, t_on, widths, charges = offset
    measured = {band: [point["hz"] for point in points] for band, points in zip(MEASURED_BANDS, found)}
    rows = interpolate_bank(measured)
    notes = {"measured_bands": {str(band): measured[band] for band in MEASURED_BANDS},
             "up_width_s": widths[0], "dn_width_s": widths[1], "offset_charges_c": charges,
             "bank_settled_s": max(point["settled_s"] for points in found for point in points),
             "bank_options": sorted({point["options"] for points in found for point in points})}
    return build_model(corner, pump, q_offset, t_on, volts, rows, notes)


# ---------------------------------------------------------------------------
# the model bench


def _cpu():
    own = os.times()
    return own.user + own.system + own.children_user + own.children_system


def _cold_start():
    try:
        from maklink.cosim import cold_start
    except ImportError as exc:
        raise spice.SimulationError(f"the cold start needs maklink.cosim.cold_start, which failed to import: {exc}") from exc
    return cold_start


def measure_lock_gains(folder, model, cases, vdd, failures):
    """lock_gain for each case (div_sel, band, ...) at the vctrl where the force-tap table locks it.
    A case whose gain could not be measured is left out, with the reason added to FAILURES."""
    runs = {}
    with ThreadPoolExecutor(max_workers=spice.pool_size(WORKERS)) as pool:
        for div_sel, band, *_ in cases:
            target = DIVIDE[div_sel] * model.fref
            vctrl = model.lock_vctrl(band, target)
            if not math.isfinite(vctrl):
                failures.append(f"N = {DIVIDE[div_sel]}: band {band} does not reach {target / 1e9:.2f} GHz "
                                "in the force-tap table, so its gain was not measured")
                continue
            volts = lock_volts(vctrl)
            tag = f"lock_b{band}_{round(vctrl * 1e4):04d}"
            jobs = [(f"model_{tag}_{k}", band, v) for k, v in enumerate(volts)]
            runs[div_sel] = (band, vctrl, volts, pool.submit(ring_group, folder, jobs, vdd))
        gains = {}
        for div_sel, (band, vctrl, volts, job) in runs.items():
            try:
                gains[div_sel] = lock_result(band, vctrl, volts, job.result())
            except (spice.SimulationError, waveform.MeasurementError) as error:
                failures.append(f"N = {DIVIDE[div_sel]}: the lock gain run failed: {error}")
    return gains


def measure_regulators(folder, gains, vdd, failures):
    """measure_regulator at each case's lock point, from its lock runs. A case whose regulator
    could not be measured is left out, with the reason added to FAILURES."""
    found = {}
    for div_sel, gain in gains.items():
        name = f"model_vreg_n{DIVIDE[div_sel]}"
        try:
            found[div_sel] = measure_regulator(folder, name, gain["band"], gain["vctrl"], gain["vring"],
                                               gain["current"], vdd, gain.get("state"))
        except (spice.SimulationError, ModelError) as error:
            failures.append(f"N = {DIVIDE[div_sel]}: the regulator's AC run failed: {error}")
    return found


def run_cold_starts(cold_start, model, folder, prefix):
    """cold_start at each N on MODEL, as (div_sel, band, icp, result)."""
    cases = []
    for div_sel, divide in DIVIDE.items():
        result = cold_start(model, div_sel, folder / f"{prefix}_n{divide}")
        cases.append((div_sel, int(result["band"]), int(result["icp"]), result))
    return cases


def with_regulators(model, gains, regulators):
    """MODEL with the regulator measured at each case's lock point, at that case's band."""
    for div_sel, regulator in regulators.items():
        model = model.with_regulator(gains[div_sel]["band"], regulator["pole_hz"], regulator["midband"],
                                     regulator["slow_s"])
    return model


def model_bench():
    corner = spice.corner()
    folder = spice.workdir()
    started = _cpu()

    model = measure_corner(folder, corner)
    model.to_json(folder / "corner_model.json")
    measured_cpu = _cpu() - started

    # measured blocks
    for tap in TAPS:
        spice.figure(f"vtap_{tap}_mv", model.taps[tap] * 1e3)
    for k, code in enumerate(model.pump_codes):
        for v in (0.2, 0.5):
            j = model.pump_vctrl.index(v)
            tag = f"{v:.1f}".replace(".", "p")
            spice.figure(f"i_up_c{code}_{tag}_ua", model.i_up[k][j] * 1e6)
            spice.figure(f"i_dn_c{code}_{tag}_ua", model.i_dn[k][j] * 1e6)
    spice.figure("pump_sign", model.pump_sign)
    spice.figure("offset_charge_fc", model.q_offset * 1e15)
    charges = model.notes["offset_charges_c"]
    spice.figure("offset_charge_drift_fc", (charges[-1] - charges[0]) * 1e15)
    spice.figure("t_on_ps", model.t_on * 1e12)
    for band in MEASURED_BANDS:
        for tap in TAPS:
            spice.figure(f"f_b{band}_tap{tap}_ghz", model.band_hz[band][tap - 1] / 1e9)
    spice.figure("measure_cpu_s", measured_cpu)

    # Each case's loop figures come from its own band measured at its lock vctrl. The cold
    # start and its trim see only the force taps, as the controller does. The regulator is
    # measured at each lock point, so a first cold start finds the points and a second one
    # runs with the regulators in the plant. A case whose band moves is measured again there.
    cold_start = _cold_start()
    failures = []
    cases = run_cold_starts(cold_start, model, folder, "cold_first")
    gains, regulators = {}, {}
    if model.pump_sign > 0:
        before = _cpu()
        gains = measure_lock_gains(folder, model, cases, corner["vdd"], failures)
        spice.figure("lock_gain_cpu_s", _cpu() - before)
        before = _cpu()
        regulators = measure_regulators(folder, gains, corner["vdd"], failures)
        regulated = with_regulators(model, gains, regulators)
        cases = run_cold_starts(cold_start, regulated, folder, "cold")
        moved = [case for case in cases if case[0] in gains and case[1] != gains[case[0]]["band"]]
        if moved:
            print("cold start: the band moved with the regulator in the plant at N = "
                  + ", ".join(str(DIVIDE[case[0]]) for case in moved) + ", measured again there")
            again = measure_lock_gains(folder, model, moved, corner["vdd"], failures)
            gains.update(again)
            regulators.update(measure_regulators(folder, again, corner["vdd"], failures))
        spice.figure("regulator_cold_start_cpu_s", _cpu() - before)
    else:
        print("lock gain: the pump's sign is reversed, so no case has a lock point and no gain or "
              "regulator was measured; each case's bandwidth and phase margin come from the force-tap table")
    for div_sel, band, icp, result in cases:
        suffix = f"n{DIVIDE[div_sel]}"
        spice.figure(f"band_{suffix}", band)
        spice.figure(f"icp_code_{suffix}", icp)
        spice.figure(f"dcount_{suffix}", abs(int(result["dcount"])))
        spice.figure(f"cal_fail_{suffix}", int(result["cal_fail"]))
        spice.figure(f"locked_{suffix}", int(result["locked"]))

    local = with_regulators(model, gains, regulators)
    for gain in gains.values():
        local = local.near_lock(gain["band"], gain["volts"], gain["hz"])
    local.to_json(folder / "near_lock_model.json")

    for div_sel, regulator in regulators.items():
        suffix = f"n{DIVIDE[div_sel]}"
        gain = gains[div_sel]
        spice.figure(f"vring_{suffix}_mv", gain["vring"] * 1e3)
        spice.figure(f"ring_current_{suffix}_ma", gain["current"] * 1e3)
        spice.figure(f"ring_capacitance_{suffix}_pf", regulator["capacitance_f"] * 1e12)
        spice.figure(f"regulator_dc_gain_{suffix}", regulator["dc_gain"])
        spice.figure(f"regulator_midband_{suffix}", regulator["midband"])
        spice.figure(f"regulator_slow_{suffix}_us", regulator["slow_s"] * 1e6)
        spice.figure("regulator_pole_mhz", regulator["pole_hz"] / 1e6)
        spice.figure(f"regulator_pole_{suffix}_mhz", regulator["pole_hz"] / 1e6)
        spice.figure("regulator_fit_error_pct", regulator["error_pct"])
        spice.figure(f"regulator_fit_error_{suffix}_pct", regulator["error_pct"])
        spice.figure(f"regulator_fit_phase_{suffix}_deg", regulator["phase_error_deg"])
        spice.figure(f"ring_settled_{suffix}_ns", gain["settled_s"] * 1e9)
        spice.figure(f"lock_gain_mixed_{suffix}", int(gain["mixed"]))
    spice.figure("bank_settled_ns", model.notes["bank_settled_s"] * 1e9)

    for div_sel, band, icp, result in cases:
        divide = DIVIDE[div_sel]
        suffix = f"n{divide}"
        gain = gains.get(div_sel)
        if gain is None and model.pump_sign > 0:
            print(f"N = {divide}: no gain measured at lock, so its bandwidth and phase margin have no value")
        elif div_sel not in regulators and model.pump_sign > 0:
            print(f"N = {divide}: no regulator measured at lock, so its bandwidth and phase margin have no value")
        else:
            # with the pump reversed, local is still the force-tap table
            figures = loop_figures(local, band, icp, div_sel)
            if gain is not None:
                taps = model.kvco(band, figures["vctrl"])
                spice.figure(f"lock_vctrl_{suffix}_mv", figures["vctrl"] * 1e3)
                spice.figure(f"lock_vctrl_taps_{suffix}_mv", gain["vctrl"] * 1e3)
                spice.figure(f"lock_hz_taps_error_{suffix}_pct", 100 * (divide * model.fref / gain["hz_at_vctrl"] - 1))
                spice.figure(f"icp_{suffix}_ua", figures["icp_a"] * 1e6)
                spice.figure(f"kvco_{suffix}_ghz_per_v", figures["kvco_hz"] / 1e9)
                spice.figure(f"kvco_loop_{suffix}_ghz_per_v", figures["kvco_loop_hz"] / 1e9)
                spice.figure(f"kvco_taps_{suffix}_ghz_per_v", taps / 1e9)
                spice.figure(f"kvco_taps_error_{suffix}_pct", 100 * (taps / figures["kvco_hz"] - 1))
            spice.figure("bandwidth_mhz", figures["bandwidth_hz"] / 1e6)
            spice.figure(f"bandwidth_{suffix}_mhz", figures["bandwidth_hz"] / 1e6)
            spice.figure("phase_margin_deg", figures["phase_margin_deg"])
            spice.figure(f"phase_margin_{suffix}_deg", figures["phase_margin_deg"])

            # the trim constant that would have put this case on 12.5 MHz
            if gain is not None:
                code = ideal_code(local, band, div_sel, TARGET_HZ)
                dcount = abs(int(result["dcount"]))
                if math.isfinite(code) and dcount:
                    spice.figure(f"ideal_code_{suffix}", code)
                    spice.figure(f"ideal_trim_constant_{suffix}", code * dcount / divide)

        spice.figure(f"final_phase_error_{suffix}_ps", float(result["phase_error_s"]) * 1e12)
        lock_time = float(result["lock_time_s"])
        if math.isfinite(lock_time):
            spice.figure("lock_time_us", lock_time * 1e6)
            spice.figure(f"lock_time_{suffix}_us", lock_time * 1e6)
        else:
            # A missing figure leaves the row to the cases that locked, so the cold start's own
            # limit stands for a lock that never came.
            limit = COLD_START_LIMIT_PERIODS / model.fref
            print(f"cold start at N = {divide}: the phase error never stayed within 20 ps with the lock "
                  f"flag high (cal_fail {int(result['cal_fail'])}, lock {int(result['locked'])}), so its "
                  f"lock time is given as the cold start's limit of {limit * 1e6:g} us, which it exceeds")
            spice.figure("lock_time_us", limit * 1e6)
            spice.figure(f"lock_time_{suffix}_us", limit * 1e6)
    for failure in failures:
        print(failure)

    # random jitter at the trimmed codes; a failed deck fails the bench after cpu_s
    from maklink.noise import jitter_bench
    try:
        jitter_bench(local, [case[:3] for case in cases], folder, corner)
    except (spice.SimulationError, ValueError) as error:
        failures.append(f"jitter: {type(error).__name__}: {error}")
        print(failures[-1])
    spice.figure("cpu_s", _cpu() - started)
    if failures:
        raise SystemExit("; ".join(failures))


# ---------------------------------------------------------------------------
# model against the transistor loop's settling run


def quiet_start(model, band, code, start, to_reference, to_feedback):
    """The plant's state (vctrl, top of C1 and, with a regulator, its two states) at the first
    reference edge, from START (vctrl and top of C1, and the regulator's states where they have
    not settled at vctrl) at a quiet instant TO_REFERENCE before it, with the PFD reset. A
    feedback edge TO_FEEDBACK after the quiet instant and before the reference edge turns DN on
    from there, as the model's PFD does."""
    if not (to_reference > 0 and to_feedback > 0):
        raise ModelError("the model's start is not before both edges of the first pair")
    plant = Plant(model, vctrl=start[0], c1top=start[1], band=band)
    if len(start) > 2 and len(plant.state) > 2:
        plant.state = plant.state[:2] + tuple(float(value) for value in start[2:4])
    plant.drift(min(to_reference, to_feedback))
    if to_feedback < to_reference:
        _, dn = model.pump_current(plant.vctrl, code)
        plant.drift(to_reference - to_feedback, model.pump_sign * dn)
    return plant.state


def loop_model_error(folder, preset, lock, settle, pump=None, corner=None, regulator=None):
    """Model against the transistor settling run on the same phase step.

    The model starts from the run's state at a quiet instant before the step, with the PFD
    reset, and runs to each of the run's reference edges from the step on with the preset band
    and code. Its oscillator is the corner model's table near lock (LOCK, from lock_gain),
    behind the REGULATOR measured there (measure_regulator) where one is given.
    model_error_pct is the largest difference of the phase error over the response, as a share
    of the largest phase error of the transistor run.
    """
    folder = Path(folder)
    corner = corner or spice.corner()
    code = int(preset["icp"])
    band = int(preset["band"])

    offsets = np.asarray(settle["offsets"], dtype=float)
    vctrl = np.asarray(settle["vctrl"], dtype=float)
    c1top = np.asarray(settle["c1top"], dtype=float)
    if not (offsets.size == vctrl.size == c1top.size) or offsets.size < 10:
        raise ModelError("the settling run must give ten or more reference edges with offset, vctrl and C1")
    if not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(vctrl)) and np.all(np.isfinite(c1top))):
        raise ModelError("the settling run's arrays hold non-finite values")
    start = settle.get("start")
    if start is None or not all(math.isfinite(start[name]) for name in ("time", "vctrl", "c1top")):
        raise ModelError("the settling run gives no quiet state to start the model from")
    divide = int(settle.get("divide", 18))
    div_sel = {value: key for key, value in DIVIDE.items()}[divide]

    if pump is None:
        # the model bench's own decks, which converge at every corner, interpolated to CODE
        pump = measure_pump_dc(folder, codes=PUMP_CODES)
    if not pump.get("taps"):
        scale = corner["vdd"] / 0.7
        pump = {**pump, "taps": {1: 0.25 * scale, 2: 0.35 * scale, 3: 0.45 * scale}}

    # Only the preset band is used, and its table near lock replaces its row. The other rows
    # hold the same points so that the bank is valid. No offset charge here, so the overlap
    # time given has no effect.
    model = build_model(corner, pump, 0.0, 60e-12, lock["volts"], [lock["hz"]] * BANDS)
    model = model.near_lock(band, lock["volts"], lock["hz"])
    if regulator is not None:
        model = model.with_regulator(band, regulator["pole_hz"], regulator["midband"], regulator["slow_s"])
    to_reference = float(settle["ref_edges"][0]) - start["time"]
    begin = (start["vctrl"], start["c1top"], *start.get("rail", ()))
    first = quiet_start(model, band, code, begin, to_reference, to_reference + offsets[0])
    response = phase_step_response(model, band, code, div_sel, offsets.size, offsets[0], *first[:2], rail=first[2:])

    difference = np.abs(response - offsets)
    scale = float(np.max(np.abs(offsets)))
    if scale <= 0:
        raise ModelError("the settling run has no phase error to compare")
    error = 100 * float(np.max(difference)) / scale
    up, dn = model.pump_current(vctrl[0], code)
    result = {
        "model_error_pct": error,
        "model_start_error_ps": float(offsets[0]) * 1e12,
        "model_final_error_ps": float(response[-1]) * 1e12,
        "model_icp_ua": 0.5 * (up + dn) * 1e6,
        "model_worst_difference_ps": float(np.max(difference)) * 1e12,
    }
    for name, value in result.items():
        spice.figure(name, value)
    result["model_response_s"] = response
    return result
