"""ISF, .noise and regulator decks of the jitter estimate, and the model bench's jitter figures."""

import math
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from maklink import charge, fit, jitter, spice, waveform
from maklink.model import DIVIDE

RING_NODES = ("a1", "a2", "a3", "a4", "b1", "b2", "b3", "b4")
FLICKER = "1overf"
COMPONENTS = {FLICKER, "corl", "id", "igb", "igbd", "igbs", "igd", "igs", "rd", "rg", "rs", "thermal"}

# ISF run
# A kick of 1 fC moves the edges by up to 0.45 ps at tt, and 2 fC gave steps within 10 % of
# twice that. The second edge after a kick has settled to well under 1 % of its step, so two
# cycles between kicks are enough.
NODE_KICKS = 20
RAIL_KICKS = 2
KICK_CHARGE = 1e-15
KICK_WIDTH = 2e-12
KICK_CYCLES = 2
# The node kicks step over 1.1 cycles, so the phases still cover the cycle when the period they
# are spaced by is off by 0.5 %.
NODE_SPAN = 1.1
# The first kick comes KICK_LEAD periods after the later end of the level runs' windows.
KICK_LEAD = 2
# the fit leaves under 1 fs rms at tt, against steps of up to 450 fs
FIT_SHARE = 0.02
STEPS_PER_CYCLE = 200

# Level runs at the ISF point, at vdd + 1 % and at vctrl moved by RAIL_STEP toward the mid tap
# (about 3 mV of vring), cut once settled. The ISF run, before its first kick, gives the centre
# point over the same spans.
RAIL_STEP = 0.02

# .noise
NOISE_PHASES = 12
NOISE_HZ = (1e5, 1e6, 1e7)
NOISE_SWEEP = (1, 1e5, 1e7)
WHITE_INDEX = 1
# a device noisier than this many times the median of the strongest one is a false operating point
NOISE_BOUND = 10
REFERENCE_SWEEP = (5, 1e3, 1e12)
# the slope of ref_in is taken over 70 mV about its middle (control-mode meas has no deriv)
SLOPE_SPAN = 0.07
# regulator AC and .noise, points a decade, low, high
REGULATOR_SWEEP = (20, 1e4, 1e9)
# The sparse solver, since KLU breaks .noise. gminsteps=0 alone failed the regulator's operating
# point at ss_cold and ff_cold after 9 to 15 s, and the set with a larger gmin and 1 GOhm shunts
# solved it at every corner in about 1 s, so that set comes first.
REGULATOR_OPTIONS = [spice.SOLVER_OPTIONS[1], spice.SOLVER_OPTIONS[0], *spice.SOLVER_OPTIONS[2:]]
REJECTION_HZ = (1e5, 1e6, 1e7, 1e8)
GRID = np.geomspace(jitter.BAND_LOW_HZ, jitter.BAND_HIGH_HZ, 241)
# two at once: the ISF run is the long pole and the other decks fit beside it
WORKERS = 2
TARGET_HZ = 4.5e9
WRITER = "signoff sim signoff/maklink.toml model --corner {corner} (maklink.noise.jitter_bench)"
ESTIMATE = ("random jitter: a model estimate from the VCO's ISF and .noise device densities, "
            "not a noise simulation")
SUPPLY_NOTE = (f"supply jitter: deterministic, from {jitter.SUPPLY_NOISE_V * 1e3:g} mV rms flat over "
               f"{jitter.BAND_LOW_HZ / 1e3:g} kHz to {jitter.BAND_HIGH_HZ / 1e6:g} MHz on vdd, through the "
               "regulator's AC rejection times the ring's sensitivity to vring, plus the direct paths from vdd "
               "(the static pushing less what vring carries, added in phase), and the loop's 1/(1 + L); kept "
               "out of jitter_ps")
SUPPLY_LIMITS = ("supply jitter assumptions: the rail sensitivity and the direct pushing are static slopes at the ISF "
                 "run's point and serve every N and offset; the output stages' delay change with vdd and the vdd "
                 "sensitivity of the pump, bias, divider, DCC and output buffer are not counted")
REGULATOR_NOTE = ("regulator noise: .noise of vreg alone at the ISF run's vctrl, with the ring as its mean "
                  "current at the rail's level (a noiseless resistor) and its capacitance on vring, through the "
                  "ring's sensitivity to vring and the loop's 1/(1 + L)")


# ---------------------------------------------------------------------------
# the ring on its regulator


def ring_head(band, vctrl, vdd, supply=None):
    """The model bench's ring circuit at one vctrl with its supplies and the ammeter in vring,
    held for its operating point. SUPPLY replaces the corner's vdd on the ring, the regulator
    and their loads, and the tie cells stay on the corner's vdd."""
    supplies = fit._supplies()
    if supply is not None:
        line = "vsupply vdd 0 {vdd}\n"
        if supplies.count(line) != 1:
            raise spice.SimulationError("the model bench's supplies have no single vsupply line to change")
        supplies = supplies.replace(line, f"vsupply vdd 0 {supply:.5f}\n")
    return f"{spice.preamble()}{supplies}{fit.vco_circuit(band, vctrl, vdd, meter=True)}"


def probes():
    return [*fit.RING_PROBES, *(f"v(xvco.{node})" for node in RING_NODES)]


def ring_deck(title, head, step, stop, options="", kicks=()):
    """A transient of the ring from its held operating point, saving the probes into a raw file
    as it runs, with the (name, node, times) charge KICKS."""
    sources = [f"* charge kicks, {KICK_CHARGE * 1e15:g} fC each"] if kicks else []
    sources += [f"ikick_{name} 0 {node} pwl({_pwl(times)})" for name, node, times in kicks]
    return f"""maklink jitter {title}
{head}
{chr(10).join(sources)}

.option method=trap {options}
.save {" ".join(probes())}
.tran {step:.4g} {stop:.6e} 0 {step:.4g}
.end
"""


def solve_group(decks, folder, step):
    """The first of fit.HELD_OPTIONS, in fit.solver_order(), with which the held operating point of
    every (name, make) of DECKS solves, from runs of MAKE(options) that stop a few time steps
    after it. The decks are compared with each other, and the shunts of the settings load the
    regulator's reference, so they must share one.

    The decks are tried one at a time, and a set is dropped at its first failure. A whole level
    run with settings that then fail on another deck would cost about 25 s of CPU."""
    errors = []
    for index in fit.solver_order():
        options = fit.HELD_OPTIONS[index]
        try:
            for name, make in decks:
                spice.run_cut(f"{name}_start{index}", make(options), probes(),
                              lambda time, columns: float(time[-1]) if time[-1] > 10 * step else None, Path(folder))
        except spice.OperatingPointLost as error:
            errors.append(f"[{options or 'defaults'}] {str(error).splitlines()[0]}")
            continue
        if errors:
            spice.say(f"{', '.join(name for name, _ in decks)}: operating points solved with "
                      f"{options or 'the default settings'}, after " + "; ".join(errors))
        return options
    raise spice.SimulationError("no solver settings solved every operating point: " + "; ".join(errors))


def run_all(jobs, folder):
    """spice.run_cut of each (name, body, cut) of JOBS, WORKERS at a time; the results in order."""
    with ThreadPoolExecutor(max_workers=spice.pool_size(WORKERS)) as pool:
        runs = [pool.submit(spice.run_cut, name, body, probes(), cut, Path(folder)) for name, body, cut in jobs]
        return [run.result() for run in runs]


def level_between(time, columns, vdd, begin, end, label):
    """Frequency, vring and the ring's current over the whole double periods of a run inside
    [BEGIN, END], as fit.settled_point gives them over its own window."""
    edges = waveform.crossings(time, columns["v(vco_out)"], vdd / 2, "rise")
    inside = np.flatnonzero((edges >= begin) & (edges <= end))
    if inside.size < 3:
        raise waveform.MeasurementError(f"{label}: fewer than two periods between {begin * 1e9:.3f} and "
                                        f"{end * 1e9:.3f} ns")
    first = int(inside[0])
    last = first + (inside.size - 1) // 2 * 2
    start, stop = edges[first], edges[last]
    return {"hz": (last - first) / (stop - start),
            "vring": charge.mean_level(time, columns["v(vring)"], start, stop),
            "current": charge.mean_level(time, columns[f"i({fit.RING_METER})"], start, stop),
            "settled_s": float(start), "end_s": float(stop)}


# ---------------------------------------------------------------------------
# ISF from charge kicks


def kick_times(period, start):
    """Kick times on the ring node from START and then on the rail, each a little later in the cycle."""
    node = [start + k * (KICK_CYCLES + NODE_SPAN / NODE_KICKS) * period for k in range(NODE_KICKS)]
    first = node[-1] + (KICK_CYCLES + 0.5) * period
    rail = [first + k * (KICK_CYCLES + 1 / RAIL_KICKS) * period for k in range(RAIL_KICKS)]
    return node, rail


def _pwl(times):
    peak = KICK_CHARGE / KICK_WIDTH
    points = ["0 0"]
    for t in times:
        points += [f"{t - KICK_WIDTH:.6e} 0", f"{t:.6e} {peak:.6e}", f"{t + KICK_WIDTH:.6e} 0"]
    return "\n+ ".join(" ".join(points[k:k + 6]) for k in range(0, len(points), 6))


def measure_isf(time, columns, node, rail_kicks, period_guess, vdd, settled):
    """ISF of a1 (phases and h in s/C), h of the rail, the period, the fit residual and the ring
    node and rail voltages at NOISE_PHASES of one kick-free cycle. SETTLED is the time from which
    the ring has settled, and the fit starts there."""
    edges = waveform.crossings(time, columns["v(vco_out)"], vdd / 2, "rise")
    edges = edges[edges >= settled]
    kicks = np.array(node + rail_kicks)
    period, steps, residual = jitter.kick_steps(edges, kicks, period_guess)
    if residual > FIT_SHARE * np.max(np.abs(steps)):
        raise waveform.MeasurementError(f"the kick fit leaves {residual * 1e15:.2f} fs rms, more than "
                                        f"{FIT_SHARE:.0%} of the largest step")

    a1 = columns["v(xvco.a1)"]
    lead = (time > settled) & (time < kicks[0] - KICK_WIDTH)
    level = 0.5 * (a1[lead].min() + a1[lead].max())
    reference = waveform.crossings(time, a1, level, "rise")
    phases = jitter.kick_phases(kicks, reference, period)
    table = jitter.isf_table(phases[:len(node)], steps[:len(node)], KICK_CHARGE)
    rail_h = steps[len(node):] / KICK_CHARGE

    # one whole cycle before the first kick
    starts = reference[(reference > settled) & (reference + period < kicks[0] - KICK_WIDTH)]
    if starts.size == 0:
        raise waveform.MeasurementError("no kick-free cycle before the first kick")
    times = starts[-1] + np.arange(NOISE_PHASES) / NOISE_PHASES * period
    samples = {name: np.interp(times, time, columns[f"v(xvco.{name})"]) for name in RING_NODES}
    samples["rail"] = np.interp(times, time, columns["v(vring)"])
    return {"period": period, "table": table, "rail": rail_h, "residual": residual,
            "phases": np.arange(NOISE_PHASES) / NOISE_PHASES, "samples": samples}


# ---------------------------------------------------------------------------
# .noise decks and their output


def _noise_lines(output, source, sweep, record, run):
    """Control lines of one .noise run (SWEEP is points a decade, low, high) and the write of
    its per-device densities. The k-th .noise run makes plots noise(2k-1), the densities,
    and noise(2k), the integrals."""
    per_decade, low, high = sweep
    return (f"noise v({output}) {source} dec {per_decade} {low:g} {high:g} 1\n"
            f"setplot noise{2 * run - 1}\nwrite {record} all\n")


def vco_noise_deck(band, vdd, samples, records):
    """The ring at each sampled phase: its eight nodes and vring held at the run's voltages, and
    the noise current into a1 and into vring, each through its own .noise run.

    The regulator is left out here, because vring is held, and its own noise is a source of its
    own (regulator_deck)."""
    count = len(samples["rail"])
    held = (*RING_NODES, "rail")
    nodes = {name: f"xvco.{name}" for name in RING_NODES} | {"rail": "vring"}
    holds = "\n".join(f"vhold_{name} {nodes[name]} 0 {samples[name][0]:.6f}" + (" ac 1" if name == "rail" else "")
                      for name in held)
    control = []
    run = 0
    for phase in range(count):
        if phase:
            control += [f"alter vhold_{name} dc = {samples[name][phase]:.6f}" for name in held]
        for sense in ("node", "rail"):
            run += 1
            control.append(_noise_lines(f"sense_{sense}", "vhold_rail", NOISE_SWEEP, records[(phase, sense)], run))
    return f"""maklink jitter ring noise at {count} phases of the cycle
{spice.preamble()}
vsupply vdd 0 {vdd:.5f}
vbench vddb 0 {vdd:.5f}
xtiehi 0 vddb hi TIEHIx1_ASAP7_75t_R
xtielo 0 vddb lo TIELOx1_ASAP7_75t_R
xvco vdd 0 vring {' '.join(fit._bits(band, 4))} vco_out vco_outb lo vco

* ring held at the sampled phase, and the currents into a1 and vring as voltages
{holds}
hsense_node sense_node 0 vhold_a1 1
hsense_rail sense_rail 0 vhold_rail 1

* The bank's MOS capacitors leave the matrix singular, and at ff_cold operating points failed
* after gmin and source stepping. 1 GOhm from each node to ground gets them through.
.option rshunt=1e9
.control
set filetype=ascii
{chr(10).join(control)}
.endc
.end
"""


def regulator_deck(vdd, vctrl, resistance, capacitance, ac_record, noise_record, options=""):
    """vreg alone at VCTRL with the ring as a noiseless RESISTANCE and its CAPACITANCE on vring:
    the AC transfer from vdd to vring, and .noise of vring."""
    per_decade, low, high = REGULATOR_SWEEP
    return f"""maklink jitter regulator noise and supply rejection
{spice.preamble()}
vsupply vdd 0 {vdd:.5f} ac 1
vbench vddb 0 {vdd:.5f}
xtiehi 0 vddb hi TIEHIx1_ASAP7_75t_R
xtielo 0 vddb lo TIELOx1_ASAP7_75t_R
vcontrol vctrl 0 {vctrl:.5f}
xvreg vdd 0 vctrl hi lo vring vreg
cw_vring vring 0 {{3e-15*wire_scale}}

* the ring as its mean current at the rail's level, and its capacitance
rring vring 0 {resistance:.6g} noisy=0
cring vring 0 {capacitance:.6g}

{spice.regulator_nodeset("xvreg", "vring", vdd)}
{f".option {options}" if options else ""}
.control
set filetype=ascii
ac dec {per_decade} {low:g} {high:g}
let rejection_re = real(v(vring))
let rejection_im = imag(v(vring))
{spice.wrdata_lines(ac_record, ["rejection_re", "rejection_im"])}{_noise_lines("vring", "vsupply", REGULATOR_SWEEP, noise_record, 1)}.endc
.end
"""


def read_rejection(path):
    """Frequencies and the complex transfer vring/vdd of the regulator deck's AC run."""
    frequencies, columns = spice.read_wrdata(path, ["rejection_re", "rejection_im"])
    return frequencies, columns["rejection_re"] + 1j * columns["rejection_im"]


def regulator_density(path):
    """Frequencies, the regulator's output noise density on vring (V^2/Hz) summed over its
    devices, and each device's density."""
    frequencies, devices = read_noise(path)
    ours = {name.split(".xvreg.", 1)[1]: entry["white"] ** 2 + entry["flicker"] ** 2
            for name, entry in devices.items() if ".xvreg." in name}
    if not ours:
        raise spice.SimulationError(f"{path} has no devices of the regulator")
    return frequencies, sum(ours.values()), ours


def largest_shares(frequencies, devices, hz, count=3):
    """The COUNT devices with the largest shares of the noise power at the swept point nearest
    HZ, as (name, share), largest first."""
    index = int(np.argmin(np.abs(np.log(np.asarray(frequencies) / hz))))
    total = sum(density[index] for density in devices.values())
    if not total > 0:
        raise spice.SimulationError(f"the regulator's noise at {frequencies[index]:.3g} Hz is {total}")
    ranked = sorted(devices, key=lambda name: -devices[name][index])
    return [(name, float(devices[name][index] / total)) for name in ranked[:count]]


def pump_noise_deck(cases, vdd, record):
    """For each case (N, code, vctrl), a pump with UP and DN both on, as in the overlap at lock,
    fed by its own bias block, with its output into vctrl held at the lock point. One .noise
    run senses the sum of the output currents, since each device reaches only its own."""
    lines = []
    meters = []
    for divide, code, vctrl in cases:
        name = f"n{divide}"
        high, low = f"hi_{name}", f"lo_{name}"
        lines += [
            f"* N = {divide}, code {code}",
            f"xtiehi_{name} 0 vddb {high} TIEHIx1_ASAP7_75t_R",
            f"xtielo_{name} 0 vddb {low} TIELOx1_ASAP7_75t_R",
            f"xbias_{name} vdd 0 {' '.join(fit._bits(code, 6, high, low))} {low} {low} ibias_{name} vtap_{name} "
            f"force_{name} forceb_{name} bias",
            f"xcp_{name} vdd 0 {high} {low} {high} {low} {high} ibias_{name} out_{name} cp",
            f"vmeter_{name} out_{name} held_{name} 0",
            f"vhold_{name} held_{name} 0 {vctrl:.5f}",
            f"cw_ibias_{name} ibias_{name} 0 {{3e-15*wire_scale}}",
            f"cw_vtap_{name} vtap_{name} 0 {{3e-15*wire_scale}}",
            "",
        ]
        meters.append(f"vmeter_{name}")
    gains = " ".join(["0"] + ["1"] * len(meters))
    return f"""maklink jitter pump output noise with UP and DN on
{spice.preamble()}
vsupply vdd 0 {vdd:.5f}
vbench vddb 0 {vdd:.5f} ac 1

{chr(10).join(lines)}
hsense sense 0 poly({len(meters)}) {' '.join(meters)} {gains}

* as in the model bench's pump DC decks
.option rshunt=1e11 itl1=300 itl2=300
.control
set filetype=ascii
{_noise_lines("sense", "vbench", NOISE_SWEEP, record, 1)}.endc
.end
"""


def reference_noise_deck(vdd, record):
    """ref_in from a kit inverter into the PFD, with the inverter's input at its own trip point."""
    state = fit.pfd_rest_state(vdd)
    holds = "\n".join(f"vhold_{index} {node} 0 {state[node]:.5f}"
                      for index, node in enumerate(sorted(state)) if node.startswith("xpfd.") or
                      node in ("up", "upb", "dn", "dnb"))
    return f"""maklink jitter reference edge noise
{spice.preamble()}
vsupply vdd 0 {vdd:.5f}
vbench vddb 0 {vdd:.5f} ac 1
xtiehi 0 vddb hi TIEHIx1_ASAP7_75t_R
xtielo 0 vddb lo TIELOx1_ASAP7_75t_R

* A kit inverter with its input on its output sits at its trip point, and a noiseless copy of
* that voltage drives the inverter under test, so its output rests at the middle of its edge.
xtrip 0 vddb trip trip INVx1_ASAP7_75t_R
etrip refsrc 0 trip 0 1
xrefdrv 0 vddb refsrc ref_in INVx1_ASAP7_75t_R
xpfd vdd 0 ref_in lo up upb dn dnb pfd
cw_ref ref_in 0 {{1e-15*wire_scale}}

* The PFD's operating point does not converge at the cold corners with ref_in at mid-swing, so
* its nodes are held at their reset state. Its input gates still load ref_in.
{holds}

.option rshunt=1e11 itl1=300 itl2=300
.control
set filetype=ascii
{_noise_lines("ref_in", "vbench", REFERENCE_SWEEP, record, 1)}.endc
.end
"""


def reference_slope_deck(vdd):
    """The same inverter and PFD on the bench's 15 ps reference edge, for the slope of ref_in."""
    half = vdd / 2
    state = fit.pfd_rest_state(vdd)
    return f"""maklink jitter reference edge slope
{spice.preamble()}
vsupply vdd 0 {vdd:.5f}
vbench vddb 0 {vdd:.5f}
xtiehi 0 vddb hi TIEHIx1_ASAP7_75t_R
xtielo 0 vddb lo TIELOx1_ASAP7_75t_R
vrefsrc refsrc 0 pulse({vdd:.5f} 0 20p 15p 15p 1n 2n)
xrefdrv 0 vddb refsrc ref_in INVx1_ASAP7_75t_R
xpfd vdd 0 ref_in lo up upb dn dnb pfd
cw_ref ref_in 0 {{1e-15*wire_scale}}

* the PFD starts in reset, as in the model bench's offset run
{fit.ic_lines({**{node: value for node, value in state.items() if node not in ("ref", "fb")}, "ref_in": 0.0})}
.option rshunt=1e11
.tran 0.2p 80p 0 0.2p
.control
run
meas tran edge_low when v(ref_in)={half - SLOPE_SPAN / 2:.5f} rise=1
meas tran edge_high when v(ref_in)={half + SLOPE_SPAN / 2:.5f} rise=1
.endc
.end
"""


def read_noise(path):
    """Frequencies and each device's white and flicker densities (A or V/sqrt(Hz)) from an
    ASCII raw file that an ngspice .noise run wrote with per-device output.

    A missing, short or garbled file raises, and so does one whose device densities don't add
    up to its onoise_spectrum."""
    path = Path(path)
    if not path.is_file():
        raise spice.SimulationError(f"missing noise output {path}")
    text = path.read_text(errors="replace")
    count = re.search(r"^No\. Variables:\s*(\d+)", text, re.MULTILINE)
    points = re.search(r"^No\. Points:\s*(\d+)", text, re.MULTILINE)
    if not count or not points or "\nVariables:\n" not in text or "\nValues:\n" not in text:
        raise spice.SimulationError(f"{path} is not an ASCII raw file of a noise run")
    count, points = int(count.group(1)), int(points.group(1))
    head, values = text.split("\nValues:\n", 1)
    listed = re.findall(r"^\t\d+\t(\S+)\t", head.split("\nVariables:\n", 1)[1] + "\n", re.MULTILINE)
    if len(listed) != count or listed[0] != "frequency":
        raise spice.SimulationError(f"{path} lists {len(listed)} of {count} variables")
    try:
        numbers = np.array([float(word) for word in values.split()], dtype=float)
    except ValueError as error:
        raise spice.SimulationError(f"{path} has a garbled value") from error
    if numbers.size != points * (count + 1) or points < 1:
        raise spice.SimulationError(f"{path} holds {numbers.size} numbers, expected {points * (count + 1)}")
    data = numbers.reshape(points, count + 1)
    if np.any(np.round(data[:, 0]) != np.arange(points)):
        raise spice.SimulationError(f"{path} has its points out of order")
    data = data[:, 1:]
    if not np.all(np.isfinite(data)) or np.any(data < 0):
        raise spice.SimulationError(f"{path} has non-finite or negative densities")

    frequencies = data[:, 0]
    devices = {}
    total = None
    for index, name in enumerate(listed):
        if name == "onoise_spectrum":
            total = data[:, index]
            continue
        if not name.startswith("onoise_"):
            continue
        device, _, component = name[len("onoise_"):].rpartition("_")
        if component not in COMPONENTS:
            continue
        entry = devices.setdefault(device, {"white": np.zeros(points), "flicker": np.zeros(points)})
        entry["flicker" if component == FLICKER else "white"] += data[:, index] ** 2
    if total is None or not devices:
        raise spice.SimulationError(f"{path} has no per-device densities")
    summed = sum(entry["white"] + entry["flicker"] for entry in devices.values())
    if not np.allclose(summed, total ** 2, rtol=1e-3, atol=1e-60):
        raise spice.SimulationError(f"{path}: the device densities do not add up to onoise_spectrum")
    for entry in devices.values():
        entry["white"] = np.sqrt(entry["white"])
        entry["flicker"] = np.sqrt(entry["flicker"])
    return frequencies, devices


def _check_frequencies(path, found, wanted):
    if found.size != len(wanted) or not np.allclose(found, wanted, rtol=1e-6):
        raise spice.SimulationError(f"{path} has frequencies {found}, expected {list(wanted)}")


# ---------------------------------------------------------------------------
# sources


def vco_timing(isf, noise, frequencies):
    """Free-running timing density of the VCO (s^2/Hz) from the ISF and the phase samples of
    the ring's device noise, with the white and flicker rates and the flicker power law."""
    h = jitter.isf_at(isf["table"], isf["phases"])
    rail_h = float(np.mean(isf["rail"]))
    node, rail = {}, {}
    for phase in range(len(isf["phases"])):
        for sense, store in (("node", node), ("rail", rail)):
            for device, entry in noise[(phase, sense)].items():
                target = store.setdefault(device, {"white": [], "flicker": []})
                target["white"].append(entry["white"][WHITE_INDEX])
                target["flicker"].append(entry["flicker"])
    for store in (node, rail):
        for entry in store.values():
            entry["white"] = np.array(entry["white"])
            entry["flicker"] = np.array(entry["flicker"])
            if entry["white"].size != len(isf["phases"]):
                raise spice.SimulationError("a device is missing from some phases of the ring noise")

    # a1's own devices, whose current reaches a1 at least as a tenth of what reaches the rail.
    # The next stage's PMOS and the latch onto b1 have a1 on their gates and only leak into it,
    # and they count as the other stages' devices, a1's shifted in phase.
    def size(entry):
        return float(np.max(entry["white"] + entry["flicker"].max(axis=1))) if entry else 0.0

    strongest = max(size(entry) for entry in node.values())
    mine = {device: entry for device, entry in node.items()
            if size(entry) > 1e-4 * strongest and size(entry) >= 0.1 * size(rail.get(device))}

    # A false operating point showed as one device hundreds of times noisier at one phase. The
    # median over the phases of the strongest device does not move with one such phase.
    typical = max(float(np.median(entry["white"])) for store in (node, rail) for entry in store.values())
    bound = NOISE_BOUND * typical
    for store, sense in ((node, "a1"), (rail, "vring")):
        for device, entry in store.items():
            if np.max(entry["white"]) > bound:
                phase = int(np.argmax(entry["white"]))
                raise spice.SimulationError(
                    f"ring noise at phase {phase}: {device} gives {np.max(entry['white']):.3g} A/sqrt(Hz) into "
                    f"{sense}, over {NOISE_BOUND} times the largest median of any device, so its operating point "
                    "is false")
    node_white, node_flicker = jitter.rate_densities(h, mine, rail, rail_h)
    white = len(RING_NODES) * node_white
    flicker = len(RING_NODES) * node_flicker
    level, exponent = jitter.power_law(NOISE_HZ, flicker)
    rate = white + level * (1e6 / np.asarray(frequencies)) ** exponent
    return jitter.timing_from_rate(frequencies, rate), {
        "white": white, "flicker_1mhz": level, "exponent": exponent, "rail_h": rail_h,
        "typical": typical,
    }


def pump_currents(frequencies, devices, divide, t_on, fref):
    """Gated current density into vctrl (A^2/Hz) of the pump's and of the bias block's devices."""
    share = t_on * fref
    found = {}
    for part, prefix in (("pump", f"xcp_n{divide}."), ("bias", f"xbias_n{divide}.")):
        chosen = [entry for name, entry in devices.items() if prefix in name]
        if not chosen:
            raise spice.SimulationError(f"the pump noise has no devices of {prefix.rstrip('.')}")
        white = sum(entry["white"][WHITE_INDEX] ** 2 for entry in chosen)
        flicker = sum(entry["flicker"] ** 2 for entry in chosen)
        level, exponent = jitter.power_law(NOISE_HZ, flicker)
        found[part] = jitter.gated(white, level * (1e6 / np.asarray(frequencies)) ** exponent, share)
    return found


def reference_timing(frequencies, spectrum, devices, slope, fref):
    """Timing density (s^2/Hz) of the reference edges: the white output noise over the whole
    band, sampled once a period, and the flicker part at the offset, both over the slope."""
    white = sum(entry["white"] ** 2 for entry in devices.values())
    flicker = sum(entry["flicker"] ** 2 for entry in devices.values())
    variance = jitter.integrate(spectrum, white, REFERENCE_SWEEP[1], REFERENCE_SWEEP[2])
    chosen = (spectrum >= 1e4) & (spectrum <= 1e7) & (flicker > 0)
    level, exponent = jitter.power_law(spectrum[chosen], flicker[chosen])
    edge = variance / (fref / 2) + level * (1e6 / np.asarray(frequencies)) ** exponent
    return edge / slope ** 2, math.sqrt(variance) / slope


# ---------------------------------------------------------------------------
# the model bench's jitter part


def isf_point(model, band):
    """The ring's 4.5 GHz point for the ISF: the N = 18 band at its lock vctrl, or else the
    band of the corner whose 4.5 GHz vctrl lies nearest the mid tap."""
    vctrl = model.lock_vctrl(band, TARGET_HZ) if band in range(16) else float("nan")
    if math.isfinite(vctrl) and 0.2 <= vctrl <= 0.5:
        return band, vctrl
    choices = [(abs(model.lock_vctrl(b, TARGET_HZ) - model.taps[2]), b) for b in range(16)
               if math.isfinite(model.lock_vctrl(b, TARGET_HZ))]
    if not choices:
        raise spice.SimulationError("no band of the corner model reaches 4.5 GHz")
    band = min(choices)[1]
    return band, model.lock_vctrl(band, TARGET_HZ)


def run_solved(name, make, folder):
    """spice.run of MAKE(options) with each of REGULATOR_OPTIONS in turn until its operating point
    solves; the log. ngspice reports a lost operating point in an AC run as a lost time step at
    frequency 0, so any failure moves on to the next settings."""
    errors = []
    for index, options in enumerate(REGULATOR_OPTIONS):
        try:
            log = spice.run(name + (f"_solver{index}" if index else ""), make(options), folder)
        except spice.SimulationError as error:
            errors.append(f"[{options or 'defaults'}] {str(error).splitlines()[0]}")
            continue
        if errors:
            spice.say(f"{name}: operating point solved with {options or 'the default settings'}, after "
                      + "; ".join(errors))
        return log
    raise spice.SimulationError(f"{name}: no solver settings solved the operating point: " + "; ".join(errors))


def _label(hz):
    return f"{hz / 1e6:g}mhz".replace(".", "p") if hz >= 1e6 else f"{hz / 1e3:g}khz"


def jitter_bench(model, cases, folder, corner):
    """Jitter figures for each case (div_sel, band, icp) of the cold starts, printed as the
    model bench prints the bandwidth, and phase_noise.csv at the worst N."""
    started = fit._cpu()
    folder = Path(folder)
    vdd = corner["vdd"]
    for line in (ESTIMATE, REGULATOR_NOTE, SUPPLY_NOTE, SUPPLY_LIMITS):
        print(line, flush=True)

    points = {}
    for div_sel, band, icp in cases:
        divide = DIVIDE[div_sel]
        point = jitter.loop_point(model, band, icp, div_sel) if icp > 0 else None
        if point is None:
            print(f"jitter at N = {divide}: band {band} with code {icp} has no lock point with a positive "
                  "phase margin, so there is no locked loop to take jitter_ps from")
            continue
        points[divide] = point
    if not points:
        print("jitter: no N has a stable lock point, so the ISF and noise decks were not run")
        return
    isf_band = next((band for div_sel, band, _ in cases if DIVIDE[div_sel] == 18), -1)
    band, vctrl = isf_point(model, isf_band)
    spice.figure("isf_band", band)
    spice.figure("isf_vctrl_mv", vctrl * 1e3)

    # level runs at the ISF point, at vdd + 1 % and at vctrl moved toward the mid tap
    period_guess = 1 / model.vco_hz(band, vctrl)
    step = period_guess / STEPS_PER_CYCLE
    supply = vdd * (1 + jitter.SUPPLY_STEP)
    moved = vctrl + (RAIL_STEP if vctrl < model.taps[2] else -RAIL_STEP)
    levels = {"supply": (ring_head(band, vctrl, vdd, supply), supply, f"supply run at {supply:.4f} V"),
              "rail": (ring_head(band, moved, vdd), vdd, f"rail run at vctrl {moved:.4f} V")}
    makes = {name: lambda options, text=text, label=label: ring_deck(label, text, step, fit.SETTLE_LIMIT, options)
             for name, (text, _, label) in levels.items()}

    # one solver setting for the level runs and the ISF run, whose kicks come later
    head = ring_head(band, vctrl, vdd)
    title = f"ISF of band {band} at {vctrl:.4f} V"
    later = kick_times(period_guess, fit.SETTLE_LIMIT)
    makes["isf"] = lambda options: ring_deck(title, head, step, fit.SETTLE_LIMIT, options,
                                             [("node", "xvco.a1", later[0]), ("rail", "vring", later[1])])
    options = solve_group([(f"jitter_{name}", make) for name, make in makes.items()], folder, step)
    runs = run_all([(f"jitter_{name}", makes[name](options), fit.settled_cut(level))
                    for name, (_, level, _) in levels.items()], folder)
    level = {name: fit.settled_point(time, columns, levels[name][1], levels[name][2])
             for name, (time, columns, _) in zip(levels, runs)}
    for name, (time, columns, _) in zip(levels, runs):
        edges = waveform.crossings(time, columns["v(vco_out)"], levels[name][1] / 2, "rise")
        level[name]["end_s"] = float(edges[fit.settled_window(edges)[1]])

    # The ISF run starts from the same held start with the same solver settings and time step,
    # and is kicked once the level runs had settled. Its kicks are spaced by the supply run's
    # period, which is within 0.01 % of its own, where the model's can be 1 % off.
    period = 1 / level["supply"]["hz"]
    end = max(point["end_s"] for point in level.values())
    node_kicks, rail_kicks = kick_times(period, end + KICK_LEAD * period)
    stop = rail_kicks[-1] + (KICK_CYCLES + 0.5) * period
    kicks = [("node", "xvco.a1", node_kicks), ("rail", "vring", rail_kicks)]
    pump_record = folder / "noise_pump.raw"
    reference_record = folder / "noise_reference.raw"
    pump_cases = [(divide, p["code"], p["vctrl"]) for divide, p in points.items()]
    with ThreadPoolExecutor(max_workers=spice.pool_size(WORKERS)) as pool:
        isf_job = pool.submit(spice.run_cut, "jitter_isf", ring_deck(title, head, step, stop, options, kicks), probes(),
                              lambda time, columns: None, folder)
        others = [pool.submit(spice.run, *job) for job in (
            ("jitter_reference_noise", reference_noise_deck(vdd, reference_record), folder),
            ("jitter_reference_slope", reference_slope_deck(vdd), folder),
            ("jitter_pump_noise", pump_noise_deck(pump_cases, vdd, pump_record), folder),
            ("jitter_ring_capacitance", fit.ring_capacitance_deck(band, level["supply"]["vring"], vdd), folder))]
        time, columns, _ = isf_job.result()
        logs = [job.result() for job in others]
    centre = {name: level_between(time, columns, vdd, point["settled_s"], point["end_s"], f"ISF run over the {name} run")
              for name, point in level.items()}
    begin = max(point["settled_s"] for point in level.values())

    # the ring on vring
    capacitance = spice.measures(logs[3], ["ring_capacitance"])["ring_capacitance"]
    spice.figure("ring_f_ghz", centre["supply"]["hz"] / 1e9)
    spice.figure("ring_vring_mv", centre["supply"]["vring"] * 1e3)
    spice.figure("ring_current_ma", centre["supply"]["current"] * 1e3)
    spice.figure("ring_capacitance_pf", capacitance * 1e12)
    spice.figure("ring_settled_ns", begin * 1e9)
    spice.figure("rail_vctrl_mv", moved * 1e3)
    spice.figure("rail_f_ghz", level["rail"]["hz"] / 1e9)
    spice.figure("rail_vring_step_mv", (level["rail"]["vring"] - centre["rail"]["vring"]) * 1e3)
    sensitivity = jitter.rail_sensitivity(centre["rail"]["hz"], level["rail"]["hz"], centre["rail"]["vring"],
                                          level["rail"]["vring"])
    spice.figure("rail_sensitivity_mhz_per_mv", sensitivity / 1e9)
    if not 0 < capacitance < 1e-9 or not centre["supply"]["current"] > 0:
        raise spice.SimulationError(f"the ring's load came out as {centre['supply']['current']} A and {capacitance} F")

    # static pushing, and the part of it that vring does not carry
    pushing = jitter.supply_pushing(centre["supply"]["hz"], level["supply"]["hz"], vdd, supply)
    line = (level["supply"]["vring"] - centre["supply"]["vring"]) / (supply - vdd)
    direct = jitter.direct_pushing(pushing, sensitivity, line)
    spice.figure("supply_f_nominal_ghz", centre["supply"]["hz"] / 1e9)
    spice.figure("supply_f_high_ghz", level["supply"]["hz"] / 1e9)
    spice.figure("supply_pushing_mhz_per_mv", pushing / 1e9)
    spice.figure("supply_line_uv_per_mv", line * 1e3)
    spice.figure("supply_rail_mhz_per_mv", sensitivity * line / 1e9)
    spice.figure("supply_direct_mhz_per_mv", direct / 1e9)

    # the regulator with the ring as its load: rejection of vdd and its own noise
    ac_record = folder / "regulator_rejection.txt"
    regulator_record = folder / "noise_regulator.raw"
    load = centre["supply"]["vring"] / centre["supply"]["current"]
    spice.figure("ring_load_ohm", load)
    run_solved("jitter_regulator",
               lambda options: regulator_deck(vdd, vctrl, load, capacitance, ac_record, regulator_record, options),
               folder)
    swept, rejection = read_rejection(ac_record)
    rejection = jitter.response_on_grid(GRID, swept, rejection)
    swept, density, parts = regulator_density(regulator_record)
    print("regulator noise by device: " + "; ".join(
        f"{_label(hz).replace('mhz', ' MHz')} " + ", ".join(f"{name} {100 * share:.0f} %"
                                                         for name, share in largest_shares(swept, parts, hz))
        for hz in (1e6, 1e7)), flush=True)
    density = jitter.density_on_grid(GRID, swept, density)
    for hz in REJECTION_HZ:
        magnitude = np.interp(math.log(hz), np.log(GRID), np.abs(rejection))
        spice.figure(f"supply_rejection_{_label(hz)}_db", 20 * math.log10(magnitude))
    gain = jitter.supply_gain(rejection, sensitivity, direct)
    for hz in REJECTION_HZ:
        magnitude = np.interp(math.log(hz), np.log(GRID), np.abs(gain))
        spice.figure(f"supply_gain_{_label(hz)}_mhz_per_mv", magnitude / 1e9)
    worst_db, worst_hz = jitter.worst_rejection(GRID, rejection)
    spice.figure("supply_rejection_worst_db", worst_db)
    spice.figure("supply_rejection_worst_mhz", worst_hz / 1e6)
    spice.figure("regulator_noise_uv", math.sqrt(jitter.integrate(GRID, density)) * 1e6)
    for hz in (1e6, 1e7):
        spice.figure(f"regulator_noise_{_label(hz)}_nv", math.sqrt(np.interp(math.log(hz), np.log(GRID), density)) * 1e9)

    isf = measure_isf(time, columns, node_kicks, rail_kicks, period, vdd, begin)
    h = isf["table"][1]
    spice.figure("isf_kicks", NODE_KICKS + RAIL_KICKS)
    spice.figure("isf_kick_start_ns", node_kicks[0] * 1e9)
    spice.figure("isf_vco_ghz", 1 / isf["period"] / 1e9)
    spice.figure("isf_residual_fs", isf["residual"] * 1e15)
    spice.figure("isf_a1_rms_ps_per_fc", float(np.sqrt(np.mean(h ** 2))) * 1e-3)
    spice.figure("isf_a1_dc_ps_per_fc", float(np.mean(h)) * 1e-3)
    spice.figure("isf_rail_ps_per_fc", float(np.mean(isf["rail"])) * 1e-3)
    spice.figure("isf_rail_spread_ps_per_fc", float(np.ptp(isf["rail"])) * 1e-3)

    records = {(phase, sense): folder / f"noise_ring_p{phase}_{sense}.raw"
               for phase in range(NOISE_PHASES) for sense in ("node", "rail")}
    spice.run("jitter_ring_noise", vco_noise_deck(band, vdd, isf["samples"], records), folder)
    noise = {}
    for key, path in records.items():
        found, devices = read_noise(path)
        _check_frequencies(path, found, NOISE_HZ)
        noise[key] = devices
        # each file lists every device of the ring, about 0.4 MB
        path.unlink()

    vco, parts = vco_timing(isf, noise, GRID)
    carrier = 1 / isf["period"]
    free = jitter.ssb_dbc(vco, carrier)
    spice.figure("vco_pn_1mhz_dbc_hz", float(np.interp(6.0, np.log10(GRID), free)))
    spice.figure("vco_pn_10mhz_dbc_hz", float(np.interp(7.0, np.log10(GRID), free)))
    corner_hz = (parts["flicker_1mhz"] / parts["white"]) ** (1 / parts["exponent"]) * 1e6
    spice.figure("vco_flicker_corner_mhz", corner_hz / 1e6)
    supply_timing = jitter.supply_timing(GRID, gain, carrier, jitter.flat_density(GRID, jitter.SUPPLY_NOISE_V))
    regulator = jitter.supply_timing(GRID, sensitivity, carrier, density)

    spectrum, devices = read_noise(reference_record)
    edge_times = spice.measures(logs[1], ["edge_low", "edge_high"])
    slope = SLOPE_SPAN / (edge_times["edge_high"] - edge_times["edge_low"])
    if not slope > 0:
        raise spice.SimulationError(f"the reference edge has a slope of {slope} V/s")
    reference, edge = reference_timing(GRID, spectrum, devices, slope, model.fref)
    spice.figure("reference_slope_v_per_ps", slope * 1e-12)
    spice.figure("reference_edge_jitter_fs", edge * 1e15)

    found, pump_devices = read_noise(pump_record)
    _check_frequencies(pump_record, found, NOISE_HZ)
    results = {}
    for divide, point in points.items():
        currents = pump_currents(GRID, pump_devices, divide, model.t_on, model.fref)
        densities = jitter.output_densities(point, GRID, vco, currents["pump"], currents["bias"],
                                            reference, regulator, corner["temp"], supply_timing)
        shares = {name: jitter.rms_jitter(GRID, densities[name]) for name in jitter.COLUMNS}
        results[divide] = (shares, densities)
        spice.figure("jitter_ps", shares["total"] * 1e12)
        spice.figure(f"jitter_n{divide}_ps", shares["total"] * 1e12)
        for name in jitter.SOURCES:
            spice.figure(f"jitter_{name}_n{divide}_ps", shares[name] * 1e12)
        tolerated = jitter.tolerated_supply(shares["supply"]) * 1e3
        spice.figure("supply_jitter_ps", shares["supply"] * 1e12)
        spice.figure(f"supply_jitter_n{divide}_ps", shares["supply"] * 1e12)
        spice.figure("supply_noise_for_1ps_mv", tolerated)
        spice.figure(f"supply_noise_for_1ps_n{divide}_mv", tolerated)
    worst = max(results, key=lambda divide: results[divide][0]["total"])
    spice.figure("jitter_worst_n", worst)
    for name in jitter.SOURCES:
        spice.figure(f"jitter_{name}_ps", results[worst][0][name] * 1e12)
    jitter.write_phase_noise(folder / "phase_noise.csv", GRID, results[worst][1], worst * model.fref,
                             WRITER.format(corner=corner["name"]))
    spice.figure("jitter_cpu_s", fit._cpu() - started)
