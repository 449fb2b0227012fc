"""Closed-loop bench at N = 18 from preset codes and a 100 ps phase error.

The whole transistor loop runs at about 10 s of CPU a simulated nanosecond, so 450 ns would
take over an hour a corner. The bench therefore runs in two parts: a settling run with a
behavioural oscillator and divider fitted to the transistor VCO at this corner, and ten
reference cycles of the whole transistor loop started in lock.
"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from maklink import spice, waveform  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
REFERENCE_HZ = 250e6
PERIOD = 1 / REFERENCE_HZ
DIVIDE = 18
DIV_SEL = 2

# Preset codes and vctrl for each corner: the band whose tuning curve in the VCO bench's table
# at that corner puts 4.5 GHz nearest mid vctrl. The preset vctrl is about 20 mV from the lock
# point, so the loop pulls in as well.
PRESETS = {
    "tt": {"band": 5, "icp": 36, "vctrl": 0.35},
    "ss_cold": {"band": 4, "icp": 36, "vctrl": 0.33},
    "ss_hot": {"band": 0, "icp": 36, "vctrl": 0.37},
    "ff_cold": {"band": 9, "icp": 36, "vctrl": 0.36},
    "ff_hot": {"band": 5, "icp": 36, "vctrl": 0.40},
}

STEP_ERROR = 100e-12
SETTLE_STOP = 450e-9
CHECK_CYCLES = 10
CHECK_STEP = 20e-12
WINDOW = 20e-12
DRIFT = 1e-12
FIT_POINTS = [0.25, 0.30, 0.35, 0.40, 0.45]


def bits(value, width, prefix):
    return {f"{prefix}{i}": "hi" if (value >> i) & 1 else "lo" for i in range(width)}


def codes(preset):
    return {**bits(preset["band"], 4, "band"), **bits(preset["icp"], 6, "icp"),
            **bits(DIV_SEL, 2, "div_sel"), "cp_en": "hi", "vf0": "lo", "vf1": "lo", "dcc_en": "hi"}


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


def transient(stop, max_step, record, probes, start="uic", method="trap", options=""):
    return f""".option method={method} {options}
.tran 1p {stop:.6e} 0 {max_step} {start}

.control
run
{spice.wrdata_lines(record, probes)}.endc
.end
"""


# ---------------------------------------------------------------------------
# fit of the transistor VCO at this corner


def fit_deck(preset, vctrl, record):
    pins = codes(preset)
    band = " ".join(pins[f"band{i}"] for i in range(4))
    return f"""loop vco fit at {vctrl} V
{spice.preamble()}
{bench_supplies()}
* oscillator with its divider and corrector as loads
vcontrol vctrl 0 {vctrl}
xvco vdd 0 vctrl {band} vco_out vco_outb vco
xdiv vdd 0 vco_out {pins['div_sel0']} {pins['div_sel1']} cnt_clk fb div
xdcc vdd 0 vco_outb hi clk_out dcc_out dcc
xoutbuf vdd 0 dcc_out clk_out outbuf
cw_out vco_out 0 {{1e-15*wire_scale}}
cw_outb vco_outb 0 {{1e-15*wire_scale}}
cpin clk_out 0 50f
.ic v(xvco.a1)=0
{transient(3e-9, '2p', record, ['v(vco_out)'])}"""


def fit_vco(folder, preset, vdd):
    """Quadratic fit of VCO frequency (Hz) against vctrl about the preset."""
    frequencies = []
    for index, vctrl in enumerate(FIT_POINTS):
        record = f"fit{index}.txt"
        spice.run(f"loop_fit{index}", fit_deck(preset, vctrl, record), folder)
        time, columns = spice.read_wrdata(folder / record, ["v(vco_out)"])
        frequencies.append(waveform.frequency(time, columns["v(vco_out)"], vdd / 2, start=1e-9))
    offsets = np.array(FIT_POINTS) - preset["vctrl"]
    coefficients = np.polyfit(offsets, frequencies, 2)
    residual = np.max(np.abs(np.polyval(coefficients, offsets) - frequencies) / frequencies)
    return coefficients[::-1], np.array(frequencies), residual


# ---------------------------------------------------------------------------
# settling run: transistor PFD, pump, filter and bias around the fitted oscillator


def settle_deck(preset, fit, record, probes, stop):
    pins = codes(preset)
    icp = " ".join(pins[f"icp{i}"] for i in range(6))
    a0, a1, a2 = fit
    vc = preset["vctrl"]
    # phase in VCO cycles, chosen so that the first divider edge lands STEP_ERROR after the
    # first reference edge, which waits for the bias to come up from power-up
    first = 2.5e-9
    nominal = DIVIDE * REFERENCE_HZ
    phase0 = DIVIDE - a0 * (first + STEP_ERROR)
    return f"""loop settling run, behavioural oscillator and divider
{spice.preamble()}
{bench_supplies()}
{reference(first)}
* phase detector, pump, filter and bias on transistors
xpfd vdd 0 ref_in fb up upb dn dnb pfd
xcp vdd 0 up upb dn dnb hi ibias vctrl cp
xfilter vdd 0 vctrl vtap force forceb filter
xbias vdd 0 {icp} lo lo ibias vtap force forceb bias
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
bvco 0 phase i = 1e-12*({a0 - nominal:.9e} + {a1:.9e}*(v(vctrl)-{vc}) + {a2:.9e}*(v(vctrl)-{vc})*(v(vctrl)-{vc}))
cphase phase 0 1p

* behavioural divider by {DIVIDE}, inverted here and restored by a kit inverter
bdivide fbn 0 v = {{vdd}}/2*(1 - tanh(60*sin(2*pi*({nominal:.6e}*time + v(phase))/{DIVIDE})))
xfbdrv 0 vddb fbn fb INVx1_ASAP7_75t_R

* With trap and the default chgtol, ngspice grows the step to 10 ps into the PFD's
* femtofarad edges and then fails with a time step too small, so this run, which has no
* ring, uses gear with a tighter charge tolerance.
* The run starts from power-up (uic), because the operating point of the PFD latches and
* the bias loop does not converge at every corner.
.ic v(vctrl)={vc} v(xfilter.c1top)={vc} v(phase)={phase0:.9e}
{transient(stop, '10p', record, probes, method='gear', options='chgtol=1e-17 rshunt=1e11')}"""


def settle(folder, preset, fit, vdd, stop=SETTLE_STOP):
    probes = ["v(ref_in)", "v(fb)", "v(vctrl)", "v(xfilter.c1top)", "v(up)", "v(dn)"]
    record = "settle.txt"
    spice.run("loop_settle", settle_deck(preset, fit, record, probes, stop), folder)
    time, columns = spice.read_wrdata(folder / record, probes)
    ref = waveform.crossings(time, columns["v(ref_in)"], vdd / 2, "rise")
    fb = waveform.crossings(time, columns["v(fb)"], vdd / 2, "rise")
    fb = fb[fb > ref[0] - PERIOD / 2]
    result = {
        "settle_initial_error_ps": float(waveform.pair_edges(ref[:1], fb, PERIOD)[0]) * 1e12,
        "settle_locked": waveform.settled(ref, fb, PERIOD, CHECK_CYCLES, WINDOW, DRIFT),
        "vctrl": float(np.interp(ref[-1], time, columns["v(vctrl)"])),
        "c1top": float(np.interp(ref[-1], time, columns["v(xfilter.c1top)"])),
    }
    try:
        result["phase_error_ps"] = waveform.phase_error(ref, fb, PERIOD, CHECK_CYCLES) * 1e12
    except waveform.MeasurementError:
        result["phase_error_ps"] = float("nan")
    start = ref[-CHECK_CYCLES - 1]
    for name in ["up", "dn"]:
        result[f"{name}_width_ps"] = waveform.pulse_width(time, columns[f"v({name})"], vdd / 2, start) * 1e12
    return result


# ---------------------------------------------------------------------------
# ten reference cycles of the whole transistor loop, started in lock


def top_deck(preset, first_edge, stop, record, probes, vctrl, c1top):
    pins = codes(preset)
    half = spice.corner()["vdd"] / 2
    order = ["band0", "band1", "band2", "band3", "icp0", "icp1", "icp2", "icp3", "icp4", "icp5",
             "div_sel0", "div_sel1", "cp_en", "vf0", "vf1", "dcc_en"]
    return f"""loop on transistors
{spice.preamble()}.include {ROOT / 'spice/pll_top.sp'}
{bench_supplies()}
{reference(first_edge)}
xpll vdd 0 ref_in {' '.join(pins[name] for name in order)} clk_out cnt_clk pll_top

* pin load and the controller's counter clock pin
cpin clk_out 0 50f
xcount 0 vddb cnt_clk cnt_clk_load INVx1_ASAP7_75t_R

* corrector preset at mid-range, so that it settles within the run
.ic v(xpll.vctrl)={vctrl:.6f} v(xpll.xfilter.c1top)={c1top:.6f} v(xpll.xvco.a1)=0
.ic v(xpll.xdcc.trim)={half:.4f} v(xpll.xdcc.average_true)={half:.4f} v(xpll.xdcc.average_bar)={half:.4f}
{transient(stop, '2p', record, probes)}"""


def transistor_check(folder, preset, vdd, vctrl, c1top, offset):
    """Ten cycles on transistors from the settled state, with the reference moved CHECK_STEP
    early so the loop must correct. Returns count, correction sign, lock and power."""
    record = "prerun.txt"
    # one whole divider period after start-up, so the first edge is always inside
    spice.run("loop_prerun", top_deck(preset, 1.0, 6e-9, record, ["v(xpll.fb)"], vctrl, c1top), folder)
    time, columns = spice.read_wrdata(folder / record, ["v(xpll.fb)"])
    edges = waveform.crossings(time, columns["v(xpll.fb)"], vdd / 2, "rise")
    edges = edges[edges > 0.3e-9]
    if edges.size == 0:
        raise spice.SimulationError("the divider gave no feedback edge in the pre-run")
    first_edge = float(edges[0]) - offset - CHECK_STEP

    probes = ["v(ref_in)", "v(xpll.fb)", "v(xpll.vctrl)", "v(xpll.vco_out)", "i(vsupply)"]
    record = "check.txt"
    stop = first_edge + CHECK_CYCLES * PERIOD + 0.2e-9
    spice.run("loop_check", top_deck(preset, first_edge, stop, record, probes, vctrl, c1top), folder)
    time, columns = spice.read_wrdata(folder / record, probes)
    ref = waveform.crossings(time, columns["v(ref_in)"], vdd / 2, "rise")
    fb = waveform.crossings(time, columns["v(xpll.fb)"], vdd / 2, "rise")
    vco = waveform.crossings(time, columns["v(xpll.vco_out)"], vdd / 2, "rise")
    fb = fb[fb > ref[0] - PERIOD / 2]

    counts = waveform.cycle_counts(vco, fb)
    offsets = waveform.pair_edges(ref, fb, PERIOD)
    vctrl_wave = columns["v(xpll.vctrl)"]
    # the reference leads, so UP wins, vctrl falls and the feedback edge moves earlier
    drop = np.interp(ref[2], time, vctrl_wave) - np.interp(ref[0] - 50e-12, time, vctrl_wave)
    result = {
        "count_errors": int(sum(abs(count - DIVIDE) for count in counts)),
        "cycles": len(counts),
        "check_initial_error_ps": float(offsets[0]) * 1e12,
        "check_final_error_ps": float(offsets[-1]) * 1e12,
        "correction_mv": float(drop) * 1e3,
        "power_mw": waveform.average_power(time, columns["i(vsupply)"], vdd, ref[0], ref[-1]) * 1e3,
        "vco_ghz": waveform.frequency(time, columns["v(xpll.vco_out)"], vdd / 2, start=ref[0]) / 1e9,
    }
    result["check_locked"] = int(
        result["count_errors"] == 0
        and result["cycles"] >= CHECK_CYCLES - 1
        and drop < 0
        and abs(offsets[-1] - offset) < abs(offsets[0] - offset)
        and np.all(np.abs(offsets) <= WINDOW + CHECK_STEP)
    )
    return result


def main():
    corner = spice.corner()
    vdd = corner["vdd"]
    preset = PRESETS[corner["name"]]
    folder = spice.workdir()

    fit, fitted, residual = fit_vco(folder, preset, vdd)
    spice.figure("fit_f_low_ghz", fitted.min() / 1e9)
    spice.figure("fit_f_high_ghz", fitted.max() / 1e9)
    spice.figure("fit_residual_pct", residual * 100)

    settling = settle(folder, preset, fit, vdd)
    for name in ["settle_initial_error_ps", "settle_locked", "up_width_ps", "dn_width_ps"]:
        spice.figure(name, settling[name])
    spice.figure("settle_vctrl_mv", settling["vctrl"] * 1e3)

    offset = settling["phase_error_ps"] * 1e-12 if np.isfinite(settling["phase_error_ps"]) else 0.0
    check = transistor_check(folder, preset, vdd, settling["vctrl"], settling["c1top"], offset)
    for name in ["count_errors", "check_initial_error_ps", "check_final_error_ps", "correction_mv",
                 "check_locked", "vco_ghz", "power_mw"]:
        spice.figure(name, check[name])

    spice.figure("locked", int(settling["settle_locked"] and check["check_locked"]))
    # an unsettled run has no static error to give, so the figure is left out and its row fails
    if settling["settle_locked"] and np.isfinite(settling["phase_error_ps"]):
        spice.figure("phase_error_ps", settling["phase_error_ps"])


if __name__ == "__main__":
    main()
