"""Edge-by-edge model of the phase loop and its linear transfer."""
import dataclasses
import json
import math
import re

import numpy as np
from scipy import interpolate, optimize

# Gauss-Legendre nodes for the oscillator phase over one constant-current interval
_NODES, _WEIGHTS = np.polynomial.legendre.leggauss(8)


class ParameterError(ValueError):
    pass


@dataclasses.dataclass
class Parameters:
    corner: str
    icp: float                  # pump current at the trim in use
    trim: int
    pfd_gain: float             # pulse-width difference per input phase difference, for the record
    mismatch: float             # (up - down) / mean
    leakage: float              # into vtune, + charges
    reset_delay: float
    r1: float
    c1: float
    c2: float                   # the filter's own, without the varactor
    c_var: float                # the oscillating core's capacitance on vtune
    kvco: float                 # at the lock point
    vlock: float
    band: int
    curves: dict                # band -> [[vtune, f_hz], ...]
    divider_delay: float        # tank edge to fb
    fref: float = 100e6
    n: int = 20
    amplitude_codes: list = dataclasses.field(default_factory=list)
    offset_charge: float = 0.0  # net pump charge a cycle at zero phase error, + charges vtune
    vmid: float = 0.85
    reference_delay: float = 0.0  # refbuf, ref_in to ref
    kvco_secant: float = 0.0      # between vcal_lo and vcal_hi, as the gain trim measures it
    window_mismatch: float = 0.0  # worst |up - down| / mean over the tuning window
    charge_gain: float = 1.0      # pump charge per phase difference over icp, PFD and pump together
    charge_vtunes: list = dataclasses.field(default_factory=list)   # where the pump's charge table was read
    charge_skews: list = dataclasses.field(default_factory=list)    # fb minus ref at the PFD, s
    charge_table: list = dataclasses.field(default_factory=list)    # net charge a cycle over icp (s), a row a vtune
    charge_gains: list = dataclasses.field(default_factory=list)    # steady charge gain at each charge_vtunes row
    enable_charges: list = dataclasses.field(default_factory=list)  # first pulse after enable less an aligned one, over icp (s), a row a vtune
    vcal_lo: float = 0.60
    vcal_hi: float = 1.10
    trim_currents: dict = dataclasses.field(default_factory=dict)   # trim -> pump current, where measured
    c_pump: float = 0.0           # the idle pump's capacitance on vtune at vlock
    cap_vtunes: list = dataclasses.field(default_factory=list)      # where the capacitances on vtune were read
    core_caps: list = dataclasses.field(default_factory=list)       # the core's at each cap_vtunes
    pump_caps: list = dataclasses.field(default_factory=list)       # the idle pump's at each cap_vtunes
    tail_code: object = None      # the tail code at which core_caps were read, the one calibration leaves
    source: str = ""
    generator: str = ""           # the bench and command that wrote the file
    run: str = ""                 # that bench's run folder
    commit: str = ""              # the tree that made it
    dirty: bool = False           # uncommitted changes in that tree, the parameter files aside

    def __post_init__(self):
        self.check()

    def check(self):
        numbers = ["icp", "pfd_gain", "mismatch", "leakage", "reset_delay", "r1", "c1", "c2", "c_var",
                   "kvco", "vlock", "divider_delay", "fref", "offset_charge", "vmid", "reference_delay",
                   "kvco_secant", "window_mismatch", "charge_gain", "vcal_lo", "vcal_hi", "c_pump"]
        for name in numbers:
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ParameterError(f"{name} must be a finite number, got {value!r}")
        for name in ["icp", "pfd_gain", "charge_gain", "r1", "c1", "fref", "kvco"]:
            if getattr(self, name) <= 0:
                raise ParameterError(f"{name} must be positive")
        for name in ["c2", "c_var", "c_pump", "reset_delay", "divider_delay"]:
            if getattr(self, name) < 0:
                raise ParameterError(f"{name} must not be negative")
        if not isinstance(self.trim, int) or not 0 <= self.trim <= 31:
            raise ParameterError(f"trim must be an integer 0 to 31, got {self.trim!r}")
        if not isinstance(self.n, int) or self.n < 1:
            raise ParameterError(f"n must be a positive integer, got {self.n!r}")
        if abs(self.mismatch) >= 1:
            raise ParameterError("mismatch is a fraction of the mean current")
        if not isinstance(self.curves, dict) or not self.curves:
            raise ParameterError("curves must map each band to its [vtune, f_hz] points")
        curves = {}
        for band, points in self.curves.items():
            array = np.asarray(points, dtype=float)
            if array.ndim != 2 or array.shape[1] != 2 or array.shape[0] < 2 or not np.all(np.isfinite(array)):
                raise ParameterError(f"band {band}: need two or more finite [vtune, f_hz] points")
            if np.any(np.diff(array[:, 0]) <= 0) or np.any(np.diff(array[:, 1]) <= 0):
                raise ParameterError(f"band {band}: vtune and frequency must both rise")
            curves[int(band)] = array.tolist()
        self.curves = curves
        if self.band not in self.curves:
            raise ParameterError(f"no curve for the lock band {self.band}")
        if not self.vcal_lo < self.vcal_hi:
            raise ParameterError("vcal_hi must lie above vcal_lo")
        if not isinstance(self.trim_currents, dict):
            raise ParameterError("trim_currents maps a trim code to its pump current")
        currents = {}
        for code, current in self.trim_currents.items():
            if not str(code).isdigit() or not 0 <= int(code) <= 31:
                raise ParameterError(f"trim_currents: {code!r} is not a trim code")
            if isinstance(current, bool) or not isinstance(current, (int, float)) or not current > 0:
                raise ParameterError(f"trim_currents: the current at trim {code} must be positive")
            currents[int(code)] = float(current)
        self.trim_currents = currents
        if self.tail_code is not None and (isinstance(self.tail_code, bool) or not isinstance(self.tail_code, int)
                                           or not 0 <= self.tail_code <= 63):
            raise ParameterError(f"tail_code must be an integer 0 to 63, got {self.tail_code!r}")
        if self.amplitude_codes and len(self.amplitude_codes) != 64:
            raise ParameterError("amplitude_codes holds 64 values or none")
        self._check_charge_table()
        self._check_capacitance_table()
        self._check_record()

    def _check_capacitance_table(self):
        given = [bool(self.cap_vtunes), bool(self.core_caps), bool(self.pump_caps)]
        if not any(given):
            return
        if not all(given):
            raise ParameterError("cap_vtunes, core_caps and pump_caps come together")
        try:
            vtunes, core, pump = (np.asarray(values, dtype=float)
                                  for values in (self.cap_vtunes, self.core_caps, self.pump_caps))
        except (TypeError, ValueError) as error:
            raise ParameterError(f"capacitance table: {error}") from error
        if vtunes.ndim != 1 or core.shape != vtunes.shape or pump.shape != vtunes.shape:
            raise ParameterError("core_caps and pump_caps hold one value a cap_vtunes point")
        if not (np.all(np.isfinite(vtunes)) and np.all(np.isfinite(core)) and np.all(np.isfinite(pump))):
            raise ParameterError("the capacitance table holds a non-finite value")
        if np.any(np.diff(vtunes) <= 0):
            raise ParameterError("cap_vtunes must rise")
        if np.any(core <= 0) or np.any(pump < 0):
            raise ParameterError("the core's capacitance must be positive and the pump's not negative")
        self.cap_vtunes, self.core_caps, self.pump_caps = vtunes.tolist(), core.tolist(), pump.tolist()

    def _check_record(self):
        for name in ("source", "generator", "run", "commit"):
            if not isinstance(getattr(self, name), str):
                raise ParameterError(f"{name} must be text")
        if not isinstance(self.dirty, bool):
            raise ParameterError(f"dirty must be true or false, got {self.dirty!r}")
        if self.commit and not re.fullmatch(r"[0-9a-f]{40}", self.commit):
            raise ParameterError(f"commit must be a full git hash, got {self.commit!r}")
        if bool(self.generator) != bool(self.commit):
            raise ParameterError("a generator comes with the commit that ran it")

    def _check_charge_table(self):
        given = [bool(self.charge_vtunes), bool(self.charge_skews), bool(self.charge_table)]
        if not any(given):
            if self.charge_gains or self.enable_charges:
                raise ParameterError("charge_gains and enable_charges come with a charge table")
            return
        if not all(given):
            raise ParameterError("charge_vtunes, charge_skews and charge_table come together")
        try:
            vtunes = np.asarray(self.charge_vtunes, dtype=float)
            skews = np.asarray(self.charge_skews, dtype=float)
            table = np.asarray(self.charge_table, dtype=float)
        except (TypeError, ValueError) as error:
            raise ParameterError(f"charge table: {error}") from error
        if vtunes.ndim != 1 or skews.ndim != 1 or table.shape != (vtunes.size, skews.size):
            raise ParameterError("charge_table needs one row a vtune and one column a skew")
        if not (np.all(np.isfinite(vtunes)) and np.all(np.isfinite(skews)) and np.all(np.isfinite(table))):
            raise ParameterError("the charge table holds a non-finite value")
        if np.any(np.diff(vtunes) <= 0) or np.any(np.diff(skews) <= 0):
            raise ParameterError("charge_vtunes and charge_skews must rise")
        if skews.size < 3 or not skews[0] < 0 < skews[-1] or not np.any(skews == 0):
            raise ParameterError("charge_skews must hold zero and skews of both signs")
        if np.any(np.diff(table, axis=1) <= 0):
            raise ParameterError("the pump's charge must rise with the skew at every vtune")
        self.charge_vtunes, self.charge_skews, self.charge_table = vtunes.tolist(), skews.tolist(), table.tolist()
        if self.charge_gains:
            gains = np.asarray(self.charge_gains, dtype=float)
            if gains.shape != vtunes.shape or not np.all(np.isfinite(gains)) or np.any(gains <= 0):
                raise ParameterError("charge_gains holds one positive gain a charge table row")
            self.charge_gains = gains.tolist()
        if self.enable_charges:
            try:
                enable = np.asarray(self.enable_charges, dtype=float)
            except (TypeError, ValueError) as error:
                raise ParameterError(f"enable_charges: {error}") from error
            if enable.shape != vtunes.shape or not np.all(np.isfinite(enable)):
                raise ParameterError("enable_charges holds one finite charge a charge table row")
            self.enable_charges = enable.tolist()

    @classmethod
    def load(cls, path):
        with open(path) as handle:
            try:
                data = json.load(handle)
            except json.JSONDecodeError as error:
                raise ParameterError(f"{path}: {error}") from error
        if not isinstance(data, dict):
            raise ParameterError(f"{path}: not a parameter object")
        names = {field.name for field in dataclasses.fields(cls)}
        unknown = sorted(set(data) - names)
        if unknown:
            raise ParameterError(f"{path}: unknown parameters {unknown}")
        try:
            return cls(**data)
        except TypeError as error:
            raise ParameterError(f"{path}: {error}") from error

    def dump(self, path):
        with open(path, "w") as handle:
            json.dump(dataclasses.asdict(self), handle, indent=1)
            handle.write("\n")

    def c_total(self):
        return self.c2 + self.c_var + self.c_pump


# OSCILLATOR
def _tuning(p, band):
    """Monotone cubic through the band's points, continued along the end slopes."""
    points = np.asarray(p.curves[band], dtype=float)
    inside = interpolate.PchipInterpolator(points[:, 0], points[:, 1])
    low, high = points[0, 0], points[-1, 0]
    slope_low, slope_high = inside.derivative()(low), inside.derivative()(high)

    def frequency(vtune):
        vtune = np.asarray(vtune, dtype=float)
        return np.where(vtune < low, points[0, 1] + slope_low * (vtune - low),
                        np.where(vtune > high, points[-1, 1] + slope_high * (vtune - high),
                                 inside(np.clip(vtune, low, high))))

    return frequency


def vco_frequency(p, band, vtune):
    return float(_tuning(p, band)(vtune))


def vco_gain(p, band, vtune, delta=5e-3):
    tuning = _tuning(p, band)
    return float((tuning(vtune + delta) - tuning(vtune - delta)) / (2 * delta))


def lock_voltage(p, band, frequency=None):
    """The tuning voltage at which the band runs at N times fref."""
    target = p.n * p.fref if frequency is None else frequency
    tuning = _tuning(p, band)
    points = np.asarray(p.curves[band], dtype=float)
    low, high = points[0, 0] - 1.0, points[-1, 0] + 1.0
    if not tuning(low) < target < tuning(high):
        raise ParameterError(f"band {band} cannot reach {target / 1e9:.4f} GHz")
    return float(optimize.brentq(lambda v: tuning(v) - target, low, high, xtol=1e-9))


# GAIN TRIM
# The pump current multiplies by TRIM_STEP a code, and the trim that the
# logic picks is the code that brings Icp times its Kvco estimate to
# KVCO_REFERENCE times the current at trim 15. The reference is the logic's
# REFERENCE_GAIN in 1/128 of a count of the 512-cycle difference (0.39 MHz
# over 0.5 V).
#
# The estimate is the secant between vcal_lo and vcal_hi corrected to the lock
# voltage, which the logic reads off the same secant. Kvco rises across the
# window by about LOCK_SLOPE a volt on every band (a linear fit of the local
# Kvco over the secant, every band at tt, ss and ff), so the bare secant put
# the loop gain 3 to 4 % low at the lower band-edge lock point and 2 % high at
# the upper one.
TRIM_STEP = 1.0284
TRIM_NOMINAL = 15
COUNT_CYCLES = 512
REFERENCE_GAIN = 15933              # the logic's parameter, 1/128 count
LOCK_SLOPE = 2 / 32                 # 1/V, the logic's 2/128 of a count per count of lock offset


def counts_per_hertz(fref=100e6):
    """Counts a calibration window gives per hertz of oscillator frequency (1 GHz cycles in 512)."""
    return COUNT_CYCLES / (2 * fref)


KVCO_REFERENCE = REFERENCE_GAIN / 128 / 0.5 / counts_per_hertz()


def gain_trim(kvco_estimate, reference=KVCO_REFERENCE):
    """The trim code that brings Icp times the estimated Kvco back to the reference."""
    if not kvco_estimate > 0:
        raise ParameterError("the measured Kvco must be positive")
    code = TRIM_NOMINAL + round(math.log(reference / kvco_estimate) / math.log(TRIM_STEP))
    return int(min(max(code, 0), 31))


def secant_gain(p, band, low=0.60, high=1.10):
    """Kvco as the logic measures it, from the frequencies at vcal_lo and vcal_hi."""
    return (vco_frequency(p, band, high) - vco_frequency(p, band, low)) / (high - low)


def lock_gain_estimate(f_low, f_high, span, target, slope=LOCK_SLOPE):
    """Kvco at the lock voltage as the logic estimates it from the frequencies at vcal_lo and vcal_hi.

    The lock voltage is where the secant meets TARGET, as an offset from the
    middle of the taps, and the secant is scaled by 1 + SLOPE times that offset.
    """
    if not span > 0:
        raise ParameterError("vcal_hi must lie above vcal_lo")
    secant = (f_high - f_low) / span
    if not secant > 0:
        raise ParameterError("the frequency must rise from vcal_lo to vcal_hi")
    offset = (target - 0.5 * (f_low + f_high)) / secant
    return secant * (1 + slope * offset)


def calibrated_trim(p, band, low, high):
    """The trim that the logic's gain trim picks on BAND with the taps at LOW and HIGH volts."""
    estimate = lock_gain_estimate(vco_frequency(p, band, low), vco_frequency(p, band, high), high - low,
                                  p.n * p.fref)
    return gain_trim(estimate)


# PUMP CHARGE
# The table is the net charge a reference cycle over icp, so that another trim
# scales it. Between rows it is linear in vtune and held beyond the end rows;
# beyond the end skews it goes on along the end slopes.
def pump_charge(p, skew, vtune):
    """Net charge into vtune in one cycle at phase error SKEW (fb minus ref) and VTUNE."""
    if not p.charge_table:
        return p.icp * p.charge_gain * skew + p.offset_charge
    skews = np.asarray(p.charge_skews)
    table = np.asarray(p.charge_table)
    row = np.array([np.interp(vtune, p.charge_vtunes, table[:, column]) for column in range(skews.size)])
    if skew < skews[0]:
        per_icp = row[0] + (skew - skews[0]) * (row[1] - row[0]) / (skews[1] - skews[0])
    elif skew > skews[-1]:
        per_icp = row[-1] + (skew - skews[-1]) * (row[-1] - row[-2]) / (skews[-1] - skews[-2])
    else:
        per_icp = np.interp(skew, skews, row)
    return p.icp * float(per_icp)


def static_offset_charge(p, vtune):
    """The pump's net charge a cycle with the edges aligned."""
    return pump_charge(p, 0.0, vtune)


def enable_charge(p, vtune):
    """The extra charge of the pump's first pulse after the PFD is enabled, from idle since the operating point."""
    if not p.enable_charges:
        return 0.0
    return p.icp * float(np.interp(vtune, p.charge_vtunes, p.enable_charges))


def pump_gain(p, vtune, span=30e-12):
    """Charge per phase difference over icp at VTUNE.

    The steady gains, where measured, are taken linearly in vtune. Otherwise
    it is the least-squares slope of the table within plus and minus SPAN,
    without the aligned column, which is read in the first cycle after the
    PFD is enabled and sat up to 9 ps of icp off the line through the others.
    """
    if not p.charge_table:
        return p.charge_gain
    if p.charge_gains:
        return float(np.interp(vtune, p.charge_vtunes, p.charge_gains))
    skews = np.asarray(p.charge_skews)
    used = skews[(skews != 0) & (np.abs(skews) <= span * (1 + 1e-9))]
    if used.size < 2 or not (used.min() < 0 < used.max()):
        raise ParameterError(f"the charge table has no skews of both signs within {span * 1e12:.0f} ps")
    charges = np.array([pump_charge(p, skew, vtune) for skew in used]) / p.icp
    return float(np.polyfit(used, charges, 1)[0])


# LOCK POINTS
def edge_lock_points(p):
    """The lock voltages at both ends of what band search can leave: vmid plus or minus half a band step.

    Half a band step is taken in frequency from the neighbouring bands at vmid
    and turned into a tuning voltage on the lock band's own curve.
    """
    band = p.band
    neighbours = [b for b in (band - 1, band + 1) if b in p.curves]
    if not neighbours:
        raise ParameterError("the lock band has no neighbour to give a band step")
    at_vmid = vco_frequency(p, band, p.vmid)
    step = np.mean([abs(vco_frequency(p, b, p.vmid) - at_vmid) for b in neighbours])
    points = []
    for sign in (-1, 1):
        vtune = lock_voltage(p, band, at_vmid + sign * step / 2)
        shift = p.n * p.fref - at_vmid - sign * step / 2
        points.append({"name": "low" if sign < 0 else "high", "vtune": vtune,
                       "kvco": vco_gain(p, band, vtune), "shift": shift})
    return points


def at_lock_point(p, vtune, kvco=None):
    """The parameters with the lock band's curve moved to meet N times fref at VTUNE.

    With KVCO the curve is also scaled about VTUNE to that slope. The pump's
    charge gain and offset are then read at VTUNE.
    """
    tuning = _tuning(p, p.band)
    at = float(tuning(vtune))
    scale = 1.0 if kvco is None else kvco / vco_gain(p, p.band, vtune)
    if not scale > 0:
        raise ParameterError("the Kvco to scale the curve to must be positive")
    curves = dict(p.curves)
    curves[p.band] = [[v, p.n * p.fref + scale * (f - at)] for v, f in p.curves[p.band]]
    moved = dataclasses.replace(p, curves=curves, vlock=vtune, **capacitances_at(p, vtune))
    return dataclasses.replace(moved, kvco=vco_gain(moved, p.band, vtune), charge_gain=pump_gain(p, vtune),
                               offset_charge=static_offset_charge(p, vtune))


def capacitances_at(p, vtune, reach=5e-3):
    """c_var and c_pump at VTUNE from the capacitance table, which must span it; none without a table."""
    if not p.cap_vtunes:
        return {}
    if not p.cap_vtunes[0] - reach <= vtune <= p.cap_vtunes[-1] + reach:
        raise ParameterError(f"no capacitance on vtune read near {vtune:.3f} V "
                             f"({p.cap_vtunes[0]:.3f} to {p.cap_vtunes[-1]:.3f} V)")
    return {"c_var": float(np.interp(vtune, p.cap_vtunes, p.core_caps)),
            "c_pump": float(np.interp(vtune, p.cap_vtunes, p.pump_caps))}


def with_trim(p, trim):
    """The parameters with the pump at TRIM: the measured current there, or the trim law where none is measured."""
    if trim == p.trim:
        return p
    if trim in p.trim_currents:
        icp = p.trim_currents[trim]
    elif p.trim_currents:
        raise ParameterError(f"no pump current measured at trim {trim}")
    else:
        icp = p.icp * TRIM_STEP ** (trim - p.trim)
    return dataclasses.replace(p, icp=icp, trim=trim)


def calibrated_lock_point(p, vtune):
    """The parameters at the lock point VTUNE with the trim that the logic picks from the moved curve."""
    moved = at_lock_point(p, vtune)
    return with_trim(moved, calibrated_trim(moved, p.band, p.vcal_lo, p.vcal_hi))


# LINEAR LOOP
def filter_impedance(p, f):
    s = 2j * np.pi * np.asarray(f, dtype=float)
    c2 = p.c_total()
    zero_branch = p.r1 + 1 / (s * p.c1)
    return 1 / (s * c2 + 1 / zero_branch)


def open_loop(p, f):
    """Loop gain at the PFD: pump, filter with c_var and c_pump, oscillator, divider and the sampling delay."""
    s = 2j * np.pi * np.asarray(f, dtype=float)
    forward = p.icp * p.charge_gain / (2 * np.pi) * filter_impedance(p, f) * 2 * np.pi * p.kvco / s / p.n
    return forward * np.exp(-s / (2 * p.fref))


def bandwidth_and_margin(p):
    """Unity-gain frequency and phase margin. The phase is summed term by term, so it never wraps."""
    def magnitude(log_f):
        return math.log(abs(open_loop(p, 10 ** log_f)))

    low, high = 3.0, math.log10(p.fref / 2)
    if magnitude(low) < 0 or magnitude(high) > 0:
        raise ParameterError("the loop gain does not cross unity between 1 kHz and fref/2")
    crossover = 10 ** optimize.brentq(magnitude, low, high, xtol=1e-10)
    omega = 2 * math.pi * crossover
    c2 = p.c_total()
    zero = p.r1 * p.c1
    pole = p.r1 * p.c1 * c2 / (p.c1 + c2)
    phase = -math.pi + math.atan(omega * zero) - math.atan(omega * pole) - omega / (2 * p.fref)
    return crossover, math.degrees(math.pi + phase)


# FILTER STATE
class Filter:
    """R1 and C1 in series from vtune to ground, with C2 (own, c_var and c_pump) on vtune."""

    def __init__(self, p, vtune):
        self.r1, self.c1, self.c2 = p.r1, p.c1, p.c_total()
        self.tau = self.r1 * self.c1 * self.c2 / (self.c1 + self.c2)
        self.charge = (self.c1 + self.c2) * vtune
        self.across = 0.0       # vtune minus the C1 node

    @property
    def vtune(self):
        return (self.charge + self.c1 * self.across) / (self.c1 + self.c2)

    @property
    def zero(self):
        return (self.charge - self.c2 * self.across) / (self.c1 + self.c2)

    def set(self, vtune):
        self.charge = (self.c1 + self.c2) * vtune
        self.across = 0.0

    def trajectory(self, current, times):
        """vtune at TIMES from now with a constant CURRENT, without moving the state."""
        times = np.asarray(times, dtype=float)
        final = current * self.r1 * self.c1 / (self.c1 + self.c2)
        across = final + (self.across - final) * np.exp(-times / self.tau)
        return (self.charge + current * times + self.c1 * across) / (self.c1 + self.c2)

    def advance(self, current, duration):
        final = current * self.r1 * self.c1 / (self.c1 + self.c2)
        self.across = final + (self.across - final) * math.exp(-duration / self.tau)
        self.charge += current * duration

    def inject(self, charge):
        self.charge += charge
        self.across += charge / self.c2


# EDGE-BY-EDGE LOOP
class Loop:
    """Reference edges at whole periods; fb when the oscillator has run N cycles, plus the divider delay."""

    def __init__(self, p, band=None, vtune=None, from_enable=False):
        self.p = p
        self.first_pulse = from_enable
        self.band = p.band if band is None else band
        self._tunings = {}
        start = lock_voltage(p, self.band) if vtune is None else vtune
        self.filter = Filter(p, start)
        self.time = 0.0
        self.period = 1 / p.fref
        self.next_reference = self.period
        self.up_current = p.icp * (1 + p.mismatch / 2)
        self.down_current = p.icp * (1 - p.mismatch / 2)
        # Phase in oscillator cycles, placed so that the first fb edge meets the first reference edge.
        self.phase = p.n - self.frequency * (self.period - p.divider_delay)
        self.target = float(p.n)

    def _tuning(self):
        if self.band not in self._tunings:
            self._tunings[self.band] = _tuning(self.p, self.band)
        return self._tunings[self.band]

    @property
    def vtune(self):
        return self.filter.vtune

    @vtune.setter
    def vtune(self, value):
        self.filter.set(value)

    @property
    def frequency(self):
        return float(self._tuning()(self.filter.vtune))

    def offset(self, seconds):
        """Moves fb later by SECONDS (earlier when negative)."""
        self.phase -= seconds * self.frequency

    def _phase_gain(self, current, duration):
        """Oscillator cycles run in DURATION at a constant pump CURRENT."""
        if duration <= 0:
            return 0.0
        times = 0.5 * duration * (_NODES + 1)
        return 0.5 * duration * float(np.dot(_WEIGHTS, self._tuning()(self.filter.trajectory(current, times))))

    def _advance(self, current, duration):
        self.phase += self._phase_gain(current, duration)
        self.filter.advance(current, duration)
        self.time += duration

    def _crossing(self, current, limit):
        """Time from now at which the phase reaches the target, or None beyond LIMIT."""
        needed = self.target - self.phase
        if needed <= 0:
            return 0.0
        if self._phase_gain(current, limit) < needed:
            return None
        guess = needed / max(self.frequency, 1.0)
        low, high = 0.0, limit
        if 0 < guess < limit and self._phase_gain(current, guess) < needed:
            low = guess
        return optimize.brentq(lambda t: self._phase_gain(current, t) - needed, low, high, xtol=1e-16)

    def _run_until_phase(self, current):
        """Advances at CURRENT until the oscillator completes its N cycles."""
        while True:
            found = self._crossing(current, self.period)
            if found is not None:
                self._advance(current, found)
                self.target += self.p.n
                return
            self._advance(current, self.period)

    def cycle(self, enabled=True):
        """One reference period; returns the phase error (fb minus reference, s)."""
        p = self.p
        leakage = p.leakage
        reference = self.next_reference
        self.next_reference += self.period

        # EDGES
        # The divider's N-th cycle before the reference edge needs only leakage to find it.
        found = self._crossing(leakage, max(reference - self.time, 0.0))
        if found is not None:
            self._advance(leakage, found)
            self.target += p.n
            feedback = self.time + p.divider_delay
            leader = min(feedback, reference)
            self._advance(leakage, leader - self.time)
        else:
            self._advance(leakage, reference - self.time)
            self._run_until_phase(self.up_current + leakage if enabled else leakage)
            feedback = self.time + p.divider_delay
            leader = reference
        error = feedback - reference

        # PUMP
        # The leader's pulse carries the pump's measured charge for this phase
        # difference at this vtune, less the charge of aligned edges, which is
        # added at the end of the reset with anything the pulse could not
        # carry (a pump with less charge than icp times the phase difference).
        if enabled:
            vtune = self.filter.vtune
            static = pump_charge(p, 0.0, vtune)
            dynamic = pump_charge(p, error, vtune) - static
            lead_current = self.up_current if error > 0 else -self.down_current
            late = max(feedback, reference)
            lead_end = max(leader + max(dynamic / lead_current, 0.0), late)
            carried = lead_current * (lead_end - leader)
            if self.time < lead_end:
                self._advance(lead_current + leakage, lead_end - self.time)
            self._advance(leakage, lead_end + p.reset_delay - self.time)
            if self.first_pulse:
                static += enable_charge(p, vtune)
                self.first_pulse = False
            self.filter.inject(static + dynamic - carried)

        # A reference or divider edge that arrives while its flop is still set is not counted.
        while self.next_reference <= self.time:
            self.next_reference += self.period
        while self.phase >= self.target:
            self.target += p.n
        return error


def settle(p, step_s, cycles=40, band=None, vtune=None, from_enable=False):
    """Phase errors from a step of STEP_S (fb late when positive): the start and then one a cycle.

    FROM_ENABLE adds the first pulse's extra charge, for a run whose pump has
    been idle until the PFD is enabled half a period before the first edge.
    """
    loop = Loop(p, band=band, vtune=vtune, from_enable=from_enable)
    loop.offset(step_s)
    return np.array([loop.cycle() for _ in range(cycles + 1)])
