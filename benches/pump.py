"""Charge pump bench: DC match, timing, net charge and power at code 36."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from maklink import spice, waveform  # noqa: E402

PERIOD = 4e-9
FIRST_PULSE = 0.5e-9
CYCLES = 3
WIDTH = 60e-12
EDGE = 15e-12
MAX_STEP = 0.5e-12

VCTRL_DC = [0.2, 0.3, 0.4, 0.5]
VCTRL_TRAN = [0.2, 0.5]
LINES = ["up", "upb", "dn", "dnb"]

# Filter at the design point, scaled by the corner
R_FILTER = 6.5e3
C1_FILTER = 11.8e-12
C2_FILTER = 0.34e-12


def tag(value):
    return f"{value:.1f}".replace(".", "p")


def ibias_amps(cond):
    # An ideal source stands in for the bias block's DAC output. It follows k*vdd/Rref
    # like the DAC, so it gives 100 uA at code 36 at tt and moves with supply and resistors.
    return 100e-6 * (cond["vdd"] / 0.7) / cond["res_scale"]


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
        lines.append(f"xdrive{name} 0 vbench {name}in {name} INVx2_ASAP7_75t_R")
        lines.append(f"cwire{name} {name} 0 {{1e-15*wire_scale}}")
    return "\n".join(lines) + "\n"


def common(cond, active, pulsed, enabled=True):
    body = spice.preamble()
    body += ".option method=trap\n"
    body += "vbench vbench 0 {vdd}\n"
    body += "vdut vdut 0 {vdd}\n"
    if enabled:
        body += "xtie 0 vbench cpen TIEHIx1_ASAP7_75t_R\n"
    else:
        body += "xtie 0 vbench cpen TIELOx1_ASAP7_75t_R\n"
    # The DAC current comes from the pump supply, so power_uw includes it.
    body += f"ibias vdut ibias {ibias_amps(cond):.6e}\n"
    body += "cwireibias ibias 0 {3e-15*wire_scale}\n"
    body += drivers(active, pulsed)
    body += "xcp vdut 0 up upb dn dnb cpen ibias out cp\n"
    return body


def dc_currents(cond):
    """Current into vctrl for UP on, DN on, both off, and both on with cp_en low, over the DC
    vctrl points."""
    found = {}
    cases = (("up", ["up"], True), ("dn", ["dn"], True), ("off", [], True), ("disabled", ["up", "dn"], False))
    for mode, active, enabled in cases:
        body = f"maklink pump DC {mode}\n" + common(cond, active, False, enabled)
        body += "vc out 0 0.35\n"
        start, stop = VCTRL_DC[0], VCTRL_DC[-1]
        step = VCTRL_DC[1] - VCTRL_DC[0]
        body += f".dc vc {start} {stop + step / 2:.3f} {step:.3f}\n"
        path = spice.workdir() / f"dc_{mode}.txt"
        body += ".control\nrun\n"
        body += spice.wrdata_lines(path, ["i(vc)", "v(xcp.dnop)"])
        body += ".endc\n.end\n"
        spice.run(f"dc_{mode}", body)
        sweep, columns = spice.read_wrdata(path, ["i(vc)", "v(xcp.dnop)"])
        if len(sweep) != len(VCTRL_DC) or not np.allclose(sweep, VCTRL_DC, atol=1e-6):
            raise spice.SimulationError(f"DC sweep {mode} returned points {sweep}")
        # i(vc) is positive when current flows from the pump into the source
        found[mode] = {"into_vctrl": columns["i(vc)"], "dnop": columns["v(xcp.dnop)"]}
    return found


def transient(cond, vctrl, mode):
    active = {"up": ["up"], "dn": ["dn"], "both": ["up", "dn"]}[mode]
    name = f"tran_{mode}_{tag(vctrl)}"
    body = f"maklink pump transient {mode} at {vctrl} V\n" + common(cond, active, True)
    body += "vmeas out vctrl 0\n"
    body += "cwirevctrl vctrl 0 {3e-15*wire_scale}\n"
    body += f"rfilter vctrl c1top {{{R_FILTER:.4e}*res_scale}}\n"
    body += f"cfilter1 c1top 0 {{{C1_FILTER:.4e}*cap_scale}}\n"
    body += f"cfilter2 vctrl 0 {{{C2_FILTER:.4e}*cap_scale}}\n"
    body += f".ic v(vctrl)={vctrl} v(c1top)={vctrl}\n"
    stop = FIRST_PULSE + CYCLES * PERIOD - 0.25e-9
    body += f".tran {MAX_STEP:.3e} {stop:.6e} 0 {MAX_STEP:.3e}\n"
    path = spice.workdir() / f"{name}.txt"
    vectors = ["i(vmeas)", "v(up)", "v(dn)", "i(vdut)"]
    body += ".control\nrun\n" + spice.wrdata_lines(path, vectors) + ".endc\n.end\n"
    spice.run(name, body)
    return spice.read_wrdata(path, vectors)


def last_window():
    begin = FIRST_PULSE + (CYCLES - 1) * PERIOD - 0.25e-9
    return begin, begin + PERIOD


def delays(time, line, current, level, vdd):
    """Turn-on and turn-off delay of CURRENT after its LINE in the last cycle."""
    begin, end = last_window()
    rise = waveform.crossings(time, line, vdd / 2, "rise")
    fall = waveform.crossings(time, line, vdd / 2, "fall")
    on = waveform.crossings(time, current, level, "rise")
    off = waveform.crossings(time, current, level, "fall")
    pick = lambda edges: edges[(edges > begin) & (edges < end)]
    rise, fall, on, off = pick(rise), pick(fall), pick(on), pick(off)
    if not (rise.size == fall.size == on.size == off.size == 1):
        raise waveform.MeasurementError(
            f"expected one edge each in the last cycle, found {rise.size} {fall.size} {on.size} {off.size}"
        )
    return on[0] - rise[0], off[0] - fall[0]


def main():
    cond = spice.corner()
    vdd = cond["vdd"]

    dc = dc_currents(cond)
    sink = -dc["up"]["into_vctrl"]
    source = dc["dn"]["into_vctrl"]
    leak = dc["off"]["into_vctrl"]
    for k, vctrl in enumerate(VCTRL_DC):
        spice.figure(f"i_up_{tag(vctrl)}_ua", sink[k] * 1e6)
        spice.figure(f"i_dn_{tag(vctrl)}_ua", source[k] * 1e6)
    if np.any(sink <= 0) or np.any(source <= 0):
        raise spice.SimulationError("UP must sink from vctrl and DN must source into it")
    mismatch = np.abs(sink - source) / ((sink + source) / 2)
    spice.figure("nominal_mismatch_pct", float(np.max(mismatch)) * 100)
    for vctrl in (0.2, 0.5):
        k = VCTRL_DC.index(vctrl)
        spice.figure(f"dnop_minus_vctrl_{tag(vctrl)}_mv", (dc["dn"]["dnop"][k] - vctrl) * 1e3)
    spice.figure("leak_na", float(np.max(np.abs(leak))) * 1e9)
    spice.figure("i_disabled_na", float(np.max(np.abs(dc["disabled"]["into_vctrl"]))) * 1e9)

    worst_delta = 0.0
    for vctrl in VCTRL_TRAN:
        k = VCTRL_DC.index(vctrl)
        time, up = transient(cond, vctrl, "up")
        on_up, off_up = delays(time, up["v(up)"], -up["i(vmeas)"], sink[k] / 2, vdd)
        time, dn = transient(cond, vctrl, "dn")
        on_dn, off_dn = delays(time, dn["v(dn)"], dn["i(vmeas)"], source[k] / 2, vdd)
        delta = (off_up - on_up) - (off_dn - on_dn)
        spice.figure(f"t_on_up_{tag(vctrl)}_ps", on_up * 1e12)
        spice.figure(f"t_off_up_{tag(vctrl)}_ps", off_up * 1e12)
        spice.figure(f"t_on_dn_{tag(vctrl)}_ps", on_dn * 1e12)
        spice.figure(f"t_off_dn_{tag(vctrl)}_ps", off_dn * 1e12)
        spice.figure(f"delta_up_minus_dn_{tag(vctrl)}_ps", delta * 1e12)
        if abs(delta) > abs(worst_delta):
            worst_delta = delta

        time, both = transient(cond, vctrl, "both")
        begin, end = last_window()
        grid = (time >= begin) & (time <= end)
        t = np.concatenate(([begin], time[grid], [end]))
        charge = np.trapezoid(np.interp(t, time, both["i(vmeas)"]), t)
        spice.figure(f"net_charge_{tag(vctrl)}_fc", charge * 1e15)
        if vctrl == VCTRL_TRAN[0]:
            power = waveform.average_power(time, both["i(vdut)"], vdd, begin, end)

    spice.figure("delta_up_minus_dn_ps", worst_delta * 1e12)
    spice.figure("power_uw", power * 1e6)


if __name__ == "__main__":
    main()
