# ==============================================================================
# timeloop.py   Phase-domain loop stepped through each reference cycle
# ==============================================================================
import dataclasses
import math
import pathlib
import tomllib

SUBSTEPS = 40

# case-file figure: (field, unit scale)
FIGURES = {
    "f_ref_mhz":        ("f_ref", 1e6),
    "fastest_mhz":      ("fastest_hz", 1e6),
    "slowest_mhz":      ("slowest_hz", 1e6),
    "kvco_per_n_fastest_mhz_v": ("kvco_per_n_fastest", 1e6),
    "kvco_per_n_slowest_mhz_v": ("kvco_per_n_slowest", 1e6),
    "hold_v":           ("hold_v", 1.0),
    "window_low_v":     ("window_low_v", 1.0),
    "window_high_v":    ("window_high_v", 1.0),
    "icp_ua":           ("icp", 1e-6),
    "r_kohm":           ("r", 1e3),
    "c1_pf":            ("c1", 1e-12),
    "c2_pf":            ("c2", 1e-12),
}


class ParameterError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Corner:
    """Loop figures of one corner in SI units. Kvco/N is fref Kvco/f at the
    hold voltage, given for band 0 and band 15."""
    name: str
    f_ref: float
    fastest_hz: float
    slowest_hz: float
    kvco_per_n_fastest: float
    kvco_per_n_slowest: float
    hold_v: float
    window_low_v: float
    window_high_v: float
    icp: float
    r: float
    c1: float
    c2: float
    detector_gain: float = 1.0
    bands: int = 16

    def __post_init__(self):
        for field in dataclasses.fields(self):
            value = getattr(self, field.name)
            if field.name == "name":
                continue
            if not isinstance(value, (int, float)) or isinstance(value, bool):
                raise ParameterError(f"{field.name} is not a number: {value!r}")
            if not math.isfinite(value) or value <= 0:
                raise ParameterError(f"{field.name} must be finite and positive, not {value}")
        if self.slowest_hz >= self.fastest_hz:
            raise ParameterError("the slowest band must be slower than band 0")
        if not self.window_low_v < self.hold_v < self.window_high_v:
            raise ParameterError("the hold voltage must lie inside the control window")

    @property
    def period(self):
        return 1 / self.f_ref

    def vov(self, band):
        """Load overdrive at the hold voltage, from Kvco/N = fref/Vov, taken
        linearly between band 0 and band 15."""
        share = band / (self.bands - 1)
        gain = self.kvco_per_n_fastest + share * (self.kvco_per_n_slowest - self.kvco_per_n_fastest)
        return self.f_ref / gain

    def band_hz(self, band):
        """Band frequency at the hold voltage. The bank adds equal capacitors,
        so the period grows linearly with the band code."""
        if not 0 <= band < self.bands:
            raise ParameterError(f"band {band} is outside 0 to {self.bands - 1}")
        fast, slow = 1 / self.fastest_hz, 1 / self.slowest_hz
        return 1 / (fast + band * (slow - fast) / (self.bands - 1))

    def ring_hz(self, band, vctrl):
        """Ring frequency, proportional to the load overdrive left by vctrl."""
        return self.band_hz(band) * max(0.0, 1 - (vctrl - self.hold_v) / self.vov(band))


def load(path):
    """Corner from a case file. Every figure needs a value and the run it came from."""
    path = pathlib.Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ParameterError(f"{path}: {error}") from None
    values = {"name": data.get("corner")}
    if not isinstance(values["name"], str):
        raise ParameterError(f"{path}: no corner name")
    for key, (field, scale) in FIGURES.items():
        entry = data.get(key)
        if not isinstance(entry, dict) or "value" not in entry:
            raise ParameterError(f"{path}: figure {key} is missing")
        if not str(entry.get("run", "")).strip():
            raise ParameterError(f"{path}: figure {key} names no run")
        if not isinstance(entry["value"], (int, float)) or isinstance(entry["value"], bool):
            raise ParameterError(f"{path}: figure {key} is not a number")
        values[field] = entry["value"] * scale
    return Corner(**values)


# ==============================================================================
# loop
# ==============================================================================
@dataclasses.dataclass
class Cycle:
    """fb edges of one reference cycle, as offsets from its ref edge, and the
    time that the detector spent in each pumping state."""
    fb_edges: list
    up_s: float
    dn_s: float

    @property
    def pulse_s(self):
        return max(self.up_s, self.dn_s)


class TimeLoop:
    """Detector, pump, filter, ring and divider, advanced one reference cycle
    at a time. Each cycle begins with a ref edge."""

    def __init__(self, corner, vctrl=0.0):
        self.corner = corner
        self.vctrl = vctrl
        self.vc1 = vctrl
        self.phase = 0.0            # fb cycles since the last fb edge
        self.detector = 0           # +1 up (ref first), -1 dn, 0 idle
        self.frequency_scale = 1.0  # injected ring error
        self.loop_open = False      # pump output disconnected
        self.time = 0.0

    # ------------------------------------------------------------------ elements
    def pump_current(self):
        """The up pulse drives the sink, since the ring speeds up as vctrl falls."""
        if self.loop_open:
            return 0.0
        current = -self.detector * self.corner.icp * self.corner.detector_gain
        if current < 0 and self.vctrl <= self.corner.window_low_v:
            return 0.0
        if current > 0 and self.vctrl >= self.corner.window_high_v:
            return 0.0
        return current

    def filter_after(self, current, duration):
        """vctrl and vc1 after a constant pump current. The charge on C1 and
        C2 grows with the current, and their difference settles through R."""
        c = self.corner
        rate = (c.c1 + c.c2) / (c.r * c.c1 * c.c2)
        charge = c.c1 * self.vc1 + c.c2 * self.vctrl + current * duration
        decay = math.exp(-rate * duration)
        across = (self.vctrl - self.vc1) * decay + current / (c.c2 * rate) * (1 - decay)
        total = c.c1 + c.c2
        return (charge + c.c1 * across) / total, (charge - c.c2 * across) / total

    def fb_rate(self, band, n, vctrl):
        """fb cycles per second."""
        return self.corner.ring_hz(band, vctrl) * self.frequency_scale / n

    def drop_edge(self):
        """Lose one fb edge, as a divider slip would."""
        self.phase -= 1.0

    # ------------------------------------------------------------------ one cycle
    def cycle(self, band, n, hold=False, pump_en=True, en=True, div_rst=False):
        period = self.corner.period
        step = period / SUBSTEPS
        edges = []
        pumping = {1: 0.0, -1: 0.0, 0: 0.0}
        running = en and not div_rst
        if not running:
            self.phase = 0.0

        # ref edge
        self.detector = min(self.detector + 1, 1)

        for k in range(SUBSTEPS):
            left = step
            while left > 0:
                current = self.pump_current() if pump_en and not hold else 0.0
                if hold:
                    vctrl, vc1 = self.corner.hold_v, self.corner.hold_v
                    self.vctrl, self.vc1 = vctrl, vc1
                else:
                    vctrl, vc1 = self.filter_after(current, left)
                rate = 0.0
                if running:
                    rate = (self.fb_rate(band, n, self.vctrl) + self.fb_rate(band, n, vctrl)) / 2
                if rate > 0 and self.phase + rate * left >= 1.0:
                    # fb edge inside this substep
                    used = min(max((1.0 - self.phase) / rate, 0.0), left)
                    if not hold:
                        self.vctrl, self.vc1 = self.filter_after(current, used)
                    pumping[self.detector] += used
                    edges.append(k * step + (step - left) + used)
                    self.phase = 0.0
                    self.detector = max(self.detector - 1, -1)
                    left -= used
                else:
                    self.phase += rate * left
                    self.vctrl, self.vc1 = vctrl, vc1
                    pumping[self.detector] += left
                    left = 0.0

        self.time += period
        return Cycle(edges, pumping[1], pumping[-1])
