"""Phase noise and random jitter of the loop from the VCO's ISF and device noise densities."""

import math

import control
import numpy as np

from maklink.model import DIVIDE, CornerModel, loop_figures, respond, sampled_loop
from maklink.waveform import MeasurementError

BOLTZMANN = 1.380649e-23
BAND_LOW_HZ = 100e3
BAND_HIGH_HZ = 125e6
SOURCES = ("vco", "pump", "resistor", "bias", "reference", "regulator")
# The supply term stands beside the random sources and is never part of their total.
COLUMNS = (*SOURCES, "total", "supply")
SUPPLY_NOISE_V = 1e-3
SUPPLY_STEP = 0.01


# ISF from charge kicks


def kick_steps(edges, kicks, period_guess):
    """Timing step (s, positive = later) that each kick leaves on EDGES, with the steady period.

    The edges are fitted as t0 + n T + p (-1)^n plus one step for each kick, leaving out the
    first edge after a kick, which has not settled yet. The (-1)^n term takes the divider's
    alternate-period load. Returns the period, the steps and the rms residual (s).
    """
    edges = np.asarray(edges, dtype=float)
    kicks = np.asarray(kicks, dtype=float)
    if edges.ndim != 1 or kicks.ndim != 1 or kicks.size == 0:
        raise MeasurementError("kick_steps needs a vector of edges and one or more kicks")
    if not (np.all(np.isfinite(edges)) and np.all(np.isfinite(kicks))):
        raise MeasurementError("edge or kick times are not finite")
    if np.any(np.diff(edges) <= 0) or np.any(np.diff(kicks) <= 0):
        raise MeasurementError("edges and kicks must be in order")
    periods = np.diff(edges)
    if periods.size == 0 or np.any(np.abs(periods / period_guess - 1) > 0.2):
        raise MeasurementError("the edges are not one a period (a missing or extra edge)")

    count = np.rint((edges - edges[0]) / period_guess).astype(int)
    unsettled = np.zeros(edges.size, dtype=bool)
    for kick in kicks:
        after = np.nonzero(edges > kick)[0]
        if after.size < 2:
            raise MeasurementError(f"the kick at {kick:.4g} s has no settled edge after it")
        unsettled[after[0]] = True
    before = np.sum(edges < kicks[0])
    if before < 2:
        raise MeasurementError("fewer than two edges before the first kick")
    # a settled edge between every pair of kicks
    between = [np.sum((edges > a) & (edges < b) & ~unsettled) for a, b in zip(kicks[:-1], kicks[1:])]
    if any(n < 1 for n in between):
        raise MeasurementError("two kicks with no settled edge between them")

    columns = [np.ones(edges.size), count.astype(float), (-1.0) ** count]
    columns += [(edges > kick).astype(float) for kick in kicks]
    matrix = np.column_stack(columns)[~unsettled]
    solution, _, rank, _ = np.linalg.lstsq(matrix, edges[~unsettled], rcond=None)
    if rank < matrix.shape[1]:
        raise MeasurementError("the kick steps can't be told apart from the edges")
    residual = edges[~unsettled] - matrix @ solution
    return float(solution[1]), solution[3:], float(np.sqrt(np.mean(residual ** 2)))


def kick_phases(kicks, reference, period):
    """Phase of each kick in the cycle (0 to 1) after the latest REFERENCE crossing before it."""
    reference = np.asarray(reference, dtype=float)
    phases = []
    for kick in np.asarray(kicks, dtype=float):
        earlier = reference[reference <= kick]
        if earlier.size == 0:
            raise MeasurementError(f"no reference crossing before the kick at {kick:.4g} s")
        phases.append(((kick - earlier[-1]) / period) % 1.0)
    return np.array(phases)


def isf_table(phases, steps, charge, largest_gap=0.15):
    """Sensitivity h (s/C, delay per charge into the node) at each phase, in phase order.

    Fails when the phases leave a gap of more than LARGEST_GAP of a cycle, or the charge is
    not a positive number."""
    phases = np.asarray(phases, dtype=float)
    steps = np.asarray(steps, dtype=float)
    if phases.shape != steps.shape or phases.size < 4:
        raise MeasurementError("an ISF needs four or more kicks, each with a phase and a step")
    if not (charge > 0 and math.isfinite(charge)):
        raise MeasurementError(f"kick charge {charge!r} must be positive")
    if not (np.all(np.isfinite(phases)) and np.all(np.isfinite(steps))):
        raise MeasurementError("ISF phases or steps are not finite")
    if np.any((phases < 0) | (phases >= 1)):
        raise MeasurementError("ISF phases must lie in [0, 1)")
    order = np.argsort(phases)
    phases, sensitivity = phases[order], steps[order] / charge
    gaps = np.diff(np.concatenate([phases, [phases[0] + 1]]))
    if gaps.max() > largest_gap:
        raise MeasurementError(f"the kicks leave {gaps.max():.2f} of a cycle without a sample")
    return phases, sensitivity


def isf_at(table, phases):
    """The ISF of TABLE (phases, h) at PHASES, interpolated around the cycle."""
    return np.interp(np.asarray(phases, dtype=float) % 1.0, table[0], table[1], period=1.0)


# device noise into the ring


def rate_densities(sensitivity, node, rail, rail_sensitivity):
    """White and flicker density of the timing drift rate (1/Hz) from one ring node's devices.

    SENSITIVITY is h at each sampled phase (s/C). NODE and RAIL map each device to its noise
    current densities (A/sqrt(Hz)) into the held node and the held rail at those phases, as
    arrays of shape (phases,) for "white" and (phases, frequencies) for "flicker". A device
    seen at both carries its current from one into the other, so its rate is
    h_node i - h_rail i. White noise adds as the mean square over the cycle, and flicker, which
    is slow, only through the mean over the cycle.
    """
    h = np.asarray(sensitivity, dtype=float)
    white = 0.0
    flicker = 0.0
    for device, densities in node.items():
        other = rail.get(device)
        w = h * densities["white"] - (rail_sensitivity * other["white"] if other else 0.0)
        f = h[:, None] * densities["flicker"] - (rail_sensitivity * other["flicker"] if other else 0.0)
        white = white + np.mean(w ** 2)
        flicker = flicker + np.mean(f, axis=0) ** 2
    return float(white), np.asarray(flicker, dtype=float)


def power_law(frequencies, values):
    """Least-squares fit of VALUES = a (1 MHz / f)^gamma; returns a and gamma."""
    frequencies = np.asarray(frequencies, dtype=float)
    values = np.asarray(values, dtype=float)
    if frequencies.size < 2 or frequencies.shape != values.shape:
        raise MeasurementError("a power law needs two or more points")
    if not (np.all(values > 0) and np.all(np.isfinite(values)) and np.all(frequencies > 0)):
        raise MeasurementError("a power law needs positive finite values")
    slope, offset = np.polyfit(np.log(1e6 / frequencies), np.log(values), 1)
    return float(np.exp(offset)), float(slope)


# integration


def integrate(frequencies, density, low=BAND_LOW_HZ, high=BAND_HIGH_HZ):
    """Integral of a one-sided DENSITY over [LOW, HIGH], taking it as a power law between points.

    The grid must reach both band edges. This is exact for a density that is a power law
    between the grid points, such as a flat floor or a 1/f^2 slope.
    """
    f = np.asarray(frequencies, dtype=float)
    s = np.asarray(density, dtype=float)
    if f.ndim != 1 or f.shape != s.shape or f.size < 2:
        raise MeasurementError("frequency and density must be vectors of one length")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(s))):
        raise MeasurementError("the density is not finite")
    if np.any(np.diff(f) <= 0) or f[0] <= 0:
        raise MeasurementError("frequencies must be positive and increasing")
    if np.any(s < 0):
        raise MeasurementError("a noise density can't be negative")
    if f[0] > low * (1 + 1e-9) or f[-1] < high * (1 - 1e-9) or not low < high:
        raise MeasurementError(f"the grid {f[0]:.4g} to {f[-1]:.4g} Hz does not cover {low:.4g} to {high:.4g} Hz")

    inside = (f > low) & (f < high)
    grid = np.concatenate([[low], f[inside], [high]])
    values = np.array([_between(x, f, s) for x in grid])
    total = 0.0
    for f0, f1, s0, s1 in zip(grid[:-1], grid[1:], values[:-1], values[1:]):
        total += _segment(f0, f1, s0, s1)
    return total


def _between(x, f, s):
    """S at X, a power law between the neighbouring grid points (straight where one is zero)."""
    i = min(max(int(np.searchsorted(f, x)) - 1, 0), f.size - 2)
    f0, f1, s0, s1 = f[i], f[i + 1], s[i], s[i + 1]
    if s0 > 0 and s1 > 0:
        return s0 * (x / f0) ** (math.log(s1 / s0) / math.log(f1 / f0))
    return s0 + (s1 - s0) * (x - f0) / (f1 - f0)


def _segment(f0, f1, s0, s1):
    if f1 <= f0:
        return 0.0
    if s0 <= 0 or s1 <= 0:
        return 0.5 * (s0 + s1) * (f1 - f0)
    k = math.log(s1 / s0) / math.log(f1 / f0)
    if abs(k + 1) < 1e-9:
        return s0 * f0 * math.log(f1 / f0)
    return s0 * f0 / (k + 1) * ((f1 / f0) ** (k + 1) - 1)


def rms_jitter(frequencies, timing_density, low=BAND_LOW_HZ, high=BAND_HIGH_HZ):
    """rms jitter (s) of a one-sided timing density S_theta (s^2/Hz) over [LOW, HIGH]."""
    return math.sqrt(integrate(frequencies, timing_density, low, high))


def ssb_dbc(timing_density, carrier_hz):
    """Single-sideband L(f) (dBc/Hz) of a one-sided timing density at CARRIER_HZ."""
    density = np.asarray(timing_density, dtype=float)
    with np.errstate(divide="ignore"):
        return 10 * np.log10(0.5 * (2 * np.pi * carrier_hz) ** 2 * density)


def timing_from_rate(frequencies, rate):
    """Timing density S_theta (s^2/Hz) of a drift rate with density RATE (1/Hz)."""
    f = np.asarray(frequencies, dtype=float)
    return np.asarray(rate, dtype=float) / (2 * np.pi * f) ** 2


# supply noise


def _slope(frequency_low, frequency_high, volts_low, volts_high, what):
    values = (frequency_low, frequency_high, volts_low, volts_high)
    if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
        raise MeasurementError(f"{what} needs two finite frequencies and voltages, got {values}")
    if not (frequency_low > 0 and frequency_high > 0):
        raise MeasurementError(f"{what} needs positive frequencies, got {values}")
    if volts_high == volts_low:
        raise MeasurementError(f"{what} needs two different voltages")
    return (frequency_high - frequency_low) / (volts_high - volts_low)


def supply_pushing(frequency_low, frequency_high, supply_low, supply_high):
    """Slope of the ring's frequency with its supply (Hz/V) from a run at each of two supplies."""
    if not (isinstance(supply_low, (int, float)) and isinstance(supply_high, (int, float))
            and supply_low > 0 and supply_high > 0):
        raise MeasurementError(f"supply pushing needs positive supplies, got {supply_low!r} and {supply_high!r}")
    return _slope(frequency_low, frequency_high, supply_low, supply_high, "supply pushing")


def rail_sensitivity(frequency_low, frequency_high, rail_low, rail_high):
    """Slope of the ring's frequency with vring (Hz/V) from two runs at nearby vctrl, where only
    the rail moves."""
    if not (isinstance(rail_low, (int, float)) and isinstance(rail_high, (int, float))
            and rail_low > 0 and rail_high > 0):
        raise MeasurementError(f"the rail sensitivity needs positive rail levels, got {rail_low!r} and {rail_high!r}")
    return _slope(frequency_low, frequency_high, rail_low, rail_high, "the rail sensitivity")


def direct_pushing(pushing, sensitivity, line):
    """The part of the static PUSHING (Hz/V) that does not pass through vring: the whole slope
    less the rail's SENSITIVITY (Hz/V) times its static change per volt of vdd (LINE)."""
    values = (pushing, sensitivity, line)
    if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
        raise MeasurementError(f"the direct pushing needs finite slopes, got {values}")
    return pushing - sensitivity * line


def flat_density(frequencies, rms, low=BAND_LOW_HZ, high=BAND_HIGH_HZ):
    """One-sided density (V^2/Hz) that spreads RMS evenly over [LOW, HIGH], zero outside."""
    f = np.asarray(frequencies, dtype=float)
    if not (rms > 0 and math.isfinite(rms)) or not 0 < low < high:
        raise MeasurementError(f"a flat density needs a positive rms and band, got {rms!r} over {low} to {high} Hz")
    inside = (f >= low * (1 - 1e-9)) & (f <= high * (1 + 1e-9))
    return np.where(inside, rms ** 2 / (high - low), 0.0)


def supply_timing(frequencies, pushing_hz_per_v, carrier_hz, density):
    """Free-running timing density (s^2/Hz) of a ring whose frequency follows a noise voltage of
    DENSITY (V^2/Hz) by PUSHING_HZ_PER_V, a number or one complex gain at each frequency."""
    gain = np.asarray(pushing_hz_per_v)
    if not (np.all(np.isfinite(gain)) and carrier_hz > 0 and math.isfinite(carrier_hz)):
        raise MeasurementError(f"supply timing needs a finite pushing and carrier, got {pushing_hz_per_v!r}, "
                               f"{carrier_hz!r}")
    return timing_from_rate(frequencies, np.abs(gain / carrier_hz) ** 2 * np.asarray(density, dtype=float))


def supply_gain(rejection, sensitivity, direct):
    """Frequency per volt of vdd (Hz/V, complex) at each point of REJECTION (vring/vdd): the
    rail's share through the regulator plus the DIRECT paths. Both come from the same vdd, so
    they add as amplitudes."""
    rejection = np.asarray(rejection)
    if not (np.all(np.isfinite(rejection)) and math.isfinite(sensitivity) and math.isfinite(direct)):
        raise MeasurementError("the supply gain needs a finite rejection, sensitivity and direct pushing")
    return sensitivity * rejection + direct


def tolerated_supply(jitter_s, rms=SUPPLY_NOISE_V, target_s=1e-12):
    """Flat supply noise (V rms) that gives TARGET_S of jitter, from the JITTER_S that RMS gives."""
    if not (jitter_s > 0 and math.isfinite(jitter_s)):
        raise MeasurementError(f"supply jitter {jitter_s!r} must be positive")
    return rms * target_s / jitter_s


# AC and .noise sweeps on the jitter grid


def _sweep(frequencies, values, grid):
    f = np.asarray(frequencies, dtype=float)
    grid = np.asarray(grid, dtype=float)
    if f.ndim != 1 or f.size < 2 or np.shape(values) != f.shape:
        raise MeasurementError("a sweep needs two or more frequencies, each with a value")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(values))):
        raise MeasurementError("the sweep holds non-finite values")
    if f[0] <= 0 or np.any(np.diff(f) <= 0):
        raise MeasurementError("the sweep's frequencies must be positive and increasing")
    if grid.min() < f[0] * (1 - 1e-9) or grid.max() > f[-1] * (1 + 1e-9):
        raise MeasurementError(f"the sweep {f[0]:.4g} to {f[-1]:.4g} Hz does not cover the grid "
                               f"{grid.min():.4g} to {grid.max():.4g} Hz")
    return np.log(f), np.log(np.clip(grid, f[0], f[-1]))


def density_on_grid(grid, frequencies, density):
    """A positive DENSITY swept at FREQUENCIES, at GRID, straight in log-log between points."""
    density = np.asarray(density, dtype=float)
    known, wanted = _sweep(frequencies, density, grid)
    if np.any(density <= 0):
        raise MeasurementError("a swept density must be positive")
    return np.exp(np.interp(wanted, known, np.log(density)))


def response_on_grid(grid, frequencies, response):
    """A complex RESPONSE swept at FREQUENCIES, at GRID, its gain in dB and its unwrapped phase
    each straight in log f between points."""
    response = np.asarray(response, dtype=complex)
    known, wanted = _sweep(frequencies, response, grid)
    if np.any(response == 0):
        raise MeasurementError("a swept response must not be zero")
    gain = np.interp(wanted, known, np.log(np.abs(response)))
    phase = np.interp(wanted, known, np.unwrap(np.angle(response)))
    return np.exp(gain + 1j * phase)


def worst_rejection(frequencies, rejection, low=BAND_LOW_HZ, high=BAND_HIGH_HZ):
    """The least rejection over [LOW, HIGH]: the largest |REJECTION| in dB and its frequency."""
    f = np.asarray(frequencies, dtype=float)
    magnitude = np.abs(np.asarray(rejection))
    inside = (f >= low * (1 - 1e-9)) & (f <= high * (1 + 1e-9))
    if f.shape != magnitude.shape or not np.any(inside) or not np.all(np.isfinite(magnitude[inside])):
        raise MeasurementError("the rejection has no finite point in the band")
    index = np.flatnonzero(inside)[np.argmax(magnitude[inside])]
    return 20 * math.log10(magnitude[index]), float(f[index])


# loop transfers


def loop_point(corner: CornerModel, band, icp, div_sel):
    """What the transfers need at the lock point of BAND with code ICP, or None where the
    band can't lock or the loop has no phase margin there, which leaves no locked noise."""
    figures = loop_figures(corner, band, icp, div_sel)
    if not all(math.isfinite(figures[k]) for k in ("vctrl", "icp_a", "kvco_hz")):
        return None
    if not figures["phase_margin_deg"] > 0:
        return None
    kvco = figures["kvco_hz"]
    return {
        **figures,
        "code": icp,
        "divide": DIVIDE[div_sel],
        "polarity": corner.pump_sign * (1 if kvco < 0 else -1),
        "r_ohm": corner.r_ohm, "c1_f": corner.c1_f, "c2_f": corner.c2_f,
        "period": 1 / corner.fref,
    }


def loop_system(point):
    """The model's sampled open loop L(z) at a lock point of loop_point, with the ring's gain as
    the loop sees it through the regulator (its midband share) and the regulator's pole."""
    return sampled_loop(point["icp_a"], point["kvco_loop_hz"], point["r_ohm"], point["c1_f"], point["c2_f"],
                        point["divide"], point["period"], point["polarity"], point["pole_hz"])


def transfers(point, frequencies):
    """|H|^2 from each source to the output's timing, at FREQUENCIES.

    vco: free-running timing to output timing, 1/(1 + L).
    reference: reference edge timing to output timing, L/(1 + L).
    pump: current into vctrl (A) to output timing (s), L/(1 + L) T/Icp.
    resistor: voltage in series with R (V) to output timing (s), through C2's share of the
    filter, the regulator, the VCO's gain and 1/(1 + L).
    L is the model's sampled open loop at the lock point, and H = L/(1 + L) its closed loop.
    """
    f = np.asarray(frequencies, dtype=float)
    loop = loop_system(point)
    closed = respond(control.feedback(loop, 1), f)
    rejection = respond(control.feedback(1, loop), f)
    s = 2j * np.pi * f
    r, c1, c2 = point["r_ohm"], point["c1_f"], point["c2_f"]
    carrier = point["divide"] / point["period"]
    share = c1 / (c1 + c2 + s * r * c1 * c2)
    rail = 1 / (1 + s / (2 * np.pi * point["pole_hz"]))
    resistor = abs(point["kvco_loop_hz"]) / carrier * share * rail / s * rejection
    return {
        "vco": np.abs(rejection) ** 2,
        "reference": np.abs(closed) ** 2,
        "pump": np.abs(closed * point["period"] / point["icp_a"]) ** 2,
        "resistor": np.abs(resistor) ** 2,
    }


def resistor_density(r_ohm, celsius):
    """One-sided thermal voltage density 4kTR (V^2/Hz)."""
    return 4 * BOLTZMANN * (celsius + 273.15) * r_ohm


def gated(white, flicker, share):
    """Density of a noise current that only reaches vctrl for SHARE of each reference period:
    the white part scales with the share and the slow part with its square."""
    return share * np.asarray(white, dtype=float) + share ** 2 * np.asarray(flicker, dtype=float)


def output_densities(point, frequencies, vco_timing, pump_current, bias_current, reference_timing,
                     regulator_timing, celsius, supply_timing):
    """Output timing density (s^2/Hz) of each source and their sum, at FREQUENCIES, and of the
    supply, which goes through the VCO's transfer and stays out of the sum. The regulator's
    noise moves the ring as its own noise does."""
    gains = transfers(point, frequencies)
    parts = {
        "vco": gains["vco"] * vco_timing,
        "pump": gains["pump"] * pump_current,
        "resistor": gains["resistor"] * resistor_density(point["r_ohm"], celsius),
        "bias": gains["pump"] * bias_current,
        "reference": gains["reference"] * reference_timing,
        "regulator": gains["vco"] * np.asarray(regulator_timing, dtype=float),
    }
    parts["total"] = sum(parts[name] for name in SOURCES)
    parts["supply"] = gains["vco"] * np.asarray(supply_timing, dtype=float)
    return parts


def write_phase_noise(path, frequencies, parts, carrier_hz, writer):
    """phase_noise.csv: L(f) of each source, their total and the supply term at the output (dBc/Hz)."""
    lines = [f"# written by {writer}: single-sideband L(f) at the output in dBc/Hz, "
             f"a model estimate from the ISF and .noise, carrier {carrier_hz / 1e9:.3f} GHz, "
             f"supply from {SUPPLY_NOISE_V * 1e3:g} mV rms flat over {BAND_LOW_HZ / 1e3:g} kHz to "
             f"{BAND_HIGH_HZ / 1e6:g} MHz",
             "frequency_hz," + ",".join(COLUMNS)]
    columns = [ssb_dbc(parts[name], carrier_hz) for name in COLUMNS]
    for index, frequency in enumerate(frequencies):
        lines.append(f"{frequency:.6e}," + ",".join(f"{column[index]:.3f}" for column in columns))
    path.write_text("\n".join(lines) + "\n")
