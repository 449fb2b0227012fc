"""PFD bench: overlap, skew, gain error and power at 250 MHz."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from maklink import spice, waveform  # noqa: E402

PERIOD = 4e-9
FIRST_EDGE = 0.5e-9

# The first cycle follows power-up and is left out. The cycles after it agree to 0.001 ps, so
# only one is measured.
CYCLES = 2
EDGE = 15e-12
MAX_STEP = 1e-12

# fb lagging ref is positive
OFFSETS = [0.0, 10e-12, -10e-12, 50e-12, -50e-12]

# Offsets past half a period catch a detector whose up or dn follows the input level.
WIDE_OFFSETS = [2.5e-9, -2.5e-9]

OUTPUTS = ["up", "upb", "dn", "dnb"]


def edges_at(offset):
    """First ref and fb source edges, with the later input delayed by the offset."""
    return FIRST_EDGE + max(0.0, -offset), FIRST_EDGE + max(0.0, offset)


def source(name, node, delay):
    width = PERIOD / 2 - EDGE
    return (
        f"v{name} {node} 0 pulse({{vdd}} 0 {delay:.6e} {EDGE:.3e} {EDGE:.3e} "
        f"{width:.6e} {PERIOD:.6e})"
    )


def unit(k, offset):
    ref_edge, fb_edge = edges_at(offset)
    lines = [f"vdut{k} vdut{k} 0 {{vdd}}"]

    # inputs through kit inverters
    lines.append(source(f"ref{k}", f"refin{k}", ref_edge))
    lines.append(source(f"fb{k}", f"fbin{k}", fb_edge))
    lines.append(f"xrefdrive{k} 0 vbench refin{k} ref{k} INVx1_ASAP7_75t_R")
    lines.append(f"xfbdrive{k} 0 vbench fbin{k} fb{k} INVx1_ASAP7_75t_R")
    lines.append(f"cref{k} ref{k} 0 {{1e-15*wire_scale}}")
    lines.append(f"cfb{k} fb{k} 0 {{1e-15*wire_scale}}")

    lines.append(f"xdut{k} vdut{k} 0 ref{k} fb{k} up{k} upb{k} dn{k} dnb{k} pfd")

    # Each output sees the pump's gate load on its line (a switch, the MUX or its dummy, and
    # the bpo switch or its dummy) and 1 fF of wire.
    for port in OUTPUTS:
        lines.append(f"Nload{port}{k}a 0 {port}{k} 0 0 nmos_lvt nfin=12 l=20n")
        lines.append(f"Nload{port}{k}b 0 {port}{k} 0 0 nmos_slvt nfin=12 l=20n")
        lines.append(f"Nload{port}{k}c vdut{k} {port}{k} vdut{k} vdut{k} pmos_rvt nfin=8 l=20n")
        lines.append(f"Nload{port}{k}d vdut{k} {port}{k} vdut{k} vdut{k} pmos_slvt nfin=12 l=20n")
        lines.append(f"cwire{port}{k} {port}{k} 0 {{1e-15*wire_scale}}")
    return "\n".join(lines) + "\n"


def power_window():
    start = FIRST_EDGE + PERIOD - PERIOD / 4
    return start, start + (CYCLES - 1) * PERIOD


def stop_time(offset):
    """End of the last measured cycle, or of the power window at zero offset, plus 50 ps."""
    ref_edge, fb_edge = edges_at(offset)
    end = max(ref_edge, fb_edge) + (CYCLES - 1) * PERIOD + PERIOD / 8
    if offset == 0.0:
        end = max(end, power_window()[1])
    return end + 50e-12


def deck(data, k, offset):
    stop = stop_time(offset)
    vectors = [f"v({port}{k})" for port in OUTPUTS] + [f"i(vdut{k})"]

    body = f"maklink pfd bench, offset {offset * 1e12:+.0f} ps\n" + spice.preamble()
    body += ".option method=trap\n"
    body += "vbench vbench 0 {vdd}\n\n"
    body += unit(k, offset) + "\n"

    # The operating point needs gmin stepping, which trips on the MOS load capacitors,
    # so the run starts from power-up instead and the first cycle is not measured.
    body += f".tran 1e-12 {stop:.6e} 0 {MAX_STEP:.3e} uic\n"
    body += ".control\nrun\n" + spice.wrdata_lines(data, vectors) + ".endc\n.end\n"
    return body, vectors


def one_edge(edges, begin, end, what):
    inside = edges[(edges > begin) & (edges < end)]
    if inside.size != 1:
        raise waveform.MeasurementError(f"{what}: {inside.size} edges between {begin:.4g} and {end:.4g} s")
    return inside[0]


def pulses(time, columns, vdd, k, offset):
    """Widths, up-to-dn skew and pair skews of each measured cycle of detector K."""
    level = vdd / 2
    edges = {}
    for port in OUTPUTS:
        value = columns[f"v({port}{k})"]
        edges[port, "rise"] = waveform.crossings(time, value, level, "rise")
        edges[port, "fall"] = waveform.crossings(time, value, level, "fall")

    found = []
    ref_edge, fb_edge = edges_at(offset)
    for cycle in range(1, CYCLES):
        begin = min(ref_edge, fb_edge) + cycle * PERIOD - PERIOD / 8
        end = max(ref_edge, fb_edge) + cycle * PERIOD + PERIOD / 8
        up_rise = one_edge(edges["up", "rise"], begin, end, f"up{k} rise")
        up_fall = one_edge(edges["up", "fall"], up_rise, end, f"up{k} fall")
        dn_rise = one_edge(edges["dn", "rise"], begin, end, f"dn{k} rise")
        dn_fall = one_edge(edges["dn", "fall"], dn_rise, end, f"dn{k} fall")
        upb_fall = one_edge(edges["upb", "fall"], begin, end, f"upb{k} fall")
        upb_rise = one_edge(edges["upb", "rise"], upb_fall, end, f"upb{k} rise")
        dnb_fall = one_edge(edges["dnb", "fall"], begin, end, f"dnb{k} fall")
        dnb_rise = one_edge(edges["dnb", "rise"], dnb_fall, end, f"dnb{k} rise")
        found.append({
            "offset": offset,
            "up_width": up_fall - up_rise,
            "dn_width": dn_fall - dn_rise,
            "skew": up_rise - dn_rise,
            "pair": [up_rise - upb_fall, up_fall - upb_rise, dn_rise - dnb_fall, dn_fall - dnb_rise],
        })
    return found


def gain_error(cycles):
    return max(abs((c["up_width"] - c["dn_width"]) - c["offset"]) for c in cycles)


def main():
    settings = spice.corner()
    vdd = settings["vdd"]
    folder = spice.workdir()

    # One deck an offset: with all detectors in one deck, Newton needed several times
    # the iterations a point, and ff_cold ran for 25 minutes.
    cycles = {}
    for k, offset in enumerate(OFFSETS + WIDE_OFFSETS):
        data = folder / f"pfd_{k}.data"
        body, vectors = deck(data.name, k, offset)
        spice.run(f"pfd_{k}", body, folder)
        time, columns = spice.read_wrdata(data, vectors)
        cycles[offset] = pulses(time, columns, vdd, k, offset)
        if offset == 0.0:
            power = waveform.average_power(time, columns[f"i(vdut{k})"], vdd, *power_window())

    aligned = cycles[0.0]
    near = [c for offset in OFFSETS for c in cycles[offset]]
    wide = [c for offset in WIDE_OFFSETS for c in cycles[offset]]

    t_on = np.mean([(c["up_width"] + c["dn_width"]) / 2 for c in aligned])
    skew = np.mean([c["skew"] for c in aligned])
    pair_skew = max(abs(x) for c in near + wide for x in c["pair"])

    spice.figure("t_on_ps", t_on * 1e12)
    spice.figure("up_dn_skew_ps", skew * 1e12)
    spice.figure("pair_skew_ps", pair_skew * 1e12)
    spice.figure("gain_error_ps", gain_error(near) * 1e12)
    spice.figure("wide_gain_error_ps", gain_error(wide) * 1e12)
    spice.figure("power_uw", power * 1e6)


if __name__ == "__main__":
    main()
    spice.cpu_figure()
