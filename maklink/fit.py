"""Block measurements at one corner, the loop model built from them, and the model bench."""

import math
import os
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from maklink import spice, waveform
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
# The step is the VCO bench's, which stopped at 2 ps at ff_cold.
MEASURED_BANDS = [0, 7, 15]
# ngspice runs of the model at once; the pump DC decks, and then the offset run and the band
# runs, do not depend on each other
WORKERS = 4
VCO_STEP = 1.5e-12
VCO_SETTLE = 0.2e-9
VCO_PERIODS = 2

# A lock run measures the second period after the kick. Its rising edge comes by 2.35 periods
# (the first edge comes 0.14 to 0.34 of a period after the kick), at down to 0.97 of the
# expected frequency, because the model's lock vctrl is off by a few mV and the span moves
# the ring by 1 to 2 %.
LOCK_PERIODS = 2.5
LOCK_SLOWEST = 0.97

TARGET_HZ = 12.5e6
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


def vco_deck(band, volts, vdd, records, stop=None):
    stop = stop or vco_stop(band)
    runs = []
    for vctrl, record in zip(volts, records):
        runs.append(f"alter vcontrol dc = {vctrl:.5f}\ntran {VCO_STEP:.3g} {stop:.4g} 0 {VCO_STEP:.3g} uic\n"
                    + spice.wrdata_lines(record, ["v(vco_out)"]) + "destroy all")
    band_bits = " ".join(_bits(band, 4))
    sel = " ".join(_bits(2, 2))
    return f"""maklink model vco band {band}
{spice.preamble()}
{_supplies()}
vcontrol vctrl 0 {volts[0]:.5f}

* oscillator with its divider, corrector and buffer as loads
xvco vdd 0 vctrl {band_bits} vco_out vco_outb lo vco
xdiv vdd 0 vco_out {sel} cnt_clk fb div
xdcc vdd 0 vco_outb hi clk_out dcc_out dcc
xoutbuf vdd 0 dcc_out clk_out outbuf
xcount 0 vddb cnt_clk cnt_clk_load INVx1_ASAP7_75t_R
cw_out vco_out 0 {{1e-15*wire_scale}}
cw_outb vco_outb 0 {{1e-15*wire_scale}}
cw_cnt cnt_clk 0 {{1e-15*wire_scale}}
cw_fb fb 0 {{1e-15*wire_scale}}
cw_dcc dcc_out 0 {{1e-15*wire_scale}}
cw_clk clk_out 0 {{1e-15*wire_scale}}
cpin clk_out 0 50f

* start kick
.ic v(xvco.a1)=0 v(xvco.b1)={vdd}

.option method=trap
.control
{chr(10).join(runs)}
.endc
.end
"""


def vco_stop(band):
    # 2.7 periods after start-up at 0.7 of the band's frequency at tt (6.3 GHz for band 0 to
    # 2.7 GHz for band 15, even in 1/f^2), which leaves two whole ones at the slowest corner
    # (ss_hot, 0.73 of tt). The ring starts within its first period.
    inverse = 1 / 6.3e9 ** 2 + band / 15 * (1 / 2.7e9 ** 2 - 1 / 6.3e9 ** 2)
    return VCO_SETTLE + 2.7 * math.sqrt(inverse) / 0.7


def measure_band(folder, band, volts, vdd, name=None, stop=None):
    """Frequency (Hz) of BAND at each of VOLTS, from one deck whose runs are picked by alter.
    With STOP given, each run is a lock run (lock_frequency), else a bank run (vco_frequency)."""
    name = name or f"vco_b{band}"
    records = [folder / f"{name}_{k}.txt" for k in range(len(volts))]
    spice.run(f"model_{name}", vco_deck(band, volts, vdd, records, stop), folder)
    found = []
    for vctrl, record in zip(volts, records):
        time_axis, columns = spice.read_wrdata(record, ["v(vco_out)"])
        measure = lock_frequency if stop else vco_frequency
        found.append(measure(time_axis, columns["v(vco_out)"], vdd, f"band {band} at {vctrl:.3f} V"))
    return found


def vco_frequency(time_axis, vco_out, vdd, label="the ring"):
    """Frequency over an even number of periods from the first rising edge after VCO_SETTLE."""
    rises = waveform.crossings(time_axis, vco_out, vdd / 2, "rise")
    rises = rises[rises >= VCO_SETTLE]
    if rises.size < VCO_PERIODS + 1:
        raise spice.SimulationError(f"{label}: {max(rises.size - 1, 0)} periods after start-up")
    # an even number of periods, because alternate periods differ by about 0.2 %
    periods = (rises.size - 1) // 2 * 2
    return periods / (rises[periods] - rises[0])


def lock_frequency(time_axis, vco_out, vdd, label="the ring"):
    """1 / the second period after the kick, the first one that has settled.

    Alternate periods differ by about 0.12 % with the divider's load and this is the shorter
    one, so the frequency reads about 0.06 % high. The parity is the same in every lock run,
    so the gain between two of them is not affected."""
    rises = waveform.crossings(time_axis, vco_out, vdd / 2, "rise")
    if rises.size < 3:
        raise spice.SimulationError(f"{label}: {max(rises.size - 2, 0)} settled periods after the kick")
    return 1 / (rises[2] - rises[1])


def lock_gain(folder, band, vctrl, vdd, span=0.02, hz=None, centre=True):
    """The ring's gain where a case locks: BAND run by transistors at VCTRL +- SPAN and, with
    CENTRE, at VCTRL, with the loop's loads. The result's volts and hz are the band's table near
    lock (CornerModel.near_lock takes them), and kvco_hz_per_v its slope at VCTRL.

    HZ, the expected frequency there, sizes the runs. Without it they run as long as the bank's
    runs of the band and count two periods after 0.2 ns."""
    volts = [vctrl - span, vctrl, vctrl + span] if centre else [vctrl - span, vctrl + span]
    name = f"lock_b{band}_{round(vctrl * 1e4):04d}"
    stop = LOCK_PERIODS / (LOCK_SLOWEST * hz) if hz else None
    found = measure_band(Path(folder), band, volts, vdd, name=name, stop=stop)
    return {"band": band, "vctrl": vctrl, **gain_from_points(volts, found, vctrl)}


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
    with ThreadPoolExecutor(max_workers=spice.pool_size(WORKERS)) as pool:
        offset = pool.submit(measure_offset, folder, pump["taps"][2], vdd)
        bands = {band: pool.submit(measure_band, folder, band, volts, vdd) for band in MEASURED_BANDS}
        q_offset, t_on, widths, charges = offset.result()
        measured = {band: job.result() for band, job in bands.items()}
    rows = interpolate_bank(measured)
    notes = {"measured_bands": {str(band): measured[band] for band in MEASURED_BANDS},
             "up_width_s": widths[0], "dn_width_s": widths[1], "offset_charges_c": charges}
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
    # Only the outer points are run. Their chord is the slope at vctrl of any quadratic through
    # them and the centre, and the centre's own frequency would move the lock vctrl by under
    # a millivolt (the curvature gives about 1 MHz over 20 mV), for half as much CPU again.
    runs = {}
    with ThreadPoolExecutor(max_workers=spice.pool_size(WORKERS)) as pool:
        for div_sel, band, *_ in cases:
            target = DIVIDE[div_sel] * model.fref
            vctrl = model.lock_vctrl(band, target)
            if math.isfinite(vctrl):
                runs[div_sel] = pool.submit(lock_gain, folder, band, vctrl, vdd, hz=target, centre=False)
            else:
                failures.append(f"N = {DIVIDE[div_sel]}: band {band} does not reach {target / 1e9:.2f} GHz "
                                "in the force-tap table, so its gain was not measured")
        gains = {}
        for div_sel, job in runs.items():
            try:
                gains[div_sel] = job.result()
            except spice.SimulationError as error:
                failures.append(f"N = {DIVIDE[div_sel]}: the lock gain run failed: {error}")
    return gains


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
    # start and its trim see only the force taps, as the controller does.
    cold_start = _cold_start()
    cases, failures = [], []
    for div_sel, divide in DIVIDE.items():
        suffix = f"n{divide}"
        result = cold_start(model, div_sel, folder / f"cold_{suffix}")
        band, icp = int(result["band"]), int(result["icp"])
        cases.append((div_sel, band, icp, result))
        spice.figure(f"band_{suffix}", band)
        spice.figure(f"icp_code_{suffix}", icp)
        spice.figure(f"dcount_{suffix}", abs(int(result["dcount"])))
        spice.figure(f"cal_fail_{suffix}", int(result["cal_fail"]))
        spice.figure(f"locked_{suffix}", int(result["locked"]))

    # A reversed pump has no lock point at any N, so the gain runs are left out and each case
    # keeps the force-tap table, whose margins then show the fault.
    if model.pump_sign > 0:
        before = _cpu()
        gains = measure_lock_gains(folder, model, cases, corner["vdd"], failures)
        spice.figure("lock_gain_cpu_s", _cpu() - before)
    else:
        gains = {}
        print("lock gain: the pump's sign is reversed, so no case has a lock point and no gain was "
              "measured; each case's bandwidth and phase margin come from the force-tap table")
    local = model
    for gain in gains.values():
        local = local.near_lock(gain["band"], gain["volts"], gain["hz"])
    local.to_json(folder / "near_lock_model.json")

    for div_sel, band, icp, result in cases:
        divide = DIVIDE[div_sel]
        suffix = f"n{divide}"
        gain = gains.get(div_sel)
        if gain is None and model.pump_sign > 0:
            print(f"N = {divide}: no gain measured at lock, so its bandwidth and phase margin have no value")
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
            print(f"cold start at N = {divide}: the phase error never stayed within 20 ps with the lock "
                  f"flag high (cal_fail {int(result['cal_fail'])}, lock {int(result['locked'])}), "
                  "so lock_time_us has no value for it")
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
    """vctrl and top of C1 at the first reference edge, from START (vctrl, top of C1) at a quiet
    instant TO_REFERENCE before it, with the PFD reset. A feedback edge TO_FEEDBACK after the
    quiet instant and before the reference edge turns DN on from there, as the model's PFD does."""
    if not (to_reference > 0 and to_feedback > 0):
        raise ModelError("the model's start is not before both edges of the first pair")
    plant = Plant(model, vctrl=start[0], c1top=start[1], band=band)
    plant.vctrl, plant.c1top = plant._advance(min(to_reference, to_feedback), 0.0, 0, 0.0)
    if to_feedback < to_reference:
        _, dn = model.pump_current(plant.vctrl, code)
        plant.vctrl, plant.c1top = plant._advance(to_reference - to_feedback, model.pump_sign * dn, 0, 0.0)
    return plant.vctrl, plant.c1top


def loop_model_error(folder, preset, lock, settle, pump=None, corner=None):
    """Model against the transistor settling run on the same phase step.

    The model starts from the run's state at a quiet instant before the step, with the PFD
    reset, and runs to each of the run's reference edges from the step on with the preset band
    and code. Its oscillator is the corner model's table near lock (LOCK, from lock_gain).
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
    to_reference = float(settle["ref_edges"][0]) - start["time"]
    first = quiet_start(model, band, code, (start["vctrl"], start["c1top"]), to_reference, to_reference + offsets[0])
    response = phase_step_response(model, band, code, div_sel, offsets.size, offsets[0], *first)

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
