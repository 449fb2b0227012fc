"""VCO bench: band edges, overlap, mid-vctrl reach, gain over the window, power, duty and supply pushing."""

import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np  # noqa: E402

from maklink import charge, jitter, pushing, spice, waveform  # noqa: E402

BANDS = range(16)
WINDOW = (0.2, 0.5)
MID = 0.35
REACH_BANDS = (0, 15)
TARGET_GHZ = 4.5

# three quarters of the smallest step that lost the time step before the regulator (ff_cold)
STEP = 1.5e-12
SWEEP_SAVED = ["v(out)", "v(vring)", "i(vdd_source)"]
LOOP_SAVED = ["v(out)", "v(outb)", "v(vring)"]
POLL_SECONDS = 0.05
WORKERS = 2

# Solver settings, tried in turn. Without the shunts of the first, the transient lost the operating
# point of loop decks even from an exact .nodeset (tt, ss_cold, ff_cold). 1 GOhm on the reference
# filter's node takes 0.7 mV off vref through the filter's 2.5 MOhm, though, and 1 mV of vring
# is 19 MHz, so the transient holds vref at the reference's own level in its operating point.
# From there the filter's 5 us drifts it by about 1 uV in a run.
OPTIONS = ["klu gmin=1e-10 rshunt=1e9 itl1=500", *spice.SOLVER_OPTIONS]

# A run stops once two windows of whole periods in a row agree within a tolerance after the
# release, and is measured over both. With 1.5 ps steps two-period windows scatter by about 1e-4
# from the time grid alone. The divider loads alternate periods of out differently, so every
# window holds an even number of periods.
SETTLING = (2, 2e-4)
LONGEST = 8e-9

# Runs that are compared with each other are read over the same periods, counted from the same
# rise, so that the divider's load pattern is the same in each. The slack lets the settled spans
# of two runs start a window apart.
COMPARED_PERIODS = 8
COMPARED_SLACK = 2

# The kick holds b1 below vring (0.37 V at the least, ff_hot at vctrl 0.5 V). Held at vdd, it drove
# current back into the rail, which vreg can't sink. The operating point then put vring up to
# 26 mV high and charged the reference filter for that level, which the ring did not settle out
# of within its run (the frequency read 4 % high at ff_cold, band 1, 0.5 V).
HELD_HIGH = 0.35

# With b1 held under vring, the solver finds the operating point at tt only. With b1 at vdd it
# finds it everywhere, because the rail is then pumped above its regulated level and vreg's loop
# is open. So a DC sweep walks the hold on b1 down from vdd to HELD_HIGH, each point starting
# from the last, and the transient starts from the end of that sweep through a .nodeset of every
# node.
CONTINUATION_STEP = 0.01

# supply pushing
STEP_AT = 0.2e-9
STEP_EDGE = 20e-12
STEP_SPAN = (2e-9, 10e-9)


def ties(band):
    return "\n".join(
        f"Xtie{bit} vss vdd_bench band{bit} " + ("TIEHIx1_ASAP7_75t_R" if band >> bit & 1 else "TIELOx1_ASAP7_75t_R")
        for bit in range(4)
    )


def supply_source(vdd, supply=None, step=None):
    """vdd of the VCO and vreg: the corner's supply, a fixed SUPPLY, or a step by the share STEP
    at STEP_AT."""
    if step is not None:
        high = vdd * (1 + step)
        return (f"vdd_source vdd 0 dc {vdd:.5f} pwl(0 {vdd:.5f} {STEP_AT:.4e} {vdd:.5f} "
                f"{STEP_AT + STEP_EDGE:.4e} {high:.5f})")
    return "vdd_source vdd 0 " + ("{vdd}" if supply is None else f"{supply:.5f}")


def deck(title, band, vctrl, vdd, stop, saved, options, loop=False, supply=None, step=None):
    """vreg and the VCO as in the loop, with the ring held for its kick in the operating point.
    LOOP puts the loop's loads on out and outb, on the VCO's supply; otherwise each output
    drives an INVx2 input on the bench's supply."""
    if loop:
        loads = """* next stages as in the loop
Xtie_high vss vdd_bench high TIEHIx1_ASAP7_75t_R
Xtie_low vss vdd_bench low TIELOx1_ASAP7_75t_R
Xdiv vdd vss out low high cnt_clk fb div
Xdcc vdd vss outb high clk_out dcc_out dcc
Xoutbuf vdd vss dcc_out clk_out outbuf
Cwire_dcc_out dcc_out vss {1e-15*wire_scale}
Cwire_clk_out clk_out vss {1e-15*wire_scale}
Cpin clk_out vss 50f"""
        # The corrector's integrator is held at mid-range, as in lock, not at the rail that its
        # first stage's gain gives it in an operating point. The divider's first stage is held
        # low, because with out standing still its dynamic nodes left the continuation without a
        # solution at ss_hot.
        preset = " " + " ".join(f"v(xdcc.{node})={vdd / 2:.4f}"
                                for node in ("trim", "first", "zero", "average_true", "average_bar"))
        preset += " v(xdiv.half)=0"
    else:
        loads = """* next stages
Xload_out vss vdd_bench out load_out INVx2_ASAP7_75t_R
Xload_outb vss vdd_bench outb load_outb INVx2_ASAP7_75t_R"""
        preset = ""
    return f"""maklink vco {title}
{spice.preamble()}
{supply_source(vdd, supply, step)}
vbench_source vdd_bench 0 {{vdd}}
vss_source vss 0 0
vctrl_source vctrl 0 {vctrl:.5f}

{ties(band)}
Xtie_start vss vdd_bench start TIELOx1_ASAP7_75t_R
Xtie_en vss vdd_bench ring_en TIEHIx1_ASAP7_75t_R

Xvreg vdd vss vctrl ring_en start vring vreg
Xvco vdd vss vring band0 band1 band2 band3 out outb start vco
Cwire_vring vring vss {{3e-15*wire_scale}}

{loads}
Cwire_out out vss {{1e-15*wire_scale}}
Cwire_outb outb vss {{1e-15*wire_scale}}

* ring held for its kick
.ic v(xvco.a1)=0 v(xvco.b1)={HELD_HIGH}{preset}
{spice.regulator_nodeset("xvreg", "vring", vdd)}

.option method=trap {options}
.save {" ".join(saved)}
.tran {STEP:.3g} {stop:.6e}
.end
"""


def held_nodes(body):
    """Node and value of each hold on the .ic line of a deck."""
    line = re.search(r"^\.ic (.+)$", body, re.MULTILINE)
    if not line:
        raise spice.SimulationError("the deck has no .ic line")
    return dict(re.findall(r"v\((\S+?)\)=(\S+)", line.group(1)))


def continuation_deck(body, vdd, record):
    """BODY as a DC sweep of the hold on b1 from vdd (or just under) down to HELD_HIGH, every hold
    of its .ic line a source, which writes every node at each point to the ASCII raw file RECORD."""
    holds = held_nodes(body)
    if "xvco.b1" not in holds:
        raise spice.SimulationError("the deck does not hold b1")
    steps = math.floor((vdd - HELD_HIGH) / CONTINUATION_STEP + 1e-9)
    top = HELD_HIGH + steps * CONTINUATION_STEP
    sources = "\n".join(f"vhold_{node.replace('.', '_')} {node} 0 {f'{top:.4f}' if node == 'xvco.b1' else value}"
                        for node, value in holds.items())
    body = re.sub(r"^\.ic .+$", sources, body, count=1, flags=re.MULTILINE)
    body = re.sub(r"^\.save .+$\n", "", body, count=1, flags=re.MULTILINE)
    sweep = (f".control\ndc vhold_xvco_b1 {top:.4f} {HELD_HIGH} -{CONTINUATION_STEP}\n"
             f"set filetype=ascii\nwrite {record} all\n.endc")
    return re.sub(r"^\.tran .+$", sweep, body, count=1, flags=re.MULTILINE)


def last_point(path):
    """Node voltages at the last point of an ASCII raw file of a DC sweep, internal device nodes
    left out."""
    text = Path(path).read_text(errors="replace") if Path(path).is_file() else ""
    head, _, values = text.partition("\nValues:\n")
    listed = re.findall(r"^\t\d+\t(\S+)\t\S+$", head.partition("\nVariables:\n")[2], re.MULTILINE)
    count = re.search(r"^No\. Points:\s*(\d+)", head, re.MULTILINE)
    numbers = values.split()
    if not listed or not count or len(numbers) != int(count.group(1)) * (len(listed) + 1):
        raise spice.SimulationError(f"{path} is missing, short or garbled")
    try:
        values = np.array(numbers, dtype=float).reshape(int(count.group(1)), len(listed) + 1)
    except ValueError as error:
        raise spice.SimulationError(f"{path} has a garbled value") from error
    if not np.all(np.isfinite(values)):
        raise spice.SimulationError(f"{path} has non-finite values")
    last = values[-1, 1:]
    nodes = {}
    for name, value in zip(listed, last):
        node = re.fullmatch(r"v\(([^#()]+)\)", name)
        if node and node.group(1) != "v-sweep":
            nodes[node.group(1)] = float(value)
    return nodes, float(last[0])


def with_operating_point(body, nodes):
    """BODY with a .nodeset of NODES in place of its own, save the held nodes and the sources'
    nets, and vref held at the reference's level."""
    held = held_nodes(body)
    body = re.sub(r"^\.nodeset .+\n", "", body, flags=re.MULTILINE)
    fixed = {"vdd", "vdd_bench", "vss", "vctrl"}
    guesses = " ".join(f"v({node})={value:.6g}" for node, value in nodes.items()
                       if node not in held and node not in fixed and node != "xvreg.vref")
    body = re.sub(r"^\.option ", f".nodeset {guesses}\n.option ", body, count=1, flags=re.MULTILINE)
    if "xvreg.refraw" in nodes:
        body = re.sub(r"^(\.ic .+)$", rf"\1 v(xvreg.vref)={nodes['xvreg.refraw']:.6g}", body, count=1,
                      flags=re.MULTILINE)
    return body


def solved(name, body, saved, cut, folder, first=0, start=None):
    """run_cut of BODY(options) from the operating point that the DC continuation of START(options)
    (BODY's own if None) found, with the settings of OPTIONS from FIRST on until one solves both.
    Returns the time, columns, cut time and the index of the settings."""
    vdd = spice.corner()["vdd"]
    errors = []
    for index in range(first, len(OPTIONS)):
        options = OPTIONS[index]
        run_name = name if index == first else f"{name}_solver{index}"
        try:
            record = Path(folder) / f"{run_name}_op.raw"
            record.unlink(missing_ok=True)
            spice.run(f"{run_name}_op", continuation_deck((start or body)(options), vdd, record.name), folder)
            nodes, end = last_point(record)
            record.unlink()
            if abs(end - HELD_HIGH) > 1e-6:
                raise spice.SimulationError(f"the continuation stopped at b1 = {end:.4f} V")
            time, columns, at = spice.run_cut(run_name, with_operating_point(body(options), nodes), saved, cut,
                                              folder, poll_seconds=POLL_SECONDS)
        except spice.SimulationError as error:
            if isinstance(error, spice.TimestepLost) and error.at > 0:
                raise
            errors.append(f"[{options or 'defaults'}] {str(error).splitlines()[0]}")
            continue
        if errors:
            spice.say(f"{name}: operating point solved with {options or 'the default settings'}, after "
                      + "; ".join(errors))
        return time, columns, at, index
    raise spice.SimulationError(f"{name}: no solver settings solved the operating point: " + "; ".join(errors))


def window_frequencies(rises, periods):
    """Frequency over each window of PERIODS whole periods from the second rise on; the first
    period after the kick is left out."""
    edges = np.asarray(rises, dtype=float)[1:]
    count = max((edges.size - 1) // periods, 0)
    bounds = edges[: count * periods + 1: periods]
    return periods / np.diff(bounds), bounds


def settled_span(rises, periods, tolerance):
    """First and last rise of the first two windows in a row whose frequencies agree within
    TOLERANCE, or None before that."""
    frequencies, bounds = window_frequencies(rises, periods)
    for index in range(1, frequencies.size):
        if abs(frequencies[index] - frequencies[index - 1]) <= tolerance * frequencies[index]:
            return float(bounds[index - 1]), float(bounds[index + 1])
    return None


def settled_cut(vdd, settling):
    """A cut for run_cut: the first time point at or after the settled span of out."""
    def cut(time, columns):
        span = settled_span(waveform.crossings(time, columns["v(out)"], vdd / 2, "rise"), *settling)
        if span is None:
            return None
        return float(time[min(np.searchsorted(time, span[1]), time.size - 1)])
    return cut


def compared_cut(vdd):
    """A cut for run_cut: COMPARED_PERIODS and COMPARED_SLACK periods after the settled span of
    out begins."""
    def cut(time, columns):
        rises = waveform.crossings(time, columns["v(out)"], vdd / 2, "rise")
        span = settled_span(rises, *SETTLING)
        if span is None:
            return None
        last = int(np.searchsorted(rises, span[0])) + COMPARED_PERIODS + COMPARED_SLACK
        if rises.size <= last:
            return None
        return float(time[min(np.searchsorted(time, rises[last]), time.size - 1)])
    return cut


def compared_run(name, body, saved, vdd, folder, first=0, start=None):
    """A run for comparison with others, from the operating point of START if given. Returns the
    time, columns and the first rise of its settled span, and the solver settings."""
    time, columns, at, index = solved(name, body, saved, compared_cut(vdd), folder, first, start)
    span = settled_span(waveform.crossings(time, columns["v(out)"], vdd / 2, "rise"), *SETTLING)
    if at is None or span is None:
        raise spice.SimulationError(f"{name}: out did not settle and run its compared periods by "
                                    f"{time[-1] * 1e9:.3f} ns")
    return (time, columns, span[0]), index


def matched(run, jobs, first=0):
    """RUN(job, first) for each of JOBS, two at a time, where FIRST is the first solver settings
    to try and each returns (result, settings). The runs that solved with earlier settings than
    another run again with the latest, until all share one, so that the shunts of a fallback set
    do not show up in a difference. Returns the results in order and the settings."""
    with ThreadPoolExecutor(max_workers=spice.pool_size(WORKERS)) as pool:
        done = list(pool.map(lambda job: run(job, first), jobs))
        while len({index for _, index in done}) > 1:
            settings = max(index for _, index in done)
            spice.say(f"runs {jobs} run again with solver settings {settings}, which one of them needed")
            done = list(pool.map(lambda pair: pair[1] if pair[1][1] == settings else run(pair[0], settings),
                                 zip(jobs, done)))
    return [result for result, _ in done], done[0][1]


def settled_run(name, body, saved, vdd, folder):
    """A run cut once out has settled. Returns the time, columns and settled span."""
    time, columns, at, _ = solved(name, body, saved, settled_cut(vdd, SETTLING), folder)
    span = settled_span(waveform.crossings(time, columns["v(out)"], vdd / 2, "rise"), *SETTLING)
    if at is None or span is None:
        raise spice.SimulationError(f"{name}: out did not settle within {SETTLING[1]:.0e} by "
                                    f"{time[-1] * 1e9:.3f} ns")
    return time, columns, span


def sweep_point(band, vctrl, vdd, folder):
    """Frequency, power of vreg and the VCO, duty and vring at one point, once settled."""
    name = f"vco_band{band}_{vctrl:.2f}".replace(".", "p")
    title = f"band {band} at {vctrl:.2f} V"
    time, columns, (start, stop) = settled_run(
        name, lambda options: deck(title, band, vctrl, vdd, LONGEST, SWEEP_SAVED, options), SWEEP_SAVED, vdd, folder)
    out = columns["v(out)"]
    rises = waveform.crossings(time, out, vdd / 2, "rise")
    periods = int(np.sum((rises > start) & (rises <= stop)))
    frequency = periods / (stop - start)
    duty = waveform.duty(time, out, vdd / 2, start=start, cycles=periods)
    power = waveform.average_power(time, columns["i(vdd_source)"], vdd, start, stop)
    vring = charge.mean_level(time, columns["v(vring)"], start, stop)
    return band, vctrl, frequency, power, duty, vring


def sweep(jobs, vdd, folder):
    """sweep_point at each (band, vctrl) of JOBS, two at a time, in order."""
    with ThreadPoolExecutor(max_workers=spice.pool_size(WORKERS)) as pool:
        return list(pool.map(lambda job: sweep_point(*job, vdd, folder), jobs))


def loop_point(band, vctrl, vdd, folder):
    """Frequency, duty of out and outb and vring with the loop's loads, once settled."""
    title = f"duty band {band} at {vctrl:.4f} V"
    time, columns, (start, stop) = settled_run(
        f"vco_duty_band{band}", lambda options: deck(title, band, vctrl, vdd, LONGEST, LOOP_SAVED, options, True),
        LOOP_SAVED, vdd, folder)
    return measure_loop(time, columns, vdd, start, stop)


def measure_loop(time, columns, vdd, start, stop):
    rises = waveform.crossings(time, columns["v(out)"], vdd / 2, "rise")
    periods = int(np.sum((rises > start) & (rises <= stop)))
    return {
        "frequency": periods / (stop - start),
        "out": waveform.duty(time, columns["v(out)"], vdd / 2, start=start, cycles=periods),
        "outb": waveform.duty(time, columns["v(outb)"], vdd / 2, start=start),
        "vring": charge.mean_level(time, columns["v(vring)"], start, stop),
    }


def long_run(band, vctrl, vdd, folder, step=None, first=0):
    """The loop's loads over the whole pushing window, with or without the step on vdd. Both
    start from the continuation of the deck without the step."""
    tag = "_step" if step else "_reference"
    title = f"pushing band {band} at {vctrl:.4f} V{' with a 1 % step' if step else ''}"
    stop = STEP_AT + STEP_SPAN[1] + 2 / (TARGET_GHZ * 1e9)
    time, columns, _, index = solved(
        f"vco_push_band{band}{tag}",
        lambda options: deck(title, band, vctrl, vdd, stop, LOOP_SAVED, options, True, step=step),
        LOOP_SAVED, lambda time, columns: None, folder, first,
        lambda options: deck(title, band, vctrl, vdd, stop, LOOP_SAVED, options, True))
    if time[-1] < stop - STEP:
        raise spice.SimulationError(f"pushing run{tag.replace('_', ' ')} ended at {time[-1] * 1e9:.3f} ns")
    return (time, columns), index


def falling(band_curve):
    vctrls = sorted(band_curve)
    return len(vctrls) >= 2 and all(band_curve[a] > band_curve[b] for a, b in zip(vctrls, vctrls[1:]))


def target_vctrl(band_curve, target=TARGET_GHZ):
    """vctrl at which a band's points (vctrl in V to GHz) reach TARGET by linear interpolation,
    or None if the band does not reach it between its end points."""
    if not falling(band_curve):
        raise spice.SimulationError(f"band points {band_curve} do not fall with vctrl")
    vctrls = sorted(band_curve)
    frequencies = np.array([band_curve[vctrl] for vctrl in vctrls])
    if not frequencies[-1] <= target <= frequencies[0]:
        return None
    return float(np.interp(target, frequencies[::-1], vctrls[::-1]))


def points(band):
    return WINDOW + ((MID,) if band in REACH_BANDS else ())


def overlap_pct(low, high):
    """Overlap of two tuning ranges as a share of the smaller span; negative for a gap."""
    shared = min(high[0], high[1]) - max(low[0], low[1])
    return 100 * shared / min(high[0] - low[0], high[1] - low[1])


def static_run(band, vctrl, vdd, folder, supply, tag, first=0):
    title = f"pushing band {band} at {vctrl:.4f} V, vdd at {supply * 1e3:.1f} mV"
    return compared_run(f"vco_push_band{band}{tag}",
                     lambda options: deck(title, band, vctrl, vdd, LONGEST, LOOP_SAVED, options, True, supply),
                     LOOP_SAVED, vdd, folder, first)


def supply_pushing(band, vctrl, vdd, folder):
    """Static slope from settled runs at 99 % and 101 % of vdd, and the slope 2 to 10 ns after a
    1 % step against a run without it. Returns the nominal point's loop figures, the two static
    points, their supplies, and the static and step slopes."""
    supplies = {"low": vdd * (1 - jitter.SUPPLY_STEP), "high": vdd * (1 + jitter.SUPPLY_STEP)}
    level = vdd / 2

    def run(job, first):
        if job in supplies:
            return static_run(band, vctrl, vdd, folder, supplies[job], f"_supply_{job}", first)
        return long_run(band, vctrl, vdd, folder, jitter.SUPPLY_STEP if job == "step" else None, first)

    # The long runs start from the settings that the static pair needed, and the pair runs again
    # if they needed later ones, so that all four share one set.
    runs, settings = matched(run, list(supplies))
    (reference, stepped), latest = matched(run, ["reference", "step"], settings)
    if latest != settings:
        runs, _ = matched(run, list(supplies), latest)
    readings = pushing.common_frequencies([(time, columns["v(out)"]) for time, columns, _ in runs], level,
                                        [start for *_, start in runs], COMPARED_PERIODS)
    static = [{"frequency": frequency, "vring": charge.mean_level(time, columns["v(vring)"], start, stop)}
              for (time, columns, _), (frequency, start, stop) in zip(runs, readings)]
    slope = jitter.supply_pushing(static[0]["frequency"], static[1]["frequency"], supplies["low"], supplies["high"])

    step = pushing.step_slope(reference, stepped, level, STEP_AT, vdd * jitter.SUPPLY_STEP, STEP_SPAN)

    time, columns = reference
    span = settled_span(waveform.crossings(time, columns["v(out)"], level, "rise"), *SETTLING)
    if span is None:
        raise spice.SimulationError(f"band {band}: the pushing reference run never settled")
    nominal = measure_loop(time, columns, vdd, *span)
    return nominal, static, supplies, slope, step


def main():
    corner = spice.corner()
    vdd = corner["vdd"]
    folder = spice.workdir()

    rows = sweep([(band, vctrl) for band in BANDS for vctrl in points(band)], vdd, folder)

    curve = {band: {} for band in BANDS}
    for band, vctrl, frequency, *_ in rows:
        curve[band][vctrl] = frequency / 1e9

    low = {band: min(curve[band].values()) for band in BANDS}
    high = {band: max(curve[band].values()) for band in BANDS}
    overlap = min(overlap_pct((low[b], low[b + 1]), (high[b], high[b + 1])) for b in BANDS if b + 1 in BANDS)
    gain = {band: (curve[band][WINDOW[1]] - curve[band][WINDOW[0]]) / (WINDOW[1] - WINDOW[0]) for band in BANDS}
    gains = [abs(k) for k in gain.values()]

    spice.figure("f_low_ghz", min(low.values()))
    spice.figure("f_high_ghz", max(high.values()))
    spice.figure("overlap_min_pct", overlap)
    spice.figure("f_mid_band0_ghz", curve[0][MID])
    spice.figure("f_mid_band15_ghz", curve[15][MID])
    spice.figure("kvco_window_min_ghz_per_v", min(gains))
    spice.figure("kvco_window_max_ghz_per_v", max(gains))

    # power at mid vctrl in the band whose window centre lies nearest 4.5 GHz
    target = min(BANDS, key=lambda band: abs((low[band] + high[band]) / 2 - TARGET_GHZ))
    if target not in REACH_BANDS:
        rows += sweep([(target, MID)], vdd, folder)
    power = {(band, vctrl): watts * 1e3 for band, vctrl, _, watts, _, _ in rows}
    rails = {(band, vctrl): level * 1e3 for band, vctrl, *_, level in rows}
    duties = [duty * 100 for *_, duty, _ in rows]

    with open(folder / "vco_table.csv", "w") as table:
        table.write("band,vctrl_v,frequency_ghz,power_mw,duty_pct,vring_mv\n")
        for band, vctrl, frequency, watts, duty, level in rows:
            table.write(f"{band},{vctrl:.2f},{frequency / 1e9:.4f},{watts * 1e3:.4f},{duty * 100:.2f},"
                        f"{level * 1e3:.2f}\n")

    spice.figure("duty_min_pct", min(duties))
    spice.figure("duty_max_pct", max(duties))
    spice.figure("power_mw", power[(target, MID)])
    spice.figure("band_nearest_4p5_ghz", target)
    spice.figure("vring_mid_band0_mv", rails[(0, MID)])
    spice.figure("vring_mid_band15_mv", rails[(15, MID)])
    spice.figure("vring_power_mv", rails[(target, MID)])
    spice.figure("vring_min_mv", min(rails.values()))
    spice.figure("vring_max_mv", max(rails.values()))

    # out and outb duty at each band's 4.5 GHz point, with the loop's loads
    targets = {band: target_vctrl(curve[band]) for band in BANDS if falling(curve[band])}
    targets = {band: vctrl for band, vctrl in targets.items() if vctrl is not None}
    if not targets:
        raise spice.SimulationError(f"no band reaches {TARGET_GHZ} GHz within {WINDOW} V")

    # The pushing's reference run gives the duty of its own band, so that band has no run of its own.
    others = [band for band in targets if band != target]
    with ThreadPoolExecutor(max_workers=spice.pool_size(WORKERS)) as pool:
        found = dict(zip(others, pool.map(lambda band: loop_point(band, targets[band], vdd, folder), others)))
    if target in targets:
        nominal, static, supplies, slope, step = supply_pushing(target, targets[target], vdd, folder)
        found[target] = nominal

    duty_points = [(band, targets[band], found[band]) for band in sorted(found)]
    with open(folder / "vco_duty_4p5.csv", "w") as table:
        table.write("band,vctrl_v,frequency_ghz,out_duty_pct,outb_duty_pct,vring_mv\n")
        for band, vctrl, point in duty_points:
            table.write(f"{band},{vctrl:.4f},{point['frequency'] / 1e9:.4f},{point['out'] * 100:.2f},"
                        f"{point['outb'] * 100:.2f},{point['vring'] * 1e3:.2f}\n")
    for band, _, point in duty_points:
        spice.figure(f"f_4p5_band{band}_ghz", point["frequency"] / 1e9)
        spice.figure(f"duty_4p5_out_band{band}_pct", point["out"] * 100)
        spice.figure(f"duty_4p5_outb_band{band}_pct", point["outb"] * 100)
        spice.figure(f"vring_4p5_band{band}_mv", point["vring"] * 1e3)
    spice.figure("duty_4p5_min_pct", 100 * min(min(point["out"], point["outb"]) for *_, point in duty_points))
    spice.figure("duty_4p5_max_pct", 100 * max(max(point["out"], point["outb"]) for *_, point in duty_points))

    # supply pushing at the 4.5 GHz point, vctrl held against ground
    if target in targets:
        spice.figure("kvdd_band", target)
        spice.figure("kvdd_vctrl_mv", targets[target] * 1e3)
        spice.figure("kvdd_vdd_low_mv", supplies["low"] * 1e3)
        spice.figure("kvdd_vdd_high_mv", supplies["high"] * 1e3)
        spice.figure("kvdd_f_low_ghz", static[0]["frequency"] / 1e9)
        spice.figure("kvdd_f_nominal_ghz", found[target]["frequency"] / 1e9)
        spice.figure("kvdd_f_high_ghz", static[1]["frequency"] / 1e9)
        spice.figure("kvdd_vring_low_mv", static[0]["vring"] * 1e3)
        spice.figure("kvdd_vring_high_mv", static[1]["vring"] * 1e3)
        spice.figure("kvdd_static_mhz_per_mv", slope / 1e9)
        spice.figure("kvdd_step_f_reference_ghz", step.reference / 1e9)
        spice.figure("kvdd_step_f_stepped_ghz", step.stepped / 1e9)
        spice.figure("kvdd_step_mhz_per_mv", step.slope / 1e9)
        spice.figure("kvdd_mhz_per_mv", pushing.larger_magnitude(slope, step.slope) / 1e9)
    else:
        print(f"kvdd_mhz_per_mv: band {target}, whose window centre lies nearest {TARGET_GHZ} GHz, does not "
              f"reach it within {WINDOW} V, so the supply pushing was not run")

    if min(rails.values()) <= HELD_HIGH * 1e3:
        raise spice.SimulationError(f"vring fell to {min(rails.values()):.1f} mV, under the kick's hold of b1 at "
                                    f"{HELD_HIGH} V, which then pumps the rail in the operating point")

    # The edges and the overlap assume each band falls monotonically from 0.2 to 0.5 V.
    for band in BANDS:
        if gain[band] >= 0:
            raise spice.SimulationError(f"band {band} gain {gain[band]:.3g} GHz/V is not negative")
    for band in REACH_BANDS:
        if not curve[band][WINDOW[0]] > curve[band][MID] > curve[band][WINDOW[1]]:
            raise spice.SimulationError(f"band {band} is not monotonic over {WINDOW} V: {curve[band]}")


if __name__ == "__main__":
    main()
    spice.cpu_figure()
