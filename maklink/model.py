"""Sampled model of the maklink loop at one corner, with its parameters from the block benches."""

import json
import math
import warnings
from dataclasses import dataclass, field, fields, replace
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

DIVIDE = {0: 14, 1: 16, 2: 18}
BANDS = 16
TAPS = (1, 2, 3)

# Outside the pump bench's range the output devices lose their headroom. We fade each current
# to zero over the last 0.1 V before its rail, a guess that only matters in a cold start.
COMPLIANCE_V = 0.1

# Force switch resistance, from the switch sizes in the filter and bias netlists
# (about 100 ohm for each transmission gate plus the ladder), not a measurement.
FORCE_C1_OHM = 300.0
FORCE_VCTRL_OHM = 1500.0

# integration steps a reference period, besides the pulse and feedback edges
SUBSTEPS = 40

REGULATOR_KEYS = ("pole_hz", "midband", "slow_s")
# The doublet's state stays in a plant whose band has none, where it carries no weight
NO_DOUBLET_S = 1e-6


class ModelError(ValueError):
    pass


@dataclass
class CornerModel:
    """What the model needs at one corner, measured by block benches at that corner."""

    name: str
    vdd: float
    fref: float
    r_ohm: float
    c1_f: float
    c2_f: float
    pump_vctrl: list
    pump_codes: list
    i_up: list
    i_dn: list
    pump_sign: int
    q_offset: float
    q_code: int
    t_on: float
    band_vctrl: list
    band_hz: list
    taps: dict
    generator: str = ""
    notes: dict = field(default_factory=dict)
    lock_tables: dict = field(default_factory=dict)
    regulators: dict = field(default_factory=dict)

    def __post_init__(self):
        self.taps = {int(key): float(value) for key, value in dict(self.taps).items()}
        try:
            self.lock_tables = {int(band): {"vctrl": [float(v) for v in table["vctrl"]],
                                            "hz": [float(f) for f in table["hz"]]}
                                for band, table in dict(self.lock_tables).items()}
        except (TypeError, ValueError, KeyError) as exc:
            raise ModelError(f"lock_tables must map bands to vctrl and hz lists: {exc}") from exc
        try:
            self.regulators = {int(band): {key: float(entry[key]) for key in REGULATOR_KEYS}
                               for band, entry in dict(self.regulators).items()}
        except (TypeError, ValueError, KeyError) as exc:
            raise ModelError(f"regulators must map bands to {', '.join(REGULATOR_KEYS)}: {exc}") from exc
        self.validate()
        self._up = np.array(self.i_up, dtype=float)
        self._dn = np.array(self.i_dn, dtype=float)
        self._codes = np.array(self.pump_codes, dtype=float)
        self._pump_v = np.array(self.pump_vctrl, dtype=float)
        self._band_v = np.array(self.band_vctrl, dtype=float)
        low, high = self.band_vctrl[0] - 0.1, self.band_vctrl[-1] + 0.1
        self._curves = [_curve(self.band_vctrl, row, self.taps[2], low, high) for row in self.band_hz]
        # A table measured near lock spans a few tens of mV, too little to trust a curvature
        # far out, so its band runs straight beyond the outer points.
        for band, table in self.lock_tables.items():
            volts = table["vctrl"]
            self._curves[band] = _curve(volts, table["hz"], float(np.mean(volts)), volts[0], volts[-1])
        self._pump_cache = {}

    def validate(self):
        def grid(values, label, least=2):
            array = np.asarray(values, dtype=float)
            if array.ndim != 1 or array.size < least or not np.all(np.isfinite(array)) or np.any(np.diff(array) <= 0):
                raise ModelError(f"{label} must be an increasing list of {least} or more numbers")
            return array

        for label in ("vdd", "fref", "r_ohm", "c1_f", "c2_f", "t_on"):
            value = getattr(self, label)
            if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
                raise ModelError(f"{label} must be a positive number, got {value!r}")
        if not isinstance(self.q_offset, (int, float)) or not math.isfinite(self.q_offset):
            raise ModelError(f"q_offset must be a number, got {self.q_offset!r}")
        if self.pump_sign not in (1, -1):
            raise ModelError(f"pump_sign must be +1 or -1, got {self.pump_sign!r}")
        volts = grid(self.pump_vctrl, "pump_vctrl")
        codes = grid(self.pump_codes, "pump_codes", least=1)
        if codes[0] <= 0 or codes[-1] > 63:
            raise ModelError("pump_codes must lie in 1..63")
        if self.q_code not in range(1, 64):
            raise ModelError(f"q_code must lie in 1..63, got {self.q_code!r}")
        for label in ("i_up", "i_dn"):
            table = np.asarray(getattr(self, label), dtype=float)
            if table.shape != (codes.size, volts.size) or not np.all(np.isfinite(table)) or np.any(table <= 0):
                raise ModelError(f"{label} must be positive currents, one row for each code and a column for each vctrl")
        grid(self.band_vctrl, "band_vctrl")
        table = np.asarray(self.band_hz, dtype=float)
        if table.shape != (BANDS, len(self.band_vctrl)) or not np.all(np.isfinite(table)) or np.any(table <= 0):
            raise ModelError("band_hz must hold 16 rows of positive frequencies, one column for each band_vctrl")
        if sorted(self.taps) != list(TAPS) or not all(0 < v < self.vdd for v in self.taps.values()):
            raise ModelError(f"taps must give voltages inside the supply for 1, 2 and 3, got {self.taps}")
        for band, table in self.lock_tables.items():
            if band not in range(BANDS):
                raise ModelError(f"lock table for band {band}, outside 0..{BANDS - 1}")
            volts = grid(table["vctrl"], f"the lock table of band {band}")
            hz = np.asarray(table["hz"], dtype=float)
            if hz.shape != volts.shape or not np.all(np.isfinite(hz)) or np.any(hz <= 0):
                raise ModelError(f"the lock table of band {band} must give a positive frequency at each vctrl")
        for band, entry in self.regulators.items():
            if band not in range(BANDS):
                raise ModelError(f"regulator for band {band}, outside 0..{BANDS - 1}")
            if not (math.isfinite(entry["pole_hz"]) and entry["pole_hz"] > 0):
                raise ModelError(f"the regulator of band {band} needs a positive pole, got {entry['pole_hz']}")
            if not 0 < entry["midband"] <= 1.5 or not (math.isfinite(entry["slow_s"]) and entry["slow_s"] >= 0):
                raise ModelError(f"the regulator of band {band} has midband {entry['midband']} and slow_s {entry['slow_s']}")

    # storage

    def to_json(self, path):
        record = {item.name: getattr(self, item.name) for item in fields(self)}
        record["taps"] = {str(key): value for key, value in self.taps.items()}
        record["lock_tables"] = {str(key): value for key, value in self.lock_tables.items()}
        record["regulators"] = {str(key): value for key, value in self.regulators.items()}
        Path(path).write_text(json.dumps(record, indent=1) + "\n")

    @classmethod
    def from_json(cls, path):
        path = Path(path)
        try:
            record = json.loads(path.read_text())
        except FileNotFoundError as exc:
            raise ModelError(f"missing corner model {path}") from exc
        except (json.JSONDecodeError, UnicodeDecodeError) as exc:
            raise ModelError(f"corner model {path} is not JSON: {exc}") from exc
        if not isinstance(record, dict):
            raise ModelError(f"corner model {path} holds no object")
        names = {item.name for item in fields(cls)}
        required = {item.name for item in fields(cls)} - {"generator", "notes", "lock_tables", "regulators"}
        missing = required - set(record)
        unknown = set(record) - names
        if missing or unknown:
            raise ModelError(f"corner model {path}: missing {sorted(missing)}, unknown {sorted(unknown)}")
        try:
            return cls(**record)
        except (TypeError, ValueError, AttributeError) as exc:
            raise ModelError(f"corner model {path}: {exc}") from exc

    def moved(self, gain=1.0, frequency=1.0):
        """The same corner with the VCO gain scaled about the mid tap and the bank scaled."""
        rows = []
        for band in range(BANDS):
            mid = self.vco_hz(band, self.taps[2])
            rows.append([frequency * (mid + gain * (f - mid)) for f in self.band_hz[band]])
        tables = {}
        for band, table in self.lock_tables.items():
            mid = self.vco_hz(band, self.taps[2])
            tables[band] = {"vctrl": table["vctrl"], "hz": [frequency * (mid + gain * (f - mid)) for f in table["hz"]]}
        return replace(self, band_hz=rows, lock_tables=tables,
                       notes={**self.notes, "moved": {"gain": gain, "frequency": frequency}})

    def near_lock(self, band, volts, hz):
        """The same corner with BAND tuned by points measured near lock (vctrl VOLTS, frequency
        HZ) in place of its row through the force taps. Points already there for the band are
        kept, so two cases that lock in one band both count."""
        table = self.lock_tables.get(band, {"vctrl": [], "hz": []})
        points = dict(zip(table["vctrl"], table["hz"]))
        points.update(zip((float(v) for v in volts), (float(f) for f in hz)))
        merged = sorted(points.items())
        tables = {**self.lock_tables, band: {"vctrl": [v for v, _ in merged], "hz": [f for _, f in merged]}}
        return replace(self, lock_tables=tables)

    def with_regulator(self, band, pole_hz, midband, slow_s):
        """The same corner with the regulator's response from vctrl to vring measured at BAND's
        lock point: a single pole, and the reference filter's doublet as the share MIDBAND of the
        DC gain that is left above 1 / (2 pi SLOW_S)."""
        entry = {"pole_hz": float(pole_hz), "midband": float(midband), "slow_s": float(slow_s)}
        return replace(self, regulators={**self.regulators, int(band): entry})

    def regulator(self, band):
        """(pole_hz, midband, slow_s) of BAND, from the nearest band measured, or None without any."""
        if not self.regulators:
            return None
        nearest = min(self.regulators, key=lambda measured: (abs(measured - band), measured))
        entry = self.regulators[nearest]
        return entry["pole_hz"], entry["midband"], entry["slow_s"]

    # pump

    def pump_current(self, vctrl, code):
        """UP and DN currents (A, positive) at VCTRL and CODE, linear in code between measured codes."""
        if code <= 0:
            return 0.0, 0.0
        key = (round(vctrl, 4), code)
        if key not in self._pump_cache:
            if len(self._pump_cache) > 100000:
                self._pump_cache.clear()
            self._pump_cache[key] = self._pump_current(key[0], code)
        return self._pump_cache[key]

    def _pump_current(self, vctrl, code):
        v = min(max(vctrl, self._pump_v[0]), self._pump_v[-1])
        unit_up = [np.interp(v, self._pump_v, row) / c for row, c in zip(self._up, self._codes)]
        unit_dn = [np.interp(v, self._pump_v, row) / c for row, c in zip(self._dn, self._codes)]
        up = code * np.interp(code, self._codes, unit_up)
        dn = code * np.interp(code, self._codes, unit_dn)
        up *= min(1.0, max(vctrl, 0.0) / COMPLIANCE_V)
        dn *= min(1.0, max(self.vdd - vctrl, 0.0) / COMPLIANCE_V)
        return float(up), float(dn)

    def offset_charge(self, code):
        """Net charge a cycle into vctrl at zero phase error, scaled with the code."""
        return self.q_offset * code / self.q_code

    # oscillator

    def vco_hz(self, band, vctrl):
        """VCO frequency of BAND at VCTRL: a quadratic through the band's table, straight beyond it
        (0.1 V beyond the force taps, or from the outer points of a table near lock)."""
        a2, a1, a0, centre, low, high = self._curves[band]
        v = min(max(vctrl, low), high)
        x = v - centre
        f = a0 + x * (a1 + x * a2) + (a1 + 2 * a2 * x) * (vctrl - v)
        return max(f, 0.05 * a0)

    def kvco(self, band, vctrl):
        """Local VCO gain (Hz/V, negative for this ring)."""
        a2, a1, _, centre, low, high = self._curves[band]
        v = min(max(vctrl, low), high)
        return a1 + 2 * a2 * (v - centre)

    def lock_vctrl(self, band, target_hz):
        """vctrl at which BAND runs at TARGET_HZ, or nan where the band can't reach it."""
        g = lambda v: self.vco_hz(band, v) - target_hz
        low, high = 0.0, self.vdd
        if g(low) * g(high) > 0:
            return float("nan")
        return float(brentq(g, low, high, xtol=1e-7))


def _curve(volts, hz, centre, low, high):
    """Quadratic (a2, a1, a0) about CENTRE through a band's table, with the span it holds over."""
    volts = np.asarray(volts, dtype=float)
    fitted = np.polyfit(volts - centre, hz, min(2, volts.size - 1))
    a2, a1, a0 = (float(c) for c in np.pad(fitted, (3 - fitted.size, 0)))
    return a2, a1, a0, float(centre), float(low), float(high)


# filter, as dx/dt = A x + B u with x = (vctrl, top of C1) and u = (pump current, tap voltage).
# With a regulator, x gains the rail's fast state, which follows vctrl through the pole, and the
# doublet's slow state, which follows the fast one.


def _filter_matrices(corner, vforce, regulator=None):
    r, c1, c2 = corner.r_ohm, corner.c1_f, corner.c2_f
    g1 = 1 / FORCE_C1_OHM if vforce else 0.0
    g2 = 1 / FORCE_VCTRL_OHM if vforce else 0.0
    size = 2 if regulator is None else 4
    a = np.zeros((size, size))
    b = np.zeros((size, 2))
    a[:2, :2] = [[-(1 / r + g2) / c2, 1 / (r * c2)],
                 [1 / (r * c1), -(1 / r + g1) / c1]]
    b[:2] = [[1 / c2, g2 / c2],
             [0.0, g1 / c1]]
    if regulator is not None:
        fast = 1 / (2 * math.pi * regulator[0])
        slow = regulator[2] if regulator[2] > 0 else NO_DOUBLET_S
        a[2, 0], a[2, 2] = 1 / fast, -1 / fast
        a[3, 2], a[3, 3] = 1 / slow, -1 / slow
    return a, b


_modes = {}


def _discrete(corner, vforce, span, regulator=None):
    """Phi = e^(A t) and Gamma = integral of e^(A s) B over t, from A's eigenvectors (A has real
    eigenvalues, one of them zero while nothing forces the filter). Where the eigenvectors are
    nearly parallel, as when the rail's pole meets the filter's, the matrix exponential is used."""
    key = (corner.r_ohm, corner.c1_f, corner.c2_f, bool(vforce), regulator)
    if key not in _modes:
        if len(_modes) > 64:
            _modes.clear()
        a, b = _filter_matrices(corner, vforce, regulator)
        values, vectors = np.linalg.eig(a)
        if np.all(np.abs(values.imag) < 1e-9 * np.max(np.abs(values))) and np.linalg.cond(vectors.real) < 1e8:
            _modes[key] = (values.real, vectors.real, np.linalg.inv(vectors.real), b)
        else:
            _modes[key] = (None, a, None, b)
    values, vectors, inverse, b = _modes[key]
    if values is None:
        from scipy.linalg import expm
        size = vectors.shape[0]
        block = np.zeros((size + 2, size + 2))
        block[:size, :size] = vectors * span
        block[:size, size:] = b * span
        whole = expm(block)
        phi, gamma = whole[:size, :size], whole[:size, size:]
    else:
        z = values * span
        growth = np.exp(z)
        # (e^z - 1) / z, and 1 at z = 0
        ramp = np.where(np.abs(z) > 1e-9, np.expm1(z) / np.where(z == 0, 1, z), 1 + z / 2) * span
        phi = vectors @ np.diag(growth) @ inverse
        gamma = vectors @ np.diag(ramp) @ inverse @ b
    return tuple(map(tuple, phi.tolist())), tuple(map(tuple, gamma.tolist()))


class Plant:
    """The analog loop as the controller sees it, advanced one reference period at a time.

    The PFD is a tri-state machine: the reference edge sets UP, the feedback edge sets DN, and
    both clear t_on after the later one. While both are set the pump delivers the measured net
    charge at zero phase error, so the pulse currents are counted only for the exclusive part.
    A starting state (vctrl, c1top, phase_error) is taken at a reference edge: with a negative
    phase error the DN pulse before that edge is already in vctrl.
    """

    def __init__(self, corner: CornerModel, vctrl: float | None = None, c1top: float | None = None,
                 phase_error: float = 0.0, band: int = 8, div_sel: int = 1):
        self.corner = corner
        self.reference_period = 1 / corner.fref
        start = corner.taps[2] if vctrl is None else float(vctrl)
        # the regulator's states start settled at vctrl
        self.state = (start, start if c1top is None else float(c1top)) + ((start, start) if corner.regulators else ())
        self.band = band
        self.divide = DIVIDE[div_sel]
        self.phase_error = float(phase_error)
        self._cache = {}

        # divider phase in VCO cycles since the last feedback edge, and the PFD state
        f = corner.vco_hz(band, self.drive())
        self._up = False
        self._dn = False
        self._clear_at = None
        self._last_feedback = None
        if phase_error >= 0:
            self._cycles = self.divide - f * phase_error
        else:
            self._cycles = -f * phase_error
            self._dn = True
            self._last_feedback = phase_error
        self._next_count = max(2, 2 * math.ceil(self._cycles / 2 - 1e-9))
        self._carry = []

    @property
    def vctrl(self):
        return self.state[0]

    @vctrl.setter
    def vctrl(self, value):
        self.state = (float(value),) + self.state[1:]

    @property
    def c1top(self):
        return self.state[1]

    @c1top.setter
    def c1top(self, value):
        self.state = (self.state[0], float(value)) + self.state[2:]

    def drive(self, state=None):
        """The vctrl that the ring follows: vctrl itself, or with a regulator its fast state
        and the doublet's slow one, weighted by the midband share."""
        state = self.state if state is None else state
        if len(state) == 2:
            return state[0]
        midband = self.corner.regulator(self.band)[1]
        return midband * state[2] + (1 - midband) * state[3]

    @property
    def vco_hz(self):
        return self.corner.vco_hz(self.band, self.drive())

    def drift(self, span, current=0.0):
        """Advance the filter and regulator alone by SPAN at a constant CURRENT into vctrl."""
        self.state = self._advance(span, current, 0, 0.0)

    def shift_reference(self, seconds: float) -> None:
        """Phase step of the reference: a positive step delays the reference edges.

        The model keeps the reference edge at each period's start, so the step moves the
        oscillator and divider the other way by the cycles they run in that time. A feedback
        edge that the step moves before the period's start is taken as already seen (DN set),
        and cnt_clk edges moved there come at the start of the next period.
        """
        frequency = self.vco_hz
        start = self._cycles
        self._cycles = max(self._cycles + frequency * seconds, 0.0)
        if self._last_feedback is not None:
            self._last_feedback = min(self._last_feedback - seconds, 0.0)
        while self._next_count <= min(self._cycles, self.divide):
            self._carry.append(0.0)
            self._next_count += 2
        if self._cycles >= self.divide:
            self._cycles -= self.divide
            self._next_count = max(2, 2 * math.ceil(self._cycles / 2 - 1e-9))
            self._set_feedback(-self._cycles / frequency)
        elif self._cycles < start:
            self._next_count = max(2, 2 * math.ceil(self._cycles / 2 - 1e-9))

    def _flow(self, code, cp_en):
        """Current into vctrl now from the PFD state."""
        if not cp_en or not (self._up or self._dn):
            return 0.0
        if self._up and self._dn:
            return self.corner.offset_charge(code) / self.corner.t_on
        up, dn = self.corner.pump_current(self.vctrl, code)
        sign = self.corner.pump_sign
        return sign * ((dn if self._dn else 0.0) - (up if self._up else 0.0))

    def _advance(self, span, current, vforce, tap):
        """Filter and regulator state after SPAN seconds at constant CURRENT, exactly."""
        regulator = self.corner.regulator(self.band)
        key = (round(span * 1e18), vforce, regulator)
        if key not in self._cache:
            if len(self._cache) > 4096:
                self._cache.clear()
            self._cache[key] = _discrete(self.corner, vforce, span, regulator)
        phi, gamma = self._cache[key]
        # plain floats: numpy's BLAS would start a thread pool for each small product
        state = self.state
        found = [sum(p * x for p, x in zip(row, state)) + g[0] * current + g[1] * tap for row, g in zip(phi, gamma)]
        top = self.corner.vdd
        found[0] = min(max(found[0], 0.0), top)
        found[1] = min(max(found[1], 0.0), top)
        return tuple(found)

    def _set_feedback(self, time):
        self._dn = True
        self._last_feedback = time
        if self._up and self._clear_at is None:
            self._clear_at = time + self.corner.t_on

    def _set_reference(self):
        self._up = True
        if self._dn and self._clear_at is None:
            self._clear_at = self.corner.t_on

    def step(self, band: int, icp: int, div_sel: int, cp_en: bool, vforce: int,
             reference: bool = True) -> list[float]:
        """Advance one reference period. Returns the times (s, from this period's start, each in
        [0, reference_period)) of the cnt_clk rising edges (VCO/2) inside it. reference=False
        means that no reference edge arrives at the start of this period (a stopped reference)."""
        if band not in range(BANDS) or icp not in range(64) or div_sel not in DIVIDE or vforce not in range(4):
            raise ModelError(f"codes out of range: band {band}, icp {icp}, div_sel {div_sel}, vforce {vforce}")
        period = self.reference_period
        self.band = band
        self.divide = DIVIDE[div_sel]
        # a new modulus takes effect at once; a count already past it ends now
        self._cycles = min(self._cycles, self.divide - 1e-9)
        tap = self.corner.taps[vforce] if vforce else 0.0
        feedback = []
        counts, self._carry = self._carry, []

        earlier = self._last_feedback
        if reference:
            self._set_reference()

        time = 0.0
        substep = period / SUBSTEPS
        while time < period:
            if self._clear_at is not None and self._clear_at <= time:
                self._up = self._dn = False
                self._clear_at = None
            end = min(time + substep, period)
            if self._clear_at is not None and time <= self._clear_at < end:
                end = max(self._clear_at, time + 1e-16)
            current = self._flow(icp, cp_en)
            state = self._advance(end - time, current, vforce, tap)
            f0 = self.corner.vco_hz(band, self.drive())
            f1 = self.corner.vco_hz(band, self.drive(state))
            gained = 0.5 * (f0 + f1) * (end - time)

            if self._cycles + gained >= self.divide:
                # the feedback edge falls inside: stop there, because DN turns on or UP off
                share = (self.divide - self._cycles) / gained
                hit = time + min(max(share, 0.0), 1.0) * (end - time)
                for _ in range(2):
                    state = self._advance(hit - time, current, vforce, tap)
                    f1 = self.corner.vco_hz(band, self.drive(state))
                    gained = 0.5 * (f0 + f1) * (hit - time)
                    slope = max(f1, 1.0)
                    hit = min(max(hit + (self.divide - self._cycles - gained) / slope, time), end)
                state = self._advance(hit - time, current, vforce, tap)
                counts += self._count_edges(time, hit, self.divide)
                self.state = state
                time = hit
                self._cycles = 0.0
                self._next_count = 2
                feedback.append(time)
                self._set_feedback(time)
                continue

            counts += self._count_edges(time, end, self._cycles + gained)
            self._cycles += gained
            self.state = state
            time = end
            if self._clear_at is not None and time >= self._clear_at:
                self._up = self._dn = False
                self._clear_at = None

        # pair this period's reference edge with the nearest feedback edge
        if reference:
            candidates = feedback[:1] + ([earlier] if earlier is not None else [])
            if candidates:
                self.phase_error = float(min(candidates, key=abs))
        if self._last_feedback is not None:
            self._last_feedback -= period
        if self._clear_at is not None:
            self._clear_at -= period
        # an edge that rounds onto the period's end belongs to the next period
        self._carry = [t - period for t in counts if t >= period]
        return [max(t, 0.0) for t in counts if t < period]

    def _count_edges(self, start, end, cycles_end):
        """cnt_clk edges (every second VCO cycle) between START and END, by linear interpolation."""
        edges = []
        cycles_start = self._cycles
        while self._next_count <= cycles_end + 1e-12 and cycles_end > cycles_start:
            share = (self._next_count - cycles_start) / (cycles_end - cycles_start)
            edges.append(start + min(max(share, 0.0), 1.0) * (end - start))
            self._next_count += 2
        return edges


# open loop
# control is imported where it is used, because it takes over a second of CPU to import and
# every cocotb run of the plant imports this module.


def continuous_loop(icp_a, kvco_hz, r_ohm, c1_f, c2_f, divide, pole_hz=math.inf):
    """L(s) = Icp Z(s) Kvco / (s N) with Kvco in Hz/V, which is (Icp/2pi) Z(s) Kvco_rad / (s N),
    as G (1 + s tz) / (s^2 (1 + s tp)), times 1 / (1 + s tr) for a regulator pole at POLE_HZ."""
    total = c1_f + c2_f
    tz = r_ohm * c1_f
    tp = r_ohm * c1_f * c2_f / total
    gain = icp_a * abs(kvco_hz) / (divide * total)
    tr = 1 / (2 * math.pi * pole_hz)
    import control
    return control.tf([gain * tz, gain], np.polymul([tp, 1, 0, 0], [tr, 1]))


def continuous_open_loop(frequency_hz, icp_a, kvco_hz, r_ohm, c1_f, c2_f, divide, pole_hz=math.inf):
    s = 2j * np.pi * np.asarray(frequency_hz, dtype=float)
    return continuous_loop(icp_a, kvco_hz, r_ohm, c1_f, c2_f, divide, pole_hz)(s)


def sampled_loop(icp_a, kvco_hz, r_ohm, c1_f, c2_f, divide, period, polarity=1, pole_hz=math.inf):
    """L(z) of the sampling PFD, with the pump charge of each edge as an impulse into the filter.

    L(s) = G (1 + s tz) / (s^2 (1 + s tp)) has the impulse response G (t + (tz - tp)(1 - e^(-t/tp))),
    whose samples give L(z) = T G [T z / (z - 1)^2 + (tz - tp)(z / (z - 1) - z / (z - a))]
    = T G z ((T + d) z - (a T + d)) / ((z - 1)^2 (z - a)) with a = e^(-T/tp) and d = (tz - tp)(1 - a).

    A regulator pole at POLE_HZ (tr = 1 / (2 pi POLE_HZ)) between vctrl and the ring gives
    L(s) = G (1 + s tz) / (s^2 (1 + s tp)(1 + s tr)). Its partial fractions are
    G [1/s^2 + c0/s + c1/(s + 1/tp) + c2/(s + 1/tr)] with c0 = tz - tp - tr,
    c1 = tp (tp - tz) / (tp - tr) and c2 = tr (tr - tz) / (tr - tp), so the impulse response
    G (t + c0 + c1 e^(-t/tp) + c2 e^(-t/tr)) gains one exponential, c0 + c1 + c2 = 0 keeps it at
    zero for t = 0, and L(z) = T G [T z / (z - 1)^2 + c0 z / (z - 1) + c1 z / (z - a) + c2 z / (z - b)]
    with b = e^(-T/tr). As tr goes to zero, c2 vanishes and c0 = -c1 = tz - tp as above.
    POLARITY is -1 for a loop with positive feedback.
    """
    total = c1_f + c2_f
    tz = r_ohm * c1_f
    tp = r_ohm * c1_f * c2_f / total
    gain = polarity * icp_a * abs(kvco_hz) / (divide * total)
    a = math.exp(-period / tp)
    import control
    if not math.isfinite(pole_hz):
        d = (tz - tp) * (1 - a)
        numerator = [period * gain * (period + d), -period * gain * (a * period + d), 0.0]
        return control.tf(numerator, np.polymul([1, -2, 1], [1, -a]), period)

    tr = 1 / (2 * math.pi * pole_hz)
    # the two lags may not coincide, and a part in a million moves nothing that we print
    if abs(tr - tp) < 1e-6 * tp:
        tr = tp * (1 + 1e-6)
    b = math.exp(-period / tr)
    c0 = tz - tp - tr
    c1 = tp * (tp - tz) / (tp - tr)
    c2 = tr * (tr - tz) / (tr - tp)
    # each term over the common denominator (z - 1)^2 (z - a)(z - b), times its own z
    single, double, filter_lag, rail_lag = [1, -1], [1, -2, 1], [1, -a], [1, -b]
    terms = [(period, filter_lag, rail_lag), (c0, single, filter_lag, rail_lag),
             (c1, double, rail_lag), (c2, double, filter_lag)]
    numerator = np.zeros(5)
    for weight, *factors in terms:
        product = np.array([1.0, 0.0])
        for factor in factors:
            product = np.polymul(product, factor)
        numerator[-product.size:] += weight * product
    # z^4 carries c0 + c1 + c2, which is zero
    numerator = period * gain * numerator[1:]
    denominator = np.polymul(np.polymul(double, filter_lag), rail_lag)
    return control.tf(numerator, denominator, period)


def respond(system, frequency_hz):
    """Frequency response of a sampled SYSTEM at FREQUENCY_HZ (z = e^(j 2 pi f T))."""
    f = np.asarray(frequency_hz, dtype=float)
    return system(np.exp(2j * np.pi * f * system.dt))


def sampled_open_loop(frequency_hz, icp_a, kvco_hz, r_ohm, c1_f, c2_f, divide, period, polarity=1,
                      pole_hz=math.inf):
    """L(e^jwT) of sampled_loop."""
    return respond(sampled_loop(icp_a, kvco_hz, r_ohm, c1_f, c2_f, divide, period, polarity, pole_hz),
                   frequency_hz)


def margins(loop):
    """Unity-gain frequency (Hz) of the open LOOP and its phase margin (deg, -180 to 180), or nans.

    With more than one crossover the one with the least margin counts."""
    # control warns when it falls back to its frequency-grid method, as it does for a loop
    # with a small gain (the trim's search tries code 1), and that result is the one we want
    import control
    with warnings.catch_warnings():
        warnings.filterwarnings("ignore", "stability_margins: Falling back", UserWarning)
        _, margin, _, _, crossing, _ = control.stability_margins(loop)
    if not (math.isfinite(margin) and math.isfinite(crossing) and crossing > 0):
        return float("nan"), float("nan")
    return float(crossing) / (2 * math.pi), float((margin + 180) % 360 - 180)


def loop_figures(corner: CornerModel, band, icp, div_sel):
    """Bandwidth and phase margin of the sampled loop at the lock point of BAND with code ICP.

    With a regulator, the ring sees the midband share of the band's static gain at the
    crossover, because the reference filter's doublet lies far below it, and the rail's pole."""
    divide = DIVIDE[div_sel]
    vctrl = corner.lock_vctrl(band, divide * corner.fref)
    pole_hz, midband, _ = corner.regulator(band) or (math.inf, 1.0, 0.0)
    result = {"vctrl": vctrl, "icp_a": float("nan"), "kvco_hz": float("nan"), "kvco_loop_hz": float("nan"),
              "pole_hz": pole_hz, "midband": midband,
              "bandwidth_hz": float("nan"), "phase_margin_deg": float("nan")}
    if not math.isfinite(vctrl) or icp <= 0:
        return result
    up, dn = corner.pump_current(vctrl, icp)
    kvco = corner.kvco(band, vctrl)
    # UP lowers vctrl and the VCO slows as vctrl rises: that pair closes a negative loop
    polarity = corner.pump_sign * (1 if kvco < 0 else -1)
    period = 1 / corner.fref
    icp_a = 0.5 * (up + dn)

    loop = sampled_loop(icp_a, kvco * midband, corner.r_ohm, corner.c1_f, corner.c2_f, divide, period, polarity,
                        pole_hz)
    fc, margin = margins(loop)
    result.update(icp_a=icp_a, kvco_hz=kvco, kvco_loop_hz=kvco * midband, bandwidth_hz=fc, phase_margin_deg=margin)
    return result


def ideal_code(corner: CornerModel, band, div_sel, target_hz=12.5e6):
    """Pump code, not rounded, that puts the crossover at TARGET_HZ (nan if no code in 1..63 does)."""
    def miss(code):
        return loop_figures(corner, band, code, div_sel)["bandwidth_hz"] - target_hz
    try:
        if miss(1) > 0 or miss(63) < 0:
            return float("nan")
    except ValueError:
        return float("nan")
    values = [miss(c) for c in (1, 63)]
    if not all(math.isfinite(v) for v in values):
        return float("nan")
    return float(brentq(lambda c: loop_figures(corner, band, c, div_sel)["bandwidth_hz"] - target_hz, 1, 63, xtol=1e-3))


# phase-step response


def phase_step_response(corner: CornerModel, band, icp, div_sel, cycles, phase_error, vctrl, c1top, rail=()):
    """Phase error (s) at each of CYCLES reference edges, the first being PHASE_ERROR, from the
    given vctrl and top of C1, with the pump enabled and vctrl released. RAIL holds the
    regulator's states where they have not settled at vctrl."""
    plant = Plant(corner, vctrl=vctrl, c1top=c1top, phase_error=phase_error, band=band, div_sel=div_sel)
    if rail:
        plant.state = plant.state[:2] + tuple(rail)
    errors = []
    for _ in range(cycles):
        plant.step(band, icp, div_sel, True, 0)
        errors.append(plant.phase_error)
    return np.array(errors)


def design_point(name="tt"):
    """Hand numbers from the design point (not a measurement), for tests before a corner is measured.

    Pump 100 uA at code 36 falling 10 % from vctrl 0.5 to 0.2 V, bands spaced evenly in 1/f^2
    from 6.34 GHz (band 0) to 2.70 GHz (band 15) at mid vctrl, each tuning by -0.55 of its
    frequency a volt.
    """
    volts = [0.2, 0.3, 0.4, 0.5]
    codes = [20, 36, 52, 63]
    table = [[c * 100e-6 / 36 * (1 - 0.33 * (0.5 - v)) for v in volts] for c in codes]
    inverse = np.linspace(1 / 6.34e9 ** 2, 1 / 2.70e9 ** 2, BANDS)
    band_v = [0.25, 0.35, 0.45]
    bands = [[float(f * (1 - 0.55 * (v - 0.35))) for v in band_v] for f in inverse ** -0.5]
    return CornerModel(
        name=name, vdd=0.7, fref=250e6, r_ohm=5.23e3, c1_f=14.6e-12, c2_f=0.417e-12,
        pump_vctrl=volts, pump_codes=codes, i_up=table, i_dn=[list(row) for row in table],
        pump_sign=1, q_offset=0.0, q_code=36, t_on=60e-12,
        band_vctrl=band_v, band_hz=bands, taps={1: 0.25, 2: 0.35, 3: 0.45},
        generator="maklink.model.design_point()",
    )
