"""ISF and .noise decks for the random jitter estimate, and the model bench's jitter figures."""

import math
import re
from pathlib import Path

import numpy as np

from maklink import fit, jitter, spice, waveform
from maklink.model import DIVIDE

RING_NODES = ("a1", "a2", "a3", "a4", "b1", "b2", "b3", "b4")
HEADER_NODES = ("control_mid", "floor_mid", "bleed_mid")
# the ring's supply headers and bleeder in the VCO netlist, which feed the rail alone
SUPPLY_DEVICES = ("ncontrol1", "ncontrol2", "nfloor1", "nfloor2", "nbleed1", "nbleed2")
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
KICK_START = 0.8e-9
KICK_CYCLES = 2
# The node kicks step over 1.1 cycles, so the phases still cover the cycle when the model's
# frequency is off by 0.5 %.
NODE_SPAN = 1.1
SETTLE = 0.3e-9
# the fit leaves under 1 fs rms at tt, against steps of up to 450 fs
FIT_SHARE = 0.02
STEPS_PER_CYCLE = 200
PROBES = ["v(vco_out)"] + [f"v(xvco.{node})" for node in (*RING_NODES, "rail", *HEADER_NODES)]

# .noise
NOISE_PHASES = 12
NOISE_HZ = (1e5, 1e6, 1e7)
NOISE_SWEEP = (1, 1e5, 1e7)
WHITE_INDEX = 1
NOISE_BOUND = 3
REFERENCE_SWEEP = (5, 1e3, 1e12)
# the slope of ref_in is taken over 70 mV about its middle (control-mode meas has no deriv)
SLOPE_SPAN = 0.07
GRID = np.geomspace(jitter.BAND_LOW_HZ, jitter.BAND_HIGH_HZ, 241)
# two at once: the ISF run is the long pole and the other decks fit beside it
WORKERS = 2
TARGET_HZ = 4.5e9
# two whole periods after fit.VCO_SETTLE, with room for a slower start or a 3 % slower ring
SUPPLY_PERIODS = 2.8
WRITER = "signoff sim signoff/maklink.toml model --corner {corner} (maklink.noise.jitter_bench)"
ESTIMATE = ("random jitter: a model estimate from the VCO's ISF and .noise device densities, "
            "not a noise simulation")
SUPPLY_NOTE = (f"supply jitter: deterministic, from {jitter.SUPPLY_NOISE_V * 1e3:g} mV rms flat over "
               f"{jitter.BAND_LOW_HZ / 1e3:g} kHz to {jitter.BAND_HIGH_HZ / 1e6:g} MHz on vdd through the ring's "
               "measured pushing and the loop's 1/(1 + L), kept out of jitter_ps")


# ---------------------------------------------------------------------------
# ISF from charge kicks


def kick_times(period):
    """Kick times on the ring node and then on the rail, each a little later in the cycle."""
    node = [KICK_START + k * (KICK_CYCLES + NODE_SPAN / NODE_KICKS) * period for k in range(NODE_KICKS)]
    start = node[-1] + (KICK_CYCLES + 0.5) * period
    rail = [start + k * (KICK_CYCLES + 1 / RAIL_KICKS) * period for k in range(RAIL_KICKS)]
    return node, rail


def _pwl(times):
    peak = KICK_CHARGE / KICK_WIDTH
    points = ["0 0"]
    for t in times:
        points += [f"{t - KICK_WIDTH:.6e} 0", f"{t:.6e} {peak:.6e}", f"{t + KICK_WIDTH:.6e} 0"]
    return "\n+ ".join(" ".join(points[k:k + 6]) for k in range(0, len(points), 6))


def isf_deck(band, vctrl, vdd, period, record):
    """The model bench's VCO deck, with its loads, at one vctrl, with triangular charge kicks
    into a1 and then into the rail."""
    body = fit.vco_deck(band, [vctrl], vdd, [record])
    head, found, _ = body.partition("\n.option method=trap\n.control")
    if not found:
        raise spice.SimulationError("the model bench's VCO deck has no trap control section to replace")
    head = head.split("\n", 1)[1]
    node, rail = kick_times(period)
    stop = rail[-1] + (KICK_CYCLES + 0.5) * period
    step = period / STEPS_PER_CYCLE
    deck = f"""maklink jitter ISF of band {band} at {vctrl:.4f} V
{head}
* charge kicks, {KICK_CHARGE * 1e15:g} fC each
ikick_node 0 xvco.a1 pwl({_pwl(node)})
ikick_rail 0 xvco.rail pwl({_pwl(rail)})

.option method=trap
.control
tran {step:.4g} {stop:.6e} 0 {step:.4g} uic
{spice.wrdata_lines(record, PROBES)}.endc
.end
"""
    return deck, node, rail


def measure_isf(time, columns, node, rail, period_guess, vdd):
    """ISF of a1 (phases and h in s/C), h of the rail, the period, the fit residual and the ring
    node voltages at NOISE_PHASES of one kick-free cycle."""
    edges = waveform.crossings(time, columns["v(vco_out)"], vdd / 2, "rise")
    edges = edges[edges > SETTLE]
    kicks = np.array(node + rail)
    period, steps, residual = jitter.kick_steps(edges, kicks, period_guess)
    if residual > FIT_SHARE * np.max(np.abs(steps)):
        raise waveform.MeasurementError(f"the kick fit leaves {residual * 1e15:.2f} fs rms, more than "
                                        f"{FIT_SHARE:.0%} of the largest step")

    a1 = columns["v(xvco.a1)"]
    lead = (time > SETTLE) & (time < kicks[0] - KICK_WIDTH)
    level = 0.5 * (a1[lead].min() + a1[lead].max())
    reference = waveform.crossings(time, a1, level, "rise")
    phases = jitter.kick_phases(kicks, reference, period)
    table = jitter.isf_table(phases[:len(node)], steps[:len(node)], KICK_CHARGE)
    rail_h = steps[len(node):] / KICK_CHARGE

    # one whole cycle before the first kick
    starts = reference[(reference > SETTLE) & (reference + period < kicks[0] - KICK_WIDTH)]
    if starts.size == 0:
        raise waveform.MeasurementError("no kick-free cycle before the first kick")
    times = starts[-1] + np.arange(NOISE_PHASES) / NOISE_PHASES * period
    samples = {node_name: np.interp(times, time, columns[f"v(xvco.{node_name})"])
               for node_name in (*RING_NODES, "rail", *HEADER_NODES)}
    return {"period": period, "table": table, "rail": rail_h, "residual": residual,
            "phases": np.arange(NOISE_PHASES) / NOISE_PHASES, "samples": samples}


# ---------------------------------------------------------------------------
# supply pushing at the ISF point


def supply_deck(band, vctrl, vdd, supply, record, period):
    """The model bench's VCO deck at one vctrl, with the supply of the ring and its loads moved.

    The run stops SUPPLY_PERIODS after the settling time. At the 4.5 GHz point the second period
    after the kick is already within 0.2 % of the later ones, and the band's own stop time would
    double the run."""
    body = fit.vco_deck(band, [vctrl], vdd, [record])
    line = "vsupply vdd 0 {vdd}\n"
    tran = re.compile(r"^(tran \S+ )\S+( 0 \S+ uic)$", re.MULTILINE)
    if body.count(line) != 1 or len(tran.findall(body)) != 1:
        raise spice.SimulationError("the model bench's VCO deck has no single vsupply and tran line to change")
    stop = fit.VCO_SETTLE + SUPPLY_PERIODS * period
    body = tran.sub(lambda match: f"{match.group(1)}{stop:.4g}{match.group(2)}", body)
    return body.replace(line, f"vsupply vdd 0 {supply:.5f}\n")


def supply_frequency(record, supply):
    """Frequency of vco_out over the deck's whole periods after start-up."""
    time, columns = spice.read_wrdata(record, ["v(vco_out)"])
    return waveform.frequency(time, columns["v(vco_out)"], supply / 2, start=fit.VCO_SETTLE,
                              cycles=fit.VCO_PERIODS)


# ---------------------------------------------------------------------------
# .noise decks and their output


def _noise_lines(output, source, sweep, record, run):
    """Control lines of one .noise run (SWEEP is points a decade, low, high) and the write of
    its per-device densities. The k-th .noise run makes plots noise(2k-1), the densities,
    and noise(2k), the integrals."""
    per_decade, low, high = sweep
    return (f"noise v({output}) {source} dec {per_decade} {low:g} {high:g} 1\n"
            f"setplot noise{2 * run - 1}\nwrite {record} all\n")


def vco_noise_deck(band, vctrl, vdd, samples, records):
    """The ring at each sampled phase: its eight nodes and rail held at the run's voltages, and
    the noise current into a1 and into the rail, each through its own .noise run."""
    count = len(samples["rail"])
    holds = "\n".join(f"vhold_{name} xvco.{name} 0 {samples[name][0]:.6f}" for name in (*RING_NODES, "rail"))
    nodeset = ".nodeset " + " ".join(f"v(xvco.{name})={np.mean(samples[name]):.6f}" for name in HEADER_NODES)
    control = []
    run = 0
    for phase in range(count):
        if phase:
            control += [f"alter vhold_{name} dc = {samples[name][phase]:.6f}" for name in (*RING_NODES, "rail")]
        for sense in ("node", "rail"):
            run += 1
            control.append(_noise_lines(f"sense_{sense}", "vcontrol", NOISE_SWEEP, records[(phase, sense)], run))
    return f"""maklink jitter ring noise at {count} phases of the cycle
{spice.preamble()}
vsupply vdd 0 {vdd:.5f}
vbench vddb 0 {vdd:.5f}
xtiehi 0 vddb hi TIEHIx1_ASAP7_75t_R
xtielo 0 vddb lo TIELOx1_ASAP7_75t_R
vcontrol vctrl 0 {vctrl:.5f} ac 1
xvco vdd 0 vctrl {' '.join(fit._bits(band, 4))} vco_out vco_outb lo vco

* ring held at the sampled phase, and the currents into a1 and the rail as voltages
{holds}
hsense_node sense_node 0 vhold_a1 1
hsense_rail sense_rail 0 vhold_rail 1

* The bank's MOS capacitors leave the matrix singular, and at ff_cold operating points failed
* after gmin and source stepping. 1 GOhm from each node to ground gets them through, but alone
* it let some phases at tt converge with the floor header's mid node at hundreds of kV, so the
* header nodes also start from the run's own levels.
{nodeset}
.option rshunt=1e9
.control
set filetype=ascii
{chr(10).join(control)}.endc
.end
"""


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
    node, rail, supply = {}, {}, {}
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
    for device in SUPPLY_DEVICES:
        found = [name for name in rail if name.endswith(f"xvco.{device}")]
        if len(found) != 1:
            raise spice.SimulationError(f"the rail noise has no single supply device {device}")
        supply[found[0]] = rail[found[0]]

    # A false operating point showed as one device 400 times noisier than the floor header,
    # which is the largest device and always on.
    bound = NOISE_BOUND * max(float(np.median(entry["white"])) for entry in supply.values())
    for store, sense in ((node, "a1"), (rail, "the rail")):
        for device, entry in store.items():
            if np.max(entry["white"]) > bound:
                phase = int(np.argmax(entry["white"]))
                raise spice.SimulationError(
                    f"ring noise at phase {phase}: {device} gives {np.max(entry['white']):.3g} A/sqrt(Hz) into "
                    f"{sense}, over {NOISE_BOUND} times the floor header's, so its operating point is false")
    node_white, node_flicker = jitter.rate_densities(h, mine, rail, rail_h)
    supply_white, supply_flicker = jitter.supply_densities(supply, rail_h)
    white = len(RING_NODES) * node_white + supply_white
    flicker = len(RING_NODES) * node_flicker + supply_flicker
    level, exponent = jitter.power_law(NOISE_HZ, flicker)
    rate = white + level * (1e6 / np.asarray(frequencies)) ** exponent
    return jitter.timing_from_rate(frequencies, rate), {
        "white": white, "flicker_1mhz": level, "exponent": exponent, "rail_h": rail_h,
        "supply_share": (supply_white + float(np.interp(1e6, NOISE_HZ, supply_flicker))) /
                        (white + level),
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


def jitter_bench(model, cases, folder, corner):
    """Jitter figures for each case (div_sel, band, icp) of the cold starts, printed as the
    model bench prints the bandwidth, and phase_noise.csv at the worst N."""
    started = fit._cpu()
    folder = Path(folder)
    vdd = corner["vdd"]
    print(ESTIMATE, flush=True)
    print(SUPPLY_NOTE, flush=True)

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

    # the ISF run and the pump and reference decks at once, then the ring's noise at its phases
    period_guess = 1 / model.vco_hz(band, vctrl)
    isf_record = folder / "isf.txt"
    deck, node_kicks, rail_kicks = isf_deck(band, vctrl, vdd, period_guess, isf_record)
    pump_record = folder / "noise_pump.raw"
    reference_record = folder / "noise_reference.raw"
    runs = [("jitter_isf", deck, folder),
            ("jitter_reference_noise", reference_noise_deck(vdd, reference_record), folder),
            ("jitter_reference_slope", reference_slope_deck(vdd), folder)]
    pump_cases = [(divide, p["code"], p["vctrl"]) for divide, p in points.items()]
    runs.append(("jitter_pump_noise", pump_noise_deck(pump_cases, vdd, pump_record), folder))
    supplies = {side: vdd * (1 + sign * jitter.SUPPLY_STEP) for side, sign in (("low", -1), ("high", 1))}
    supply_records = {side: folder / f"supply_{side}.txt" for side in supplies}
    runs += [(f"jitter_supply_{side}", supply_deck(band, vctrl, vdd, supplies[side], supply_records[side],
                                                   period_guess), folder) for side in supplies]
    logs = spice.run_many(runs, WORKERS)

    time, columns = spice.read_wrdata(isf_record, PROBES)
    isf = measure_isf(time, columns, node_kicks, rail_kicks, period_guess, vdd)
    records = {(phase, sense): folder / f"noise_ring_p{phase}_{sense}.raw"
               for phase in range(NOISE_PHASES) for sense in ("node", "rail")}
    spice.run("jitter_ring_noise", vco_noise_deck(band, vctrl, vdd, isf["samples"], records), folder)
    noise = {}
    for key, path in records.items():
        found, devices = read_noise(path)
        _check_frequencies(path, found, NOISE_HZ)
        noise[key] = devices
        # each file lists every device of the ring, about 0.4 MB
        path.unlink()

    h = isf["table"][1]
    spice.figure("isf_kicks", NODE_KICKS + RAIL_KICKS)
    spice.figure("isf_vco_ghz", 1 / isf["period"] / 1e9)
    spice.figure("isf_residual_fs", isf["residual"] * 1e15)
    spice.figure("isf_a1_rms_ps_per_fc", float(np.sqrt(np.mean(h ** 2))) * 1e-3)
    spice.figure("isf_a1_dc_ps_per_fc", float(np.mean(h)) * 1e-3)
    spice.figure("isf_rail_ps_per_fc", float(np.mean(isf["rail"])) * 1e-3)
    spice.figure("isf_rail_spread_ps_per_fc", float(np.ptp(isf["rail"])) * 1e-3)

    vco, parts = vco_timing(isf, noise, GRID)
    carrier = 1 / isf["period"]
    free = jitter.ssb_dbc(vco, carrier)
    spice.figure("vco_pn_1mhz_dbc_hz", float(np.interp(6.0, np.log10(GRID), free)))
    spice.figure("vco_pn_10mhz_dbc_hz", float(np.interp(7.0, np.log10(GRID), free)))
    corner_hz = (parts["flicker_1mhz"] / parts["white"]) ** (1 / parts["exponent"]) * 1e6
    spice.figure("vco_flicker_corner_mhz", corner_hz / 1e6)
    spice.figure("vco_supply_share_pct", 100 * parts["supply_share"])

    # supply pushing of the ring and the flat supply noise through it
    pushed = {side: supply_frequency(supply_records[side], supplies[side]) for side in supplies}
    pushing = jitter.supply_pushing(pushed["low"], pushed["high"], supplies["low"], supplies["high"])
    spice.figure("supply_f_low_ghz", pushed["low"] / 1e9)
    spice.figure("supply_f_high_ghz", pushed["high"] / 1e9)
    spice.figure("supply_pushing_mhz_per_mv", pushing / 1e9)
    supply = jitter.supply_timing(GRID, pushing, carrier, jitter.flat_density(GRID, jitter.SUPPLY_NOISE_V))

    spectrum, devices = read_noise(reference_record)
    edge_times = spice.measures(logs[2], ["edge_low", "edge_high"])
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
                                            reference, corner["temp"], supply)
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
