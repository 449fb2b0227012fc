"""Charge pump bench: DC match with a mismatch run, timing, and at three codes the net charge
behind the PFD, tail-bias settling and a replica loop step."""

import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from maklink import charge, mismatch, spice, waveform  # noqa: E402
from maklink.fit import PFD_HIGH, PFD_LOW  # noqa: E402

PERIOD = 4e-9
FIRST_PULSE = 0.5e-9
WIDTH = 60e-12
EDGE = 15e-12
MAX_STEP = 1e-12

# The timing runs stop 0.4 ns after the pulse, where the current is within 2.2 uA of zero at
# every corner.
TIMING_STOP = FIRST_PULSE + 0.5e-9

VCTRL_DC = [round(0.2 + 0.02 * k, 2) for k in range(16)]
VCTRL_REPORT = [0.2, 0.3, 0.4, 0.5]
VCTRL_TRAN = [0.2, 0.5]
VCTRL_CHARGE = [0.24, 0.46]
LINES = ["up", "upb", "dn", "dnb"]

# Mismatch run: DC sweeps only, with a threshold shift (delvtrand, sigma 10 mV/sqrt(nfin)) on
# every transistor of the pump and of the bias block. The bias block is included because its
# DAC sets ibias.
SEEDS = range(1, 9)
MISMATCH_CELLS = ("cp", "bias")

# active lines and cp_en of each DC sweep
DC_CASES = {
    "up": (["up"], "high"),
    "dn": (["dn"], "high"),
    "off": ([], "high"),
    "disabled": (["up", "dn"], "low"),
}

# PFD-driven runs: the first cycle settles and the second is measured. The step limit is 4 ps,
# and chgtol is lowered from its default of 10 fC so that the truncation-error control sees the
# FinFET node charges at all. The steps then shrink to about 1 ps around each edge.
CHARGE_CYCLES = 2
CHARGE_MEASURED = 1
CHARGE_STEP = 4e-12
# Between the pulse pairs vctrl only relaxes, so the step may grow to CHARGE_COARSE there. Time
# points stay CHARGE_STEP apart from CHARGE_BEFORE ahead of each pair to CHARGE_AFTER behind it.
CHARGE_COARSE = 50e-12
CHARGE_BEFORE = 20e-12
CHARGE_AFTER = 200e-12
CHARGE_TOLERANCE = 1e-18

# Enable transient. Time points are forced ENABLE_STEP apart for ENABLE_FINE after the edge,
# and the step may grow to ENABLE_COARSE after that, where the nodes only have to stay put.
ENABLE_AT = 1e-9
ENABLE_STOP = 300e-9
ENABLE_STEP = 100e-12
ENABLE_FINE = 30e-9
ENABLE_COARSE = 1e-9
SETTLE_BAND = 1e-3
SETTLE_SPAN = 50e-9

# The timing decks and the mismatch run stay at the reset code. The charge decks, the enable
# deck and the replica step also run at the lowest and highest codes that the trim can select:
# 24 at the largest gain of the plan (3 GHz/V, N = 14, vdd + 5 %, two counts high), and 63,
# above which the TRIM state sets cal_fail.
CODE = 36
END_CODES = (24, 63)

# Replica loop step: vctrl moves by STEP_SIZE towards mid-window and the loop must carry bp2
# with it.
STEP_AT = 2e-9
STEP_SIZE = 5e-3
STEP_STOP = 100e-9
STEP_MAX = 100e-12
STEP_SPAN = 20e-9
STEP_BAND = 0.05


def tag(value):
    return f"{value:.2f}".rstrip("0").replace(".", "p")


def code_tag(code):
    """Figure names at the reset code stay as they were. Other codes carry the code."""
    return "" if code == CODE else f"c{code}_"


def bias_lines(code=CODE):
    """The bias block at CODE with its force released, all from kit tie cells."""
    icp = " ".join("biashi" if (code >> bit) & 1 else "biaslo" for bit in range(6))
    return (
        "xbiashi 0 vdd biashi TIEHIx1_ASAP7_75t_R\n"
        "xbiaslo 0 vdd biaslo TIELOx1_ASAP7_75t_R\n"
        f"xbias vdd 0 {icp} biaslo biaslo ibias vtap force forceb bias\n"
        "cwireibias ibias 0 {3e-15*wire_scale}\n"
        "cwirevtap vtap 0 {3e-15*wire_scale}\n"
        "cwireforce force 0 {1e-15*wire_scale}\n"
        "cwireforceb forceb 0 {1e-15*wire_scale}\n"
    )


def filter_lines(vctrl):
    return (
        "xfilter vdd 0 vctrl vtap force forceb filter\n"
        "cwirevctrl vctrl 0 {3e-15*wire_scale}\n"
        f".ic v(vctrl)={vctrl} v(xfilter.c1top)={vctrl}\n"
    )


def drivers(active, pulsed):
    """Kit inverters on the four pump inputs. ACTIVE lists the lines that are pulsed, or held
    on when PULSED is false; the rest stay off."""
    lines = []
    for name in LINES:
        on = name.rstrip("b") in active
        inverted = name.endswith("b")
        if on and not pulsed:
            lines.append(f"v{name}in {name}in 0 {'{vdd}' if inverted else '0'}")
        elif on:
            # the inverter input is the complement of its line
            low, high = ("0", "{vdd}") if inverted else ("{vdd}", "0")
            width = WIDTH - EDGE
            lines.append(
                f"v{name}in {name}in 0 pulse({low} {high} {FIRST_PULSE:.6e} {EDGE:.3e} {EDGE:.3e} "
                f"{width:.6e} {PERIOD:.6e})"
            )
        else:
            lines.append(f"v{name}in {name}in 0 {'0' if inverted else '{vdd}'}")
        lines.append(f"xdrive{name} 0 vdd {name}in {name} INVx2_ASAP7_75t_R")
        lines.append(f"cwire{name} {name} 0 {{1e-15*wire_scale}}")
    return "\n".join(lines) + "\n"


def common(title, enable="high", included=None, code=CODE):
    """Supplies, cp_en from a tie cell (or left to the caller with ENABLE None), the bias block
    at CODE and the pump. The pump has its own supply, so power_uw is the pump's alone.
    INCLUDED replaces the sign-off header and netlist."""
    body = f"{title}\n" + (included or spice.preamble())
    # rshunt and itl1 as in the bias bench: nodes held only by leakage in the bias block and
    # the tie cells otherwise run to NaN at the cold corners' operating point. itl2 lets the
    # DC sweep with cp_en low step past 0.22 V at ss_cold.
    body += ".option method=trap rshunt=1e11 itl1=300 itl2=300\n"
    body += "vsupply vdd 0 {vdd}\n"
    body += "vdut vdut 0 {vdd}\n"
    if enable == "high":
        body += "xtie 0 vdd cpen TIEHIx1_ASAP7_75t_R\n"
    elif enable == "low":
        body += "xtie 0 vdd cpen TIELOx1_ASAP7_75t_R\n"
    body += "cwirecpen cpen 0 {1e-15*wire_scale}\n"
    body += bias_lines(code)
    body += "xcp vdut 0 up upb dn dnb cpen ibias out cp\n"
    return body


def mismatch_preamble(seed):
    """The sign-off header and a copy of the netlist with SEED's threshold shifts."""
    netlist = mismatch.mismatch_netlist(seed, MISMATCH_CELLS)
    return f".include {spice.header()}\n.include {netlist}\n"


def first_point(path, index=0):
    """Node voltages at point INDEX (the first by default) of a sweep that wrdata wrote with all
    vectors. Branch currents and the internal nodes of devices (#) and kit cells (%) are left
    out."""
    path = Path(path)
    if not path.is_file():
        raise spice.SimulationError(f"missing operating point file {path}")
    lines = path.read_text(errors="replace").splitlines()
    if len(lines) < index + 2:
        raise spice.SimulationError(f"operating point file {path} has no point {index}")
    names, values = lines[0].split(), lines[index + 1].split()
    if len(names) != len(values):
        raise spice.SimulationError(f"operating point file {path} has {len(names)} names and {len(values)} values")
    try:
        found = {name: float(value) for name, value in zip(names[1:], values[1:])
                 if name != "v-sweep" and "#" not in name and "%" not in name}
    except ValueError as error:
        raise spice.SimulationError(f"operating point file {path} has a garbled value") from error
    if not found:
        raise spice.SimulationError(f"operating point file {path} has no node voltages")
    return found


def start_guess(voltages, deck, held=()):
    """VOLTAGES of the nodes that DECK has, leaving out HELD, as a .nodeset.

    A node inside a kit cell or subcircuit is kept when DECK has its instance. The start must
    cover the drivers' inner nodes as well, or ngspice falls back to gmin stepping anyway.
    """
    instances = {line.split()[0].lower() for line in deck.splitlines() if line[:1] in "xX" and line.split()}
    tokens = set(re.findall(r"[\w.]+", deck.lower()))
    return {name: value for name, value in voltages.items() if name not in held
            and (name.split(".")[0] in instances if "." in name else name in tokens)}


def nodeset_lines(voltages, per_line=8):
    items = [f"v({name})={value:.6e}" for name, value in sorted(voltages.items())]
    return "".join(".nodeset " + " ".join(items[k:k + per_line]) + "\n" for k in range(0, len(items), per_line))


def dc_currents(modes=tuple(DC_CASES), included=None, suffix="", start=None, code=CODE):
    """Current into vctrl and dnop over the DC vctrl points for each of MODES: UP on, DN on,
    both off, and both on with cp_en low, and the node voltages of each sweep's first point.
    With START, each sweep begins from START[mode]."""
    found = {}
    vectors = ["i(vc)", "v(xcp.dnop)"]
    for mode in modes:
        active, enable = DC_CASES[mode]
        name = f"dc_{mode}{suffix}"
        body = common(f"maklink pump DC {mode}{suffix}", enable, included, code) + drivers(active, False)
        body += "vc out 0 0.35\n"
        if start is not None:
            body += nodeset_lines(start[mode])
        step = VCTRL_DC[1] - VCTRL_DC[0]
        body += f".dc vc {VCTRL_DC[0]} {VCTRL_DC[-1] + step / 2:.3f} {step:.3f}\n"
        path = spice.workdir() / f"{name}.txt"
        nodes = spice.workdir() / f"{name}_nodes.txt"
        body += ".control\nrun\n" + spice.wrdata_lines(path, vectors) + f"wrdata {nodes} all\n.endc\n.end\n"
        spice.run(name, body)
        sweep, columns = spice.read_wrdata(path, vectors)
        if len(sweep) != len(VCTRL_DC) or not np.allclose(sweep, VCTRL_DC, atol=1e-6):
            raise spice.SimulationError(f"DC sweep {name} returned points {sweep}")
        # i(vc) is positive when current flows from the pump into the source
        found[mode] = {"into_vctrl": columns["i(vc)"], "dnop": columns["v(xcp.dnop)"], "start": first_point(nodes),
                       "at": {vctrl: first_point(nodes, VCTRL_DC.index(vctrl)) for vctrl in VCTRL_CHARGE}}
    return found


def timing_run(vctrl, mode, rest):
    """UP or DN alone, pulsed through kit inverters into the filter. REST is a DC state with
    both halves off, as a start."""
    name = f"tran_{mode}_{tag(vctrl)}"
    body = common(f"maklink pump {mode} timing at {vctrl} V") + drivers([mode], True)
    body += "vmeas out vctrl 0\n" + filter_lines(vctrl)
    body += nodeset_lines(start_guess(rest, body, held=("out",)))
    body += f".tran {MAX_STEP:.3e} {TIMING_STOP:.6e} 0 {MAX_STEP:.3e}\n"
    path = spice.workdir() / f"{name}.txt"
    vectors = ["i(vmeas)", f"v({mode})"]
    body += ".control\nrun\n" + spice.wrdata_lines(path, vectors) + ".endc\n.end\n"
    spice.run(name, body)
    return spice.read_wrdata(path, vectors)


def clock_source(name, node):
    width = PERIOD / 2 - EDGE
    return (
        f"v{name} {node} 0 pulse({{vdd}} 0 {FIRST_PULSE:.6e} {EDGE:.3e} {EDGE:.3e} {width:.6e} {PERIOD:.6e})\n"
    )


def breakpoints(windows, spacing):
    """The grid source with a corner every SPACING inside each of WINDOWS (begin, end)."""
    corners = []
    for begin, end in windows:
        count = int(round((end - begin) / spacing))
        corners += [begin + k * spacing for k in range(count + 1)]
    return spice.breakpoint_source(corners) + "\n"


def charge_run(vctrl, code, rest):
    """The transistor PFD with aligned ref and fb edges drives the pump at CODE into the
    filter. REST is a DC state of the pump and bias with both halves off, as a start."""
    name = f"charge_{code_tag(code)}{tag(vctrl)}"
    body = common(f"maklink pump behind the PFD at {vctrl} V, code {code}", code=code)
    body += clock_source("ref", "refin") + clock_source("fb", "fbin")
    body += "xrefdrive 0 vdd refin ref INVx1_ASAP7_75t_R\n"
    body += "xfbdrive 0 vdd fbin fb INVx1_ASAP7_75t_R\n"
    body += "cwireref ref 0 {1e-15*wire_scale}\ncwirefb fb 0 {1e-15*wire_scale}\n"
    body += "xpfd vdd 0 ref fb up upb dn dnb pfd\n"
    # Without a start for the latches the operating point fails at ss_cold (gmin and source
    # stepping both give up on the reset gate), so the PFD starts from its reset state.
    vdd = spice.corner()["vdd"]
    levels = [f"v(xpfd.{node})={vdd}" for node in PFD_HIGH] + [f"v(xpfd.{node})=0" for node in PFD_LOW]
    body += ".ic " + " ".join(levels) + "\n"
    for line in LINES:
        body += f"cwire{line} {line} 0 {{1e-15*wire_scale}}\n"
    body += "vmeas out vctrl 0\n" + filter_lines(vctrl)
    # a start for the pump and bias saves the gmin stepping, about half of the deck's time
    body += nodeset_lines(start_guess(rest, body, held=("out", "up", "upb", "dn", "dnb")))
    stop = FIRST_PULSE + (CHARGE_CYCLES - 0.5) * PERIOD + 50e-12
    pairs = [FIRST_PULSE + k * PERIOD for k in range(CHARGE_CYCLES)]
    body += breakpoints([(edge - CHARGE_BEFORE, edge + CHARGE_AFTER) for edge in pairs], CHARGE_STEP)
    body += f".option chgtol={CHARGE_TOLERANCE:.0e}\n"
    body += f".tran {MAX_STEP:.3e} {stop:.6e} 0 {CHARGE_COARSE:.3e}\n"
    path = spice.workdir() / f"{name}.txt"
    vectors = ["i(vmeas)", "v(up)", "v(dn)", "v(xcp.bp)", "i(vdut)"]
    body += ".control\nrun\n" + spice.wrdata_lines(path, vectors) + ".endc\n.end\n"
    spice.run(name, body)
    return spice.read_wrdata(path, vectors)


def enable_run(vctrl, code):
    """cp_en rises through a kit inverter with the bias block at CODE already running."""
    name = "enable" if code == CODE else f"enable_c{code}"
    body = common(f"maklink pump enable, code {code}", enable=None, code=code)
    body += (
        f"vcpenin cpenin 0 pulse({{vdd}} 0 {ENABLE_AT:.4e} {EDGE:.3e} {EDGE:.3e} 1 2)\n"
        "xcpendrive 0 vdd cpenin cpen INVx2_ASAP7_75t_R\n"
    )
    body += drivers([], False)
    body += "vmeas out vctrl 0\n" + filter_lines(vctrl)
    body += breakpoints([(ENABLE_AT - 1e-9, ENABLE_AT + ENABLE_FINE)], ENABLE_STEP)
    body += f".tran {ENABLE_STEP:.3e} {ENABLE_STOP:.4e} 0 {ENABLE_COARSE:.3e}\n"
    path = spice.workdir() / f"{name}.txt"
    vectors = ["v(cpen)", "v(xcp.nbias)", "v(xcp.bp)"]
    body += ".control\nrun\n" + spice.wrdata_lines(path, vectors) + ".endc\n.end\n"
    spice.run(name, body)
    return spice.read_wrdata(path, vectors)


def driver_nodes(voltages):
    """The node voltages of the four line drivers, their inputs and outputs."""
    return {name: value for name, value in voltages.items()
            if name.startswith("xdrive") or name.removesuffix("in") in LINES}


def step_run(vctrl, code, rest):
    """vctrl steps by STEP_SIZE towards mid-window, with the pump enabled and both halves off.
    vctrl comes from a source here, because the filter would hold it still."""
    name = f"replica_c{code}_{tag(vctrl)}"
    target = vctrl + (STEP_SIZE if vctrl < 0.35 else -STEP_SIZE)
    body = common(f"maklink pump replica loop step at {vctrl} V, code {code}", code=code)
    body += drivers([], False)
    body += f"vc out 0 pwl(0 {vctrl} {STEP_AT:.4e} {vctrl} {STEP_AT + EDGE:.4e} {target:.4f})\n"
    body += nodeset_lines(start_guess(rest, body, held=("out",)))
    body += f".tran {STEP_MAX:.3e} {STEP_STOP:.4e} 0 {STEP_MAX:.3e}\n"
    path = spice.workdir() / f"{name}.txt"
    vectors = ["v(out)", "v(xcp.bp2)", "v(xcp.bp)"]
    body += ".control\nrun\n" + spice.wrdata_lines(path, vectors) + ".endc\n.end\n"
    spice.run(name, body)
    return spice.read_wrdata(path, vectors)


def timing_window():
    return FIRST_PULSE - 0.25e-9, TIMING_STOP


def delays(time, line, current, level, vdd):
    """Turn-on and turn-off delay of CURRENT after its LINE."""
    begin, end = timing_window()
    rise = waveform.crossings(time, line, vdd / 2, "rise")
    fall = waveform.crossings(time, line, vdd / 2, "fall")
    on = waveform.crossings(time, current, level, "rise")
    off = waveform.crossings(time, current, level, "fall")
    pick = lambda edges: edges[(edges > begin) & (edges < end)]
    rise, fall, on, off = pick(rise), pick(fall), pick(on), pick(off)
    if not (rise.size == fall.size == on.size == off.size == 1):
        raise waveform.MeasurementError(
            f"expected one edge each between {begin:.4g} and {end:.4g} s, found {rise.size} {fall.size} {on.size} {off.size}"
        )
    return on[0] - rise[0], off[0] - fall[0]


def one_pulse(time, value, level, begin, end, what):
    rise = waveform.crossings(time, value, level, "rise")
    fall = waveform.crossings(time, value, level, "fall")
    rise = rise[(rise > begin) & (rise < end)]
    if rise.size != 1:
        raise waveform.MeasurementError(f"{what}: {rise.size} rising edges between {begin:.4g} and {end:.4g} s")
    fall = fall[(fall > rise[0]) & (fall < end)]
    if fall.size == 0:
        raise waveform.MeasurementError(f"{what}: no falling edge after {rise[0]:.4g} s")
    return rise[0], fall[0]


def current_mismatch(sink, source):
    """UP minus DN current over their mean at each DC point."""
    sink = np.asarray(sink, dtype=float)
    source = np.asarray(source, dtype=float)
    if sink.shape != source.shape or sink.size == 0:
        raise waveform.MeasurementError("UP and DN currents must be sweeps of one length")
    if np.any(sink <= 0) or np.any(source <= 0):
        raise waveform.MeasurementError("UP must sink from vctrl and DN must source into it")
    return (sink - source) / ((sink + source) / 2)


def largest(values):
    """The value of largest magnitude, with its sign."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise waveform.MeasurementError(f"no largest value in {values}")
    return float(values[np.argmax(np.abs(values))])


def seed_spread(ratios):
    """Standard deviation of the mismatch over the seeds at each DC point, the largest of them."""
    ratios = np.asarray(ratios, dtype=float)
    if ratios.ndim != 2 or ratios.shape[0] < 2:
        raise waveform.MeasurementError("a spread needs two or more seeds of one sweep each")
    return float(np.max(np.std(ratios, axis=0, ddof=1)))


def replica_step(time, vctrl, bp2):
    """Name, unit and value of each figure of the step: the offset of bp2 from vctrl before it,
    the share of the vctrl step that bp2 takes, its overshoot past its final value, and the time
    from the step until it stays within STEP_BAND times the vctrl step of that final value."""
    ahead = STEP_AT - EDGE
    before = np.interp(ahead, time, vctrl)
    moved = float(vctrl[-1]) - before
    if abs(moved) < STEP_SIZE / 2:
        raise charge.MeasurementError(f"vctrl moved by {moved * 1e3:.3g} mV, not by a step")
    start = float(np.interp(ahead, time, bp2))
    yield "offset", "mv", (start - before) * 1e3
    final = charge.final_value(time, bp2, STEP_SPAN, STEP_BAND * abs(moved))
    yield "follow", "pct", (final - start) / moved * 100
    yield "overshoot", "pct", charge.overshoot(time, bp2, STEP_AT, start, final) * 100
    yield "settle", "ns", charge.settle_time(time, bp2, STEP_AT, final, STEP_BAND * abs(moved)) * 1e9


def mismatch_run(start):
    """UP and DN DC sweeps for each seed, from the nominal sweeps' first points START. Prints
    each seed's worst mismatch over vctrl and returns the mismatch sweeps and the seeds that
    could not be measured."""
    ratios = []
    failed = []
    for seed in SEEDS:
        try:
            dc = dc_currents(("up", "dn"), mismatch_preamble(seed), f"_seed{seed}", start)
            ratio = current_mismatch(-dc["up"]["into_vctrl"], dc["dn"]["into_vctrl"])
        except (spice.SimulationError, waveform.MeasurementError) as error:
            failed.append(f"mismatch_seed{seed}_pct not measured: {error}")
            continue
        spice.figure(f"mismatch_seed{seed}_pct", largest(ratio) * 100)
        ratios.append(ratio)
    return ratios, failed


def main():
    cond = spice.corner()
    vdd = cond["vdd"]

    # DC match
    dc = dc_currents()
    sink = -dc["up"]["into_vctrl"]
    source = dc["dn"]["into_vctrl"]
    leak = dc["off"]["into_vctrl"]
    at = {vctrl: VCTRL_DC.index(vctrl) for vctrl in VCTRL_DC}
    for vctrl in VCTRL_REPORT:
        spice.figure(f"i_up_{tag(vctrl)}_ua", sink[at[vctrl]] * 1e6)
        spice.figure(f"i_dn_{tag(vctrl)}_ua", source[at[vctrl]] * 1e6)
    nominal = current_mismatch(sink, source)
    spice.figure("nominal_mismatch_pct", abs(largest(nominal)) * 100)
    for vctrl in (0.2, 0.5):
        spice.figure(f"dnop_minus_vctrl_{tag(vctrl)}_mv", (dc["dn"]["dnop"][at[vctrl]] - vctrl) * 1e3)
    spice.figure("leak_na", float(np.max(np.abs(leak))) * 1e9)
    spice.figure("i_disabled_na", float(np.max(np.abs(dc["disabled"]["into_vctrl"]))) * 1e9)

    # Turn-on and turn-off timing, UP minus DN
    on_skews, off_skews, deltas = [], [], []
    for vctrl in VCTRL_TRAN:
        k = at[vctrl]
        time, up = timing_run(vctrl, "up", dc["off"]["start"])
        on_up, off_up = delays(time, up["v(up)"], -up["i(vmeas)"], sink[k] / 2, vdd)
        time, dn = timing_run(vctrl, "dn", dc["off"]["start"])
        on_dn, off_dn = delays(time, dn["v(dn)"], dn["i(vmeas)"], source[k] / 2, vdd)
        on_skews.append(on_up - on_dn)
        off_skews.append(off_up - off_dn)
        deltas.append((off_up - on_up) - (off_dn - on_dn))
        spice.figure(f"t_on_up_{tag(vctrl)}_ps", on_up * 1e12)
        spice.figure(f"t_off_up_{tag(vctrl)}_ps", off_up * 1e12)
        spice.figure(f"t_on_dn_{tag(vctrl)}_ps", on_dn * 1e12)
        spice.figure(f"t_off_dn_{tag(vctrl)}_ps", off_dn * 1e12)
        spice.figure(f"on_delay_up_minus_dn_{tag(vctrl)}_ps", on_skews[-1] * 1e12)
        spice.figure(f"off_delay_up_minus_dn_{tag(vctrl)}_ps", off_skews[-1] * 1e12)
        spice.figure(f"delta_up_minus_dn_{tag(vctrl)}_ps", deltas[-1] * 1e12)
    spice.figure("on_delay_up_minus_dn_ps", largest(on_skews) * 1e12)
    spice.figure("off_delay_up_minus_dn_ps", largest(off_skews) * 1e12)
    spice.figure("delta_up_minus_dn_ps", largest(deltas) * 1e12)

    # DC pump current at the end codes. The sweeps with a half on start from the code's own
    # state with both off and the drivers of the reset code's sweeps.
    starts = {CODE: {"at": dc["off"]["at"]}}
    icp = {CODE: (sink + source) / 2}
    for code in END_CODES:
        off = dc_currents(("off",), suffix=f"_c{code}", code=code)["off"]
        guess = {mode: off["start"] | driver_nodes(dc[mode]["start"]) for mode in ("up", "dn")}
        ends = dc_currents(("up", "dn"), suffix=f"_c{code}", start=guess, code=code)
        starts[code] = {"at": off["at"]}
        up_end, dn_end = -ends["up"]["into_vctrl"], ends["dn"]["into_vctrl"]
        icp[code] = (up_end + dn_end) / 2
        for vctrl in VCTRL_CHARGE:
            spice.figure(f"i_up_c{code}_{tag(vctrl)}_ua", up_end[at[vctrl]] * 1e6)
            spice.figure(f"i_dn_c{code}_{tag(vctrl)}_ua", dn_end[at[vctrl]] * 1e6)

    # Net charge a cycle behind the PFD, against the DC pump current
    start = FIRST_PULSE + (CHARGE_CYCLES - CHARGE_MEASURED - 0.5) * PERIOD
    per_ps = []
    for code in (CODE,) + END_CODES:
        name = code_tag(code)
        for vctrl in VCTRL_CHARGE:
            time, run = charge_run(vctrl, code, starts[code]["at"][vctrl])
            charges = charge.cycle_charges(time, run["i(vmeas)"], start, PERIOD, CHARGE_MEASURED)
            net = float(np.mean(charges))
            net_ps = net / icp[code][at[vctrl]] * 1e12
            spice.figure(f"net_charge_{name}{tag(vctrl)}_fc", net * 1e15)
            spice.figure(f"net_charge_{name}{tag(vctrl)}_ps", net_ps)
            per_ps.append(net_ps)

            # overlap and bp disturbance in the last cycle
            begin = start + (CHARGE_MEASURED - 1) * PERIOD
            up_rise, up_fall = one_pulse(time, run["v(up)"], vdd / 2, begin, begin + PERIOD, "up")
            dn_rise, dn_fall = one_pulse(time, run["v(dn)"], vdd / 2, begin, begin + PERIOD, "dn")
            spice.figure(f"t_on_{name}{tag(vctrl)}_ps", ((up_fall - up_rise) + (dn_fall - dn_rise)) / 2 * 1e12)
            bp = run["v(xcp.bp)"]
            before = np.interp(dn_rise, time, bp)
            during = (time >= dn_rise) & (time <= dn_fall)
            if not np.any(during):
                raise waveform.MeasurementError("no bp sample inside the DN pulse")
            spice.figure(f"bp_step_{name}{tag(vctrl)}_mv", (np.max(np.abs(bp[during] - before))) * 1e3)
            if code == CODE and vctrl == VCTRL_CHARGE[0]:
                power = waveform.average_power(time, run["i(vdut)"], vdd, start, start + CHARGE_MEASURED * PERIOD)
    for value in per_ps:
        spice.figure("net_charge_ps", value)
    spice.figure("power_uw", power * 1e6)

    # Tail and DN bias after cp_en. Each node is judged on its own, so one that never settles
    # still leaves the other's figure printed before the bench fails.
    failed = []
    for code in (CODE,) + END_CODES:
        time, run = enable_run(0.35, code)
        edges = waveform.crossings(time, run["v(cpen)"], vdd / 2, "rise")
        if edges.size != 1:
            raise waveform.MeasurementError(f"expected one rising edge on cp_en, found {edges.size}")
        for node in ("nbias", "bp"):
            wave = run[f"v(xcp.{node})"]
            label = f"{node}_{code_tag(code)}"
            try:
                final = charge.final_value(time, wave, SETTLE_SPAN, SETTLE_BAND / 2)
                settle = charge.settle_time(time, wave, edges[0], final, SETTLE_BAND)
            except charge.MeasurementError as error:
                failed.append(f"{label}settle_ns not measured: {error}")
                continue
            spice.figure(f"{label}mv", final * 1e3)
            spice.figure(f"{label}settle_ns", settle * 1e9)

    # Replica loop step at each code
    for code in (CODE,) + END_CODES:
        for vctrl in VCTRL_CHARGE:
            label = f"c{code}_{tag(vctrl)}"
            time, run = step_run(vctrl, code, starts[code]["at"][vctrl])
            try:
                for key, unit, value in replica_step(time, run["v(out)"], run["v(xcp.bp2)"]):
                    spice.figure(f"replica_{key}_{label}_{unit}", value)
            except charge.MeasurementError as error:
                failed.append(f"replica step {label} not fully measured: {error}")

    # Mismatch run. mismatch_pct is the worst of every seed, so one seed that fails leaves it
    # out. Each seed's sweeps start from the nominal operating point, because from scratch
    # ngspice needs gmin stepping and 2300 to 2900 iterations for each one.
    ratios, seed_failures = mismatch_run({mode: dc[mode]["start"] for mode in ("up", "dn")})
    failed += seed_failures
    if not seed_failures:
        spice.figure("mismatch_pct", max(abs(largest(ratio)) for ratio in ratios) * 100)
        spice.figure("mismatch_sigma_pct", seed_spread(ratios) * 100)
    if failed:
        raise charge.MeasurementError("; ".join(failed))


if __name__ == "__main__":
    try:
        main()
    finally:
        spice.cpu_figure()
