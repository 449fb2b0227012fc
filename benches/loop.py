"""Closed-loop bench from preset codes and a phase step, at each corner's own N and step sign.

The whole transistor loop runs at about 10 s of CPU a simulated nanosecond, so 450 ns would
take over an hour a corner. The bench therefore runs in two parts: a settling run with a
behavioural oscillator and divider fitted to the transistor VCO at this corner, and four
reference cycles of the whole transistor loop started in lock."""

import contextlib
import io
import os
import re
import sys
import traceback
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from maklink import spice, waveform  # noqa: E402
from maklink.model import DIVIDE  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
REFERENCE_HZ = 250e6
PERIOD = 1 / REFERENCE_HZ

# Preset divider, band, pump code, vctrl and phase step for each corner. Every corner runs its
# own N and step sign, so that CI covers both signs and all three N. A positive step puts the
# reference edge first (feedback minus reference is +100 ps at the step). Band and code are
# those that the band search and trim selected for that N in the model bench of c381db4
# (clean-clone CI, signoff sim signoff/maklink.toml model --corner X). The preset vctrl sits
# 12 to 21 mV below the lock vctrl, so the loop also pulls in, and each run is long enough for
# its tail at that distance.
PRESETS = {
    "tt": {"divide": 18, "band": 5, "icp": 40, "vctrl": 0.305, "step": 100e-12, "stop": 450e-9},
    "ss_cold": {"divide": 14, "band": 8, "icp": 35, "vctrl": 0.33, "step": -100e-12, "stop": 500e-9},
    "ss_hot": {"divide": 16, "band": 2, "icp": 48, "vctrl": 0.315, "step": 100e-12, "stop": 500e-9},
    "ff_cold": {"divide": 16, "band": 11, "icp": 35, "vctrl": 0.35, "step": 100e-12, "stop": 450e-9},
    "ff_hot": {"divide": 14, "band": 10, "icp": 46, "vctrl": 0.34, "step": -100e-12, "stop": 400e-9},
}
FIT_SPAN = [-0.08, -0.04, 0.0, 0.04, 0.08]

# A case outside CI, for example MAKLINK_LOOP_CASE="divide=14 band=8 vctrl=0.43 step_ps=-100",
# replaces those keys of the corner's preset (stop_ns sets the settling run's length).
CASE_OVERRIDE = "MAKLINK_LOOP_CASE"

# The pump's bias, replica and reservoirs come up from power-up with cp_en low for about 60 ns
# before the reset pair. With the step at 7 ns the pump was still settling through the first
# 40 ns of the response, and its net charge a cycle drifted by about 10 fC.
STEP_EDGE = 63e-9
CP_EN_DELAY = 1e-9
QUIET_LEAD = 0.5e-9
# The settling run steps finely only near the edges that the PFD sees. Breakpoints every
# GRID_SPACING hold the step under about 16 ps in a window around each reference edge, rising
# and falling, and around each feedback edge up to the step. Between windows SETTLE_STEP binds.
# Every feedback edge must come GRID_LEAD after a window opens and GRID_TAIL before it closes,
# or the run is repeated at FINE_STEP throughout.
SETTLE_STEP = "50p"
FINE_STEP = "10p"
GRID_BEFORE = 350e-12
GRID_AFTER = 400e-12
GRID_SPACING = 40e-12
GRID_LEAD = 50e-12
GRID_TAIL = 150e-12
LONGER = 1.5
CHECK_CYCLES = 10
# Four cycles of the transistor run gave the power and lock verdict of ten at every corner
TRANSISTOR_CYCLES = 4
CHECK_STEP = 20e-12
# The VCO fit runs at the same step limit, because the ring's frequency moves with it
CHECK_MAX_STEP = "2p"
# one divider period of a 4 GHz ring after the first 0.3 ns, so the first edge always falls in it
PRERUN_STOP = 5e-9
WINDOW = 20e-12
FIT_CYCLES = 60

# The ring's first period after the kick runs up to 0.13 % fast. From the second period on, an
# even number of periods (alternate ones differ by about 0.2 %) gives the frequency of a 3 ns
# run to within 0.005 % at tt.
FIT_START = 0.4e-9
FIT_STOP = 1.5e-9


def bits(value, width, prefix):
    return {f"{prefix}{i}": "hi" if (value >> i) & 1 else "lo" for i in range(width)}


def codes(preset):
    div_sel = {divide: key for key, divide in DIVIDE.items()}[preset["divide"]]
    return {**bits(preset["band"], 4, "band"), **bits(preset["icp"], 6, "icp"),
            **bits(div_sel, 2, "div_sel"), "vf0": "lo", "vf1": "lo", "dcc_en": "hi"}


def case(name):
    """The corner's preset, with the keys of CASE_OVERRIDE replaced."""
    preset = dict(PRESETS[name])
    for item in os.environ.get(CASE_OVERRIDE, "").split():
        key, _, text = item.partition("=")
        if key in ("divide", "band", "icp"):
            preset[key] = int(text)
        elif key == "vctrl":
            preset[key] = float(text)
        elif key == "step_ps":
            preset["step"] = float(text) * 1e-12
        elif key == "stop_ns":
            preset["stop"] = float(text) * 1e-9
        else:
            raise SystemExit(f"{CASE_OVERRIDE}: unknown key in {item!r}")
    if preset["divide"] not in DIVIDE.values():
        raise SystemExit(f"{CASE_OVERRIDE}: no div_sel gives N = {preset['divide']}")
    return preset


def bench_supplies():
    return """* supplies: the IP's own, and one for the bench's kit cells
vsupply vdd 0 {vdd}
vbench vddb 0 {vdd}

* static codes from tie cells
xtiehi 0 vddb hi TIEHIx1_ASAP7_75t_R
xtielo 0 vddb lo TIELOx1_ASAP7_75t_R
"""


def reference(first_edge):
    """Reference through a kit inverter, with its first rising edge near FIRST_EDGE."""
    # the inverter turns the source's falling edge into ref_in's rising edge, about 10 ps later
    delay = first_edge - 7.5e-12 - 10e-12
    return f"""* reference through a kit inverter
vrefsrc refsrc 0 pulse({{vdd}} 0 {delay:.6e} 15p 15p {PERIOD / 2 - 15e-12:.6e} {PERIOD:.6e})
xrefdrv 0 vddb refsrc ref_in INVx1_ASAP7_75t_R
"""


def reference_times(edges, stop):
    """EDGES and then one every period after the last of them until STOP."""
    edges = list(edges)
    while edges[-1] + PERIOD < stop:
        edges.append(edges[-1] + PERIOD)
    return edges


def reference_edges(edges, stop):
    """Reference through a kit inverter, with a rising edge near each of EDGES and then every
    period after the last of them until STOP."""
    edges = reference_times(edges, stop)
    points = ["0 {vdd}"]
    for edge in edges:
        fall = edge - 17.5e-12
        points += [f"{fall:.6e} {{vdd}}", f"{fall + 15e-12:.6e} 0",
                   f"{fall + PERIOD / 2:.6e} 0", f"{fall + PERIOD / 2 + 15e-12:.6e} {{vdd}}"]
    return f"""* reference through a kit inverter, its first edge set apart from the rest
vrefsrc refsrc 0 pwl({' '.join(points)})
xrefdrv 0 vddb refsrc ref_in INVx1_ASAP7_75t_R
"""


def pump_enable(release):
    """cp_en through a kit inverter, low from power-up and rising near RELEASE."""
    return f"""* cp_en held low through the first edge pair, which resets the PFD
vensrc ensrc 0 pwl(0 {{vdd}} {release - 17.5e-12:.6e} {{vdd}} {release - 2.5e-12:.6e} 0)
xendrv 0 vddb ensrc cp_en INVx1_ASAP7_75t_R
"""


def transient(stop, max_step, record, probes, start="uic", method="trap", options="", after=""):
    return f""".option method={method} {options}
.tran 1p {stop:.6e} 0 {max_step} {start}

.control
run
{spice.wrdata_lines(record, probes)}{after}.endc
.end
"""


def raw_transient(stop, max_step, saved, options=""):
    """A transient from the operating point for spice.run_cut, which reads SAVED from a raw file."""
    return f""".option method=trap {options}
.save {' '.join(saved)}
.tran 1p {stop:.6e} 0 {max_step}
.end
"""


# ---------------------------------------------------------------------------
# fit of the transistor VCO at this corner


def fit_deck(preset, points, records):
    pins = codes(preset)
    band = " ".join(pins[f"band{i}"] for i in range(4))
    runs = "\n".join(f"alter vcontrol dc = {vctrl:.5f}\ntran 1p {FIT_STOP:.6e} 0 {CHECK_MAX_STEP} uic\n"
                     + spice.wrdata_lines(record, ["v(vco_out)"]) + "destroy all"
                     for vctrl, record in zip(points, records))
    return f"""loop vco fit around {preset['vctrl']} V
{spice.preamble()}
{bench_supplies()}
* oscillator with its divider and corrector as loads
vcontrol vctrl 0 {points[0]}
xvco vdd 0 vctrl {band} vco_out vco_outb lo vco
xdiv vdd 0 vco_out {pins['div_sel0']} {pins['div_sel1']} cnt_clk fb div
xdcc vdd 0 vco_outb hi clk_out dcc_out dcc
xoutbuf vdd 0 dcc_out clk_out outbuf
cw_out vco_out 0 {{1e-15*wire_scale}}
cw_outb vco_outb 0 {{1e-15*wire_scale}}
cpin clk_out 0 50f
.ic v(xvco.a1)=0
.option method=trap

.control
{runs}
.endc
.end
"""


def fit_vco(folder, preset, vdd):
    """Cubic fit of VCO frequency (Hz) against vctrl about the preset, from one deck."""
    points = [preset["vctrl"] + offset for offset in FIT_SPAN]
    records = [f"fit{index}.txt" for index in range(len(points))]
    spice.run("loop_fit", fit_deck(preset, points, records), folder)
    frequencies = []
    for record in records:
        time, columns = spice.read_wrdata(folder / record, ["v(vco_out)"])
        edges = waveform.crossings(time, columns["v(vco_out)"], vdd / 2, "rise")
        periods = (np.sum(edges >= FIT_START) - 1) // 2 * 2
        frequencies.append(waveform.frequency(time, columns["v(vco_out)"], vdd / 2, start=FIT_START, cycles=periods))
    offsets = np.array(FIT_SPAN)
    # A quadratic through these points gave a slope 5 % under the ring's own at ss_cold
    coefficients = np.polyfit(offsets, frequencies, 3)
    residual = np.max(np.abs(np.polyval(coefficients, offsets) - frequencies) / frequencies)
    return coefficients[::-1], np.array(frequencies), residual


# ---------------------------------------------------------------------------
# settling run: transistor PFD, pump, filter and bias around the fitted oscillator


def reset_edge(preset, fit):
    """The feedback edges come every N/a0 while the pump is held off, so the first reference
    edge is placed on the first feedback edge, one such interval before the step."""
    return STEP_EDGE + preset["step"] - preset["divide"] / fit[0]


def feedback_times(preset, fit, stop):
    """Feedback edges, rising and falling, while vctrl stays at the preset: every half divider
    period of the fitted oscillator, with a rising edge the preset's step after STEP_EDGE."""
    half = preset["divide"] / 2 / fit[0]
    rise = STEP_EDGE + preset["step"]
    count = int(np.floor(rise / half))
    return [rise - index * half for index in range(count, -1, -1) if rise - index * half < stop]


def grid_windows(preset, fit, stop):
    """Time windows of fine steps, merged and in order: power-up, the cp_en release, each
    feedback edge up to the step and each reference edge, rising and falling."""
    first = reset_edge(preset, fit)
    centres = [first + CP_EN_DELAY] + feedback_times(preset, fit, STEP_EDGE + preset["step"] + PERIOD / 4)
    for edge in reference_times([first, STEP_EDGE], stop):
        centres += [edge, edge + PERIOD / 2]
    windows = [(0.0, 0.3e-9)] + [(centre - GRID_BEFORE, centre + GRID_AFTER) for centre in sorted(centres)]
    merged = []
    for begin, end in sorted(windows):
        if begin >= stop:
            break
        if merged and begin <= merged[-1][1] + GRID_SPACING:
            merged[-1] = (merged[-1][0], max(end, merged[-1][1]))
        else:
            merged.append((max(begin, 0.0), min(end, stop)))
    return merged


def time_grid(windows):
    """A source on a node of its own, whose breakpoints set the step inside WINDOWS."""
    points = []
    for begin, end in windows:
        count = max(int(np.ceil((end - begin) / GRID_SPACING)), 1)
        points += [begin + index * (end - begin) / count for index in range(count + 1)]
    points = [point for point in points if point > 0]
    pairs = [f"{point:.6e} 0" for point in points]
    lines = "\n+ ".join(" ".join(pairs[i:i + 8]) for i in range(0, len(pairs), 8))
    return f"""* time grid, breakpoints only
vgrid grid 0 pwl(0 0
+ {lines})
"""


def outside_windows(edges, windows):
    """EDGES that do not lie GRID_LEAD inside the start and GRID_TAIL inside the end of one of
    WINDOWS, which must be in order."""
    edges = np.asarray(edges, dtype=float)
    if not windows:
        raise waveform.MeasurementError("no time grid windows to check the feedback edges against")
    if not np.all(np.isfinite(edges)):
        raise waveform.MeasurementError("a feedback edge time is not finite")
    starts = np.array([begin for begin, _ in windows])
    ends = np.array([end for _, end in windows])
    index = np.searchsorted(starts, edges, side="right") - 1
    inside = (index >= 0) & (edges >= starts[index] + GRID_LEAD) & (edges <= ends[index] - GRID_TAIL)
    return edges[~inside]


def stray_edges(edges, preset, fit, stop):
    """Feedback EDGES (rising and falling) of a settling run on the time grid that fell
    outside its windows. The power-up glitch is left out, and so are edges in the last quarter
    period, which no reference edge follows."""
    edges = np.asarray(edges, dtype=float)
    edges = edges[(edges > 0.3e-9) & (edges < stop - PERIOD / 4)]
    return outside_windows(edges, grid_windows(preset, fit, stop))


def settle_deck(preset, fit, record, probes, stop, state=(), sample=0.0, fine=False):
    pins = codes(preset)
    icp = " ".join(pins[f"icp{i}"] for i in range(6))
    a0, a1, a2, a3 = fit
    vc = preset["vctrl"]
    divide = preset["divide"]
    nominal = divide * REFERENCE_HZ
    first = reset_edge(preset, fit)
    # phase in VCO cycles, so that a feedback edge comes the step after STEP_EDGE, taken
    # modulo the divider so that the phase node stays small
    phase0 = (2 * divide - a0 * (STEP_EDGE + preset["step"])) % divide
    grid = "" if fine else time_grid(grid_windows(preset, fit, stop))
    return f"""loop settling run, behavioural oscillator and divider
{spice.preamble()}
{bench_supplies()}
{reference_edges([first, STEP_EDGE], stop)}
{pump_enable(first + CP_EN_DELAY)}
{grid}
* phase detector, pump, filter and bias on transistors
xpfd vdd 0 ref_in fb up upb dn dnb pfd
xcp vdd 0 up upb dn dnb cp_en ibias vctrl cp
xfilter vdd 0 vctrl vtap force forceb filter
xbias vdd 0 {icp} lo lo ibias vtap force forceb bias
cw_ref ref_in 0 {{1e-15*wire_scale}}
cw_fb fb 0 {{1e-15*wire_scale}}
cw_up up 0 {{1e-15*wire_scale}}
cw_upb upb 0 {{1e-15*wire_scale}}
cw_dn dn 0 {{1e-15*wire_scale}}
cw_dnb dnb 0 {{1e-15*wire_scale}}
cw_force force 0 {{1e-15*wire_scale}}
cw_forceb forceb 0 {{1e-15*wire_scale}}
cw_vctrl vctrl 0 {{3e-15*wire_scale}}
cw_ibias ibias 0 {{3e-15*wire_scale}}
cw_vtap vtap 0 {{3e-15*wire_scale}}

* behavioural oscillator fitted to the transistor VCO. Its phase is the nominal ramp plus
* an excess phase in cycles, the voltage on a 1 pF integrator fed with the frequency error
* in pA. A node that carried the whole phase would grow past the solver's tolerance.
bvco 0 phase i = 1e-12*({a0 - nominal:.9e} + (v(vctrl)-{vc})*({a1:.9e} + (v(vctrl)-{vc})*({a2:.9e} + {a3:.9e}*(v(vctrl)-{vc}))))
cphase phase 0 1p

* behavioural divider by {divide}, inverted here and restored by a kit inverter
bdivide fbn 0 v = {{vdd}}/2*(1 - tanh(60*sin(2*pi*({nominal:.6e}*time + v(phase))/{divide})))
xfbdrv 0 vddb fbn fb INVx1_ASAP7_75t_R

* With trap and the default chgtol, ngspice grows the step into the PFD's femtofarad edges
* and then fails with a time step too small, so this run, which has no ring, uses gear with a
* tighter charge tolerance. A uniform step limit binds only between the pump's pulses. At
* 20 ps the offsets scattered twice as much and the fit of the tail came out uncertain at
* ff_hot, and at 40 ps and over without the time grid the run stopped at the first feedback
* edge that the step jumped into. The run starts from power-up (uic), because the operating
* point of the PFD latches and the bias loop does not converge at every corner.
.ic v(vctrl)={vc} v(xfilter.c1top)={vc} v(phase)={phase0:.9e}
{transient(stop, FINE_STEP if fine else SETTLE_STEP, record, probes, method='gear', options='chgtol=1e-17 rshunt=1e11', after=samples(state, sample))}"""


def samples(nodes, time):
    """Control lines that measure each of NODES at TIME, as state0, state1 and so on."""
    return "".join(f"meas tran state{index} find v({node}) at={time:.6e}\n" for index, node in enumerate(nodes))


def internal_nodes(cell):
    """Nodes inside CELL's subcircuit in the bench's netlist, other than its ports."""
    netlist = Path(os.environ.get("SIGNOFF_NETLIST", ""))
    if not netlist.is_file():
        raise spice.SimulationError(f"missing netlist {netlist}")
    lines, inside, ports, nodes = [], False, set(), set()
    for line in netlist.read_text().lower().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    for line in lines:
        words = line.split()
        if not words:
            continue
        if words[0] == ".subckt" and words[1] == cell:
            inside, ports = True, set(words[2:])
        elif inside and words[0] == ".ends":
            break
        elif inside and words[0][0] == "n":
            nodes.update(words[1:5])
        elif inside and words[0][0] in "rc":
            nodes.update(words[1:3])
        elif inside and words[0][0] not in "*.":
            raise spice.SimulationError(f"{cell}: no rule for the node names of {words[0]}")
    if not inside:
        raise spice.SimulationError(f"no subcircuit {cell} in {netlist}")
    return sorted(nodes - ports - {"0"})


def state_nodes():
    """Every node of the PFD, pump, filter and bias, named as in the settling deck, which
    pll_top names the same under xpll."""
    nets = ["up", "upb", "dn", "dnb", "ibias", "vctrl", "vtap", "force", "forceb"]
    for instance, cell in [("xpfd", "pfd"), ("xcp", "cp"), ("xfilter", "filter"), ("xbias", "bias")]:
        nets += [f"{instance}.{node}" for node in internal_nodes(cell)]
    return nets


def settle(folder, preset, fit, vdd, stop):
    """Settling run on the time grid, repeated at FINE_STEP throughout when a feedback edge
    fell outside the grid's windows."""
    result, series, strays = settle_run(folder, preset, fit, vdd, stop)
    if strays.size:
        print(f"settling run: {strays.size} feedback edges outside the time grid's windows, "
              f"the first at {strays[0] * 1e9:.3f} ns, run again at a {FINE_STEP} step limit throughout")
        result, series, _ = settle_run(folder, preset, fit, vdd, stop, fine=True)
    return result, series


def settle_run(folder, preset, fit, vdd, stop, fine=False):
    """One settling run. Returns the figures, the offsets, vctrl and top of C1 at each
    reference edge from the step on, and the feedback edges that fell outside the grid's
    windows."""
    probes = ["v(ref_in)", "v(fb)", "v(vctrl)", "v(xfilter.c1top)", "v(up)", "v(dn)"]
    record = "settle.txt"
    # The state of the PFD, pump, filter and bias starts the transistor run in lock. It is
    # taken 0.5 ns after a reference edge, once the PFD has reset. Its arming latches then wait
    # for ref and fb to go low, so whatever level the transistor divider starts fb at, the
    # first rising edges set UP and DN. Half a period earlier, ref falls and the arming latch
    # is caught halfway.
    nodes = state_nodes()
    last = STEP_EDGE + PERIOD * np.floor((stop - STEP_EDGE - 1e-9) / PERIOD)
    sample = last + 0.5e-9
    log = spice.run("loop_settle", settle_deck(preset, fit, record, probes, stop, nodes, sample, fine), folder)
    measured = spice.measures(log, [f"state{index}" for index in range(len(nodes))])
    state = {node: measured[f"state{index}"] for index, node in enumerate(nodes)}
    time, columns = spice.read_wrdata(folder / record, probes)
    # edges from the power-up glitch are left out
    begin = reset_edge(preset, fit) - PERIOD / 2
    ref = waveform.crossings(time, columns["v(ref_in)"], vdd / 2, "rise")
    fb = waveform.crossings(time, columns["v(fb)"], vdd / 2, "rise")
    both = waveform.crossings(time, columns["v(fb)"], vdd / 2, "both")
    strays = np.array([]) if fine else stray_edges(both, preset, fit, stop)
    ref, fb = ref[ref > begin], fb[fb > begin]
    if ref.size < 2 or fb.size < 2:
        raise waveform.MeasurementError("the settling run has fewer than two reference or feedback edges")

    # the first pair only resets the PFD, and the step comes with the second
    reset_offset = float(waveform.nearest_offsets(ref[:1], fb)[0])
    ref = ref[1:]
    offsets = waveform.nearest_offsets(ref, fb)
    vctrl = np.interp(ref, time, columns["v(vctrl)"])
    c1top = np.interp(ref, time, columns["v(xfilter.c1top)"])
    np.savetxt(folder / "settle_offsets.txt", np.column_stack([ref, offsets, vctrl, c1top]),
               header="written by benches/loop.py from its settling run\n"
                      "reference edge (s), feedback minus reference (s), vctrl (V), top of C1 (V)")

    result = {
        "stop_ns": stop * 1e9,
        "reset_error_ps": reset_offset * 1e12,
        "initial_error_ps": float(offsets[0]) * 1e12,
        "locked": waveform.locked(ref, fb, PERIOD, CHECK_CYCLES, WINDOW),
        "vctrl": float(vctrl[-1]),
        "state": state,
    }
    try:
        settling = waveform.settling(ref, fb, PERIOD, CHECK_CYCLES, FIT_CYCLES)
        result.update(settling._asdict())
    except waveform.MeasurementError as error:
        result["why"] = str(error)
    start = ref[-CHECK_CYCLES - 1]
    for name in ["up", "dn"]:
        result[f"{name}_width_ps"] = waveform.pulse_width(time, columns[f"v({name})"], vdd / 2, start) * 1e12
    # the model starts before the step, once the reset pair's pulses have long cleared
    quiet = min(ref[0], ref[0] + offsets[0]) - QUIET_LEAD
    start = {"time": quiet, "vctrl": float(np.interp(quiet, time, columns["v(vctrl)"])),
             "c1top": float(np.interp(quiet, time, columns["v(xfilter.c1top)"]))}
    series = {"ref_edges": ref, "offsets": offsets, "vctrl": vctrl, "c1top": c1top, "divide": preset["divide"],
              "start": start}
    return result, series, strays


# ---------------------------------------------------------------------------
# four reference cycles of the whole transistor loop, started in lock


def top_deck(preset, first_edge, state, analysis):
    pins = codes(preset)
    half = spice.corner()["vdd"] / 2
    order = ["band0", "band1", "band2", "band3", "icp0", "icp1", "icp2", "icp3", "icp4", "icp5",
             "div_sel0", "div_sel1"]
    settled = [f"v(xpll.{node})={value:.6f}" for node, value in state.items()]
    lines = "\n".join(".ic " + " ".join(settled[i:i + 6]) for i in range(0, len(settled), 6))
    return f"""loop on transistors
{spice.preamble()}.include {ROOT / 'spice/pll_top.sp'}
{bench_supplies()}
{reference(first_edge)}
xpll vdd 0 ref_in {' '.join(pins[name] for name in order)} hi lo lo hi clk_out cnt_clk lo pll_top

* pin load and the controller's counter clock pin
cpin clk_out 0 50f
xcount 0 vddb cnt_clk cnt_clk_load INVx1_ASAP7_75t_R

* PFD, pump, filter and bias as the settling run left them, just after a reset
{lines}

* This run starts from an operating point solved with the preset held, not from uic: under
* uic the nodes that only MOS capacitance holds (bp and the pump's amplifier) jumped away from
* the preset, and the DN copy stayed nearly off for the whole run. The ring is held
* differentially (a1 low, b1 high) for that operating point, because with a1 alone it settles
* into the latched state of its eight inverters and never starts.
.ic v(xpll.xvco.a1)=0 v(xpll.xvco.b1)={2 * half:.4f}
.ic v(xpll.xdcc.trim)={half:.4f} v(xpll.xdcc.average_true)={half:.4f} v(xpll.xdcc.average_bar)={half:.4f}
{analysis}"""


def first_feedback_edge(time, columns, vdd):
    """The first rising edge of fb after the power-up glitch, or None before it."""
    edges = waveform.crossings(time, columns["v(xpll.fb)"], vdd / 2, "rise")
    edges = edges[edges > 0.3e-9]
    return float(edges[0]) if edges.size else None


def prerun(folder, preset, vdd, state):
    """The pre-run from the settled state with the first solver settings that converge, cut
    once fb has risen. Returns the settings and the time of that edge."""
    def cut(time, columns):
        return time[-1] if first_feedback_edge(time, columns, vdd) is not None else None

    saved = ["v(xpll.fb)"]
    errors = []
    for options in spice.SOLVER_OPTIONS:
        deck = top_deck(preset, 1.0, state, raw_transient(PRERUN_STOP, CHECK_MAX_STEP, saved, options))
        try:
            time, columns, _ = spice.run_cut("loop_prerun", deck, saved, cut, folder)
        except spice.SimulationError as error:
            errors.append(f"[{options or 'defaults'}] {str(error).splitlines()[0]}")
            continue
        print(f"transistor run: operating point solved with {options or 'the default settings'}")
        edge = first_feedback_edge(time, columns, vdd)
        if edge is None:
            raise spice.SimulationError("the divider gave no feedback edge in the pre-run")
        return options, edge
    raise spice.SimulationError("no solver settings solved the transistor run's operating point: " + "; ".join(errors))


def transistor_check(folder, preset, vdd, state, offset):
    """A few cycles on transistors from the settled state, with the reference moved CHECK_STEP
    early so the loop must correct. Returns count, correction sign, lock and power."""
    options, edge = prerun(folder, preset, vdd, state)
    first_edge = edge - offset - CHECK_STEP

    probes = ["v(ref_in)", "v(xpll.fb)", "v(xpll.vctrl)", "v(xpll.vco_out)", "i(vsupply)"]
    record = "check.txt"
    stop = first_edge + TRANSISTOR_CYCLES * PERIOD + 0.2e-9
    analysis = transient(stop, CHECK_MAX_STEP, record, probes, start="", options=options)
    spice.run("loop_check", top_deck(preset, first_edge, state, analysis), folder)
    time, columns = spice.read_wrdata(folder / record, probes)
    ref = waveform.crossings(time, columns["v(ref_in)"], vdd / 2, "rise")
    fb = waveform.crossings(time, columns["v(xpll.fb)"], vdd / 2, "rise")
    vco = waveform.crossings(time, columns["v(xpll.vco_out)"], vdd / 2, "rise")
    # edges from the power-up glitch are left out
    ref = ref[ref > first_edge - PERIOD / 2]
    if ref.size < TRANSISTOR_CYCLES:
        raise waveform.MeasurementError(f"the transistor run has {ref.size} reference edges")
    fb = fb[fb > ref[0] - PERIOD / 2]

    counts = waveform.cycle_counts(vco, fb)
    offsets = waveform.pair_edges(ref, fb, PERIOD)
    vctrl_wave = columns["v(xpll.vctrl)"]
    # the reference leads, so UP wins, vctrl falls and the feedback edge moves earlier
    drop = np.interp(ref[2], time, vctrl_wave) - np.interp(ref[0] - 50e-12, time, vctrl_wave)
    result = {
        "count_errors": int(sum(abs(count - preset["divide"]) for count in counts)),
        "cycles": len(counts),
        "check_initial_error_ps": float(offsets[0]) * 1e12,
        "check_final_error_ps": float(offsets[-1]) * 1e12,
        "correction_mv": float(drop) * 1e3,
        "power_mw": waveform.average_power(time, columns["i(vsupply)"], vdd, ref[0], ref[-1]) * 1e3,
        "vco_ghz": waveform.frequency(time, columns["v(xpll.vco_out)"], vdd / 2, start=ref[0]) / 1e9,
    }
    result["check_locked"] = int(
        result["count_errors"] == 0
        and result["cycles"] >= TRANSISTOR_CYCLES - 1
        and drop < 0
        and abs(offsets[-1] - offset) < abs(offsets[0] - offset)
        and np.all(np.abs(offsets) <= WINDOW + CHECK_STEP)
    )
    return result


def model_comparison(folder, preset, fit, series, vdd):
    """The corner model's VCO gain at the preset against the bench's fit, and the loop model
    with that table against the settling run. The model prints its own figures, and
    model_error_pct is added here when it did not."""
    from maklink import fit as model_fit

    for name in ("lock_gain", "loop_model_error"):
        if not hasattr(model_fit, name):
            raise AttributeError(f"maklink.fit has no {name}")

    # The model's table at the preset band, three points around the preset vctrl. Run without
    # the expected frequency, because the short runs that it selects read the frequency about
    # 0.06 % high, which moved model_error_pct at ss_cold from 21.8 to 26.9 %.
    lock = model_fit.lock_gain(folder, preset["band"], preset["vctrl"], vdd)
    spice.figure("kvco_fit_ghz_per_v", fit[1] / 1e9)
    spice.figure("kvco_model_ghz_per_v", lock["kvco_hz_per_v"] / 1e9)
    spice.figure("kvco_error_pct", 100 * abs(lock["kvco_hz_per_v"] - fit[1]) / abs(fit[1]))

    buffer = io.StringIO()
    with contextlib.redirect_stdout(buffer):
        codes_and_vctrl = {name: preset[name] for name in ("band", "icp", "vctrl")}
        result = model_fit.loop_model_error(folder, codes_and_vctrl, lock, series)
    printed = buffer.getvalue()
    sys.stdout.write(printed)
    if not re.search(r"^model_error_pct\s*=", printed, re.MULTILINE):
        spice.figure("model_error_pct", result["model_error_pct"])


def main():
    # one script, two benches: "model" fits and runs the loop model alone
    part = sys.argv[1] if len(sys.argv) > 1 else "loop"
    if part == "model":
        from maklink import fit
        fit.model_bench()
        return
    if part != "loop":
        raise SystemExit(f"unknown bench part {part!r}")

    corner = spice.corner()
    vdd = corner["vdd"]
    preset = case(corner["name"])
    folder = spice.workdir()
    failures = []
    spice.wire_figure()

    fit, fitted, residual = fit_vco(folder, preset, vdd)
    spice.figure("fit_f_low_ghz", fitted.min() / 1e9)
    spice.figure("fit_f_high_ghz", fitted.max() / 1e9)
    spice.figure("fit_residual_pct", residual * 100)
    spice.figure("preset_vctrl_mv", preset["vctrl"] * 1e3)

    # settling run, once more and longer when the tail outlasts it
    stop = preset["stop"]
    settling, series = settle(folder, preset, fit, vdd, stop)
    if not settling.get("settled", False):
        print(f"settling run: not settled after {settling['stop_ns']:.0f} ns, run {LONGER} times longer")
        settling, series = settle(folder, preset, fit, vdd, stop * LONGER)
    for name in ["stop_ns", "reset_error_ps", "initial_error_ps", "locked"]:
        spice.figure(f"settle_{name}", settling[name])
    if "mean" in settling:
        for name in ["mean", "drift", "final", "uncertainty", "tail", "rms"]:
            spice.figure(f"settle_{name}_ps", settling[name] * 1e12)
        spice.figure("settle_tau_ns", settling["time_constant"] * 1e9)
        spice.figure("settle_settled", int(settling["settled"]))
    else:
        print(f"settling run: no offset figures, {settling['why']}")
    for name in ["up_width_ps", "dn_width_ps"]:
        spice.figure(name, settling[name])
    spice.figure("settle_vctrl_mv", settling["vctrl"] * 1e3)

    # a missing or failing model fails the bench, but only after every other figure
    try:
        model_comparison(folder, preset, fit, series, vdd)
    except Exception as error:  # noqa: BLE001
        traceback.print_exc()
        print(f"loop model: no comparison, {type(error).__name__}: {error}")
        failures.append("the loop model comparison did not run")

    offset = settling["final"] if settling.get("settled", False) else settling.get("mean", 0.0)
    check = transistor_check(folder, preset, vdd, settling["state"], offset)
    for name in ["count_errors", "check_initial_error_ps", "check_final_error_ps", "correction_mv",
                 "check_locked", "vco_ghz", "power_mw"]:
        spice.figure(name, check[name])

    spice.figure("locked", int(settling["locked"] and check["check_locked"]))
    # the static error is the fitted final value, and a run whose tail the fit can't follow
    # has none to give
    if settling.get("settled", False):
        spice.figure("phase_error_ps", settling["final"] * 1e12)
    else:
        print("phase_error_ps: not given, the settling run has not settled")

    spice.cpu_figure()
    if failures:
        raise SystemExit("; ".join(failures))


if __name__ == "__main__":
    main()
