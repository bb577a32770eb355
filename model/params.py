import json
import math
from bisect import bisect_left
from dataclasses import asdict, dataclass, field
from pathlib import Path

BAND_CODES = 32
NCODES = 32
LCODE_LIMIT = 15
DAC_CODES = 2 * LCODE_LIMIT + 1
DAC_STEP = 0.1e-6                               # A a code, the DAC's nominal step


class ParamsError(ValueError):
    pass


def interpolate(table, x):
    """Linear interpolation in a list of (x, y) with rising x, extended by the end segments."""
    if len(table) == 1:
        return table[0][1]
    xs = [point[0] for point in table]
    k = min(max(bisect_left(xs, x), 1), len(table) - 1)
    (x0, y0), (x1, y1) = table[k - 1], table[k]
    return y0 + (y1 - y0) * (x - x0) / (x1 - x0)


def slope(table, x):
    """Slope of the linear interpolation at x, from the segment that holds it."""
    if len(table) < 2:
        raise ParamsError("a slope needs two points")
    xs = [point[0] for point in table]
    k = min(max(bisect_left(xs, x), 1), len(table) - 1)
    (x0, y0), (x1, y1) = table[k - 1], table[k]
    return (y1 - y0) / (x1 - x0)


@dataclass
class Params:
    period: float = 4e-9
    bands: dict = field(default_factory=dict)       # band code -> [(vctrl V, Hz)], rising vctrl
    ip_up: list = field(default_factory=list)       # (vctrl V, A) at N = 16
    ip_dn: list = field(default_factory=list)       # (vctrl V, A) at N = 16
    leak: float = 0.0                               # A into VX with MULT and CALSEL low, positive raises VCTRL
    leak_narrow: list = field(default_factory=list)  # A into VX with MULT or CALSEL high, NCODE 0..31; empty: leak
    dac: list = field(default_factory=list)         # A into VX, LCODE -15..15; empty: LCODE times DAC_STEP
    n_of_code: list = field(default_factory=list)   # loop multiplier ratio, NCODE 0..31
    r1: float = 2.5e3                               # in series with C1 = n Ca, switch and multiplier included
    r1_acq: float = 0.0                             # in series with C1 = Ca (MULT 0); 0: as r1
    r1_replica: float = 0.0                         # the calibration's copy of R1; 0: as r1
    ca: float = 19.2e-12
    c2: float = 1.28e-12
    tau_w: float = 70e-12
    vmid: float = 0.35
    comparator_offset: float = 0.0                  # V at the comparator input
    rc_target: float = 960e-9
    replica_n_of_code: list = field(default_factory=list)  # replica bank, empty: as the loop's
    ip_scale: dict = field(default_factory=lambda: {14: 14 / 16, 16: 1.0, 18: 18 / 16})
    reset_pulse: float = 0.0                        # s with UP and DN both on at every detector reset
    sources: dict = field(default_factory=dict)     # quantity -> where it came from

    def __post_init__(self):
        self.bands = {int(band): sorted((float(v), float(f)) for v, f in points)
                      for band, points in self.bands.items()}
        self.ip_up = sorted((float(v), float(i)) for v, i in self.ip_up)
        self.ip_dn = sorted((float(v), float(i)) for v, i in self.ip_dn)
        self.ip_scale = {int(n): float(scale) for n, scale in self.ip_scale.items()}
        self.leak_narrow = [float(current) for current in self.leak_narrow]
        self.dac = [float(current) for current in self.dac]
        self._codes = sorted(self.bands)

    # CHECKS

    def check(self):
        """Raise ParamsError unless every field is usable by the model."""
        if not self.bands:
            raise ParamsError("no ring tuning table")
        for band, points in self.bands.items():
            if not 0 <= band < BAND_CODES or not points:
                raise ParamsError(f"band {band} is out of range or empty")
            if any(not (math.isfinite(v) and math.isfinite(f) and f > 0) for v, f in points):
                raise ParamsError(f"band {band} holds a frequency that is not positive and finite")
            if any(b[0] <= a[0] for a, b in zip(points, points[1:])):
                raise ParamsError(f"band {band} repeats a control voltage")
        for name in ("ip_up", "ip_dn"):
            table = getattr(self, name)
            if len(table) < 2 or any(not (math.isfinite(v) and math.isfinite(i)) for v, i in table):
                raise ParamsError(f"{name} needs two finite points or more")
        if len(self.n_of_code) != NCODES or any(not (math.isfinite(n) and n > 0) for n in self.n_of_code):
            raise ParamsError(f"n_of_code must hold {NCODES} positive ratios")
        if self.replica_n_of_code and len(self.replica_n_of_code) != NCODES:
            raise ParamsError(f"replica_n_of_code must be empty or hold {NCODES} ratios")
        for name, length in (("leak_narrow", NCODES), ("dac", DAC_CODES)):
            table = getattr(self, name)
            if table and len(table) != length:
                raise ParamsError(f"{name} must be empty or hold {length} currents, not {len(table)}")
            if not all(math.isfinite(current) for current in table):
                raise ParamsError(f"{name} holds a current that is not finite")
        for name in ("period", "r1", "ca", "c2", "tau_w", "rc_target"):
            value = getattr(self, name)
            if not (math.isfinite(value) and value > 0):
                raise ParamsError(f"{name} must be positive, not {value!r}")
        if self.r1_acq < 0 or self.r1_replica < 0:
            raise ParamsError("r1_acq and r1_replica must not be negative")
        for name in ("leak", "vmid", "comparator_offset", "reset_pulse", "r1_acq", "r1_replica"):
            if not math.isfinite(getattr(self, name)):
                raise ParamsError(f"{name} is not finite")
        return self

    # LOOKUPS

    def frequency_at(self, band, vctrl):
        """Ring frequency in Hz; a band that was not measured is interpolated in log frequency across codes."""
        points = self.bands.get(band)
        if points is not None and len(points) > 1:
            return interpolate(points, vctrl)
        if points is not None:
            # one point: the shape of the nearest band with a whole table, scaled to it
            shaped = [code for code in self._codes if len(self.bands[code]) > 1]
            if not shaped:
                return points[0][1]
            nearest = min(shaped, key=lambda code: (abs(code - band), code))
            table = self.bands[nearest]
            return points[0][1] * interpolate(table, vctrl) / interpolate(table, points[0][0])
        codes = self._codes
        k = bisect_left(codes, band)
        if k == 0 or k == len(codes):
            # beyond the measured codes, extend the end pair's ratio per code
            low, high = (codes[0], codes[1]) if k == 0 else (codes[-2], codes[-1])
            if len(codes) < 2:
                return self.frequency_at(codes[0], vctrl)
        else:
            low, high = codes[k - 1], codes[k]
        f_low = self.frequency_at(low, vctrl)
        f_high = self.frequency_at(high, vctrl)
        weight = (band - low) / (high - low)
        return math.exp(math.log(f_low) + weight * (math.log(f_high) - math.log(f_low)))

    def kv_at(self, band, vctrl):
        """Oscillator gain in Hz/V, the slope of the band's table at vctrl."""
        points = self.bands.get(band)
        if points is None or len(points) < 2:
            step = 0.01
            return (self.frequency_at(band, vctrl + step) - self.frequency_at(band, vctrl - step)) / (2 * step)
        return slope(points, vctrl)

    def pump_up(self, vctrl, divide=16):
        return interpolate(self.ip_up, vctrl) * self.ip_scale.get(divide, divide / 16)

    def pump_down(self, vctrl, divide=16):
        return interpolate(self.ip_dn, vctrl) * self.ip_scale.get(divide, divide / 16)

    def n_at(self, ncode, replica=False):
        table = self.replica_n_of_code if replica and self.replica_n_of_code else self.n_of_code
        return table[min(max(int(ncode), 0), NCODES - 1)]

    def dac_current(self, lcode):
        """Current of the null DAC into VX at LCODE, clamped to the code range."""
        code = min(max(int(lcode), -LCODE_LIMIT), LCODE_LIMIT)
        return self.dac[code + LCODE_LIMIT] if self.dac else code * DAC_STEP

    def leak_at(self, mult, calsel, ncode, lcode=0):
        """Current into VX besides the pump: the acquisition leak, or the narrow leak at NCODE plus the DAC."""
        if not (mult or calsel):
            return self.leak
        code = min(max(int(ncode), 0), NCODES - 1)
        narrow = self.leak_narrow[code] if self.leak_narrow else self.leak
        return narrow + self.dac_current(lcode)

    def lock_vctrl(self, band, target):
        """VCTRL at which the band runs at target Hz, by bisection over 0 to 0.7 V."""
        low, high = 0.0, 0.7
        f_low, f_high = self.frequency_at(band, low) - target, self.frequency_at(band, high) - target
        if f_low * f_high > 0:
            raise ParamsError(f"band {band} does not reach {target / 1e9:.3f} GHz between 0 and 0.7 V")
        for _ in range(60):
            middle = (low + high) / 2
            f_middle = self.frequency_at(band, middle) - target
            if f_middle * f_low > 0:
                low, f_low = middle, f_middle
            else:
                high = middle
        return (low + high) / 2

    def resistance(self, mult):
        """Resistance in series with C1 in narrow (mult) or acquisition mode."""
        return self.r1 if mult or not self.r1_acq else self.r1_acq

    def replica_resistance(self):
        return self.r1_replica or self.r1

    def calibrated_code(self):
        """NCODE whose R1 n Ca, with the calibration's copy of R1, is nearest the target time constant."""
        r1 = self.replica_resistance()
        return min(range(NCODES), key=lambda code: abs(r1 * self.n_of_code[code] * self.ca - self.rc_target))


# PLAN VALUES

def nominal():
    """The plan's loop at tt: Kv 3 GHz/V around 4 GHz at 0.35 V in band 10, Ip 72 uA, R1 2.5 kohm."""
    kv = 3.0e9
    ratio = 1.04                                    # one band code, as a frequency ratio
    volts = [0.0, 0.15, 0.35, 0.55, 0.7]
    bands = {}
    for band in range(BAND_CODES):
        centre = 4.0e9 / ratio ** (band - 10)
        gain = kv * centre / 4.0e9
        bands[band] = [(v, centre + gain * (v - 0.35)) for v in volts]
    pump = [(0.0, 72e-6), (0.7, 72e-6)]
    return Params(bands=bands, ip_up=list(pump), ip_dn=list(pump), leak=0.0,
                  n_of_code=[11 + 0.75 * code for code in range(NCODES)],
                  sources={"all": "plan"}).check()


# FILES

def save(params, path):
    data = asdict(params)
    data["bands"] = {str(band): points for band, points in params.bands.items()}
    data["ip_scale"] = {str(n): scale for n, scale in params.ip_scale.items()}
    Path(path).write_text(json.dumps(data, indent=1) + "\n")


def load(path):
    """Params from a JSON file that save wrote; a missing file, a missing field or a bad value raises."""
    path = Path(path)
    if not path.is_file():
        raise ParamsError(f"{path} does not exist")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as problem:
        raise ParamsError(f"{path} is not JSON: {problem}") from problem
    required = ("bands", "ip_up", "ip_dn", "leak", "n_of_code", "r1", "ca", "c2", "tau_w")
    missing = [name for name in required if name not in data]
    if missing:
        raise ParamsError(f"{path} lacks {', '.join(missing)}")
    known = set(Params.__dataclass_fields__)
    unknown = set(data) - known
    if unknown:
        raise ParamsError(f"{path} holds unknown fields {', '.join(sorted(unknown))}")
    try:
        return Params(**data).check()
    except (TypeError, ValueError) as problem:
        raise ParamsError(f"{path}: {problem}") from problem
