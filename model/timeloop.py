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

# case-file table: (field, unit scale)
TABLES = {
    "pump_v":         ("pump_volts", 1.0),
    "pump_source_ua": ("pump_source", 1e-6),
    "pump_sink_ua":   ("pump_sink", 1e-6),
    "clamp_ua":       ("clamp", 1e-6),
    "stops_slow_v":   ("stops_slow_v", 1.0),
    "stops_fast_v":   ("stops_fast_v", 1.0),
}
CURVES = ("pump_volts", "pump_source", "pump_sink")
CLAMP = ("clamp",)
STOPS = ("stops_slow_v", "stops_fast_v")


class ParameterError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Corner:
    """Loop figures of one corner in SI units. Kvco/N is fref Kvco/f at the
    hold voltage, given for band 0 and band 15.

    The pump's currents into vctrl against vctrl (source positive, sink
    negative) apply beyond the control window. The clamp's current into
    vctrl, on the same sweep, flows whenever en is high and hold low, and
    an empty table means no clamp. stops_slow_v and stops_fast_v
    give, for each band, the vctrl at or above and at or below which the
    ring gives no fb edges. An empty table means no stop was found.
    """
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
    pump_volts: tuple = ()
    pump_source: tuple = ()
    pump_sink: tuple = ()
    clamp: tuple = ()
    stops_slow_v: tuple = ()
    stops_fast_v: tuple = ()

    def __post_init__(self):
        for field in dataclasses.fields(self):
            value = getattr(self, field.name)
            if field.name == "name" or field.name in CURVES + CLAMP + STOPS:
                continue
            if not isinstance(value, (int, float)) or isinstance(value, bool):
                raise ParameterError(f"{field.name} is not a number: {value!r}")
            if not math.isfinite(value) or value <= 0:
                raise ParameterError(f"{field.name} must be finite and positive, not {value}")
        if self.slowest_hz >= self.fastest_hz:
            raise ParameterError("the slowest band must be slower than band 0")
        if not self.window_low_v < self.hold_v < self.window_high_v:
            raise ParameterError("the hold voltage must lie inside the control window")
        self.check_tables()

    def check_tables(self):
        for name in CURVES + CLAMP + STOPS:
            values = getattr(self, name)
            if not isinstance(values, tuple) or not all(
                    isinstance(x, (int, float)) and not isinstance(x, bool) and math.isfinite(x)
                    for x in values):
                raise ParameterError(f"{name} must be a tuple of finite numbers")
        lengths = {len(getattr(self, name)) for name in CURVES}
        if len(lengths) != 1:
            raise ParameterError("the pump's volts, source and sink tables differ in length")
        if self.pump_volts:
            volts = self.pump_volts
            if len(volts) < 2 or any(b <= a for a, b in zip(volts, volts[1:])):
                raise ParameterError("the pump's volts must be two or more rising values")
            if not (volts[0] <= self.window_low_v and self.window_high_v <= volts[-1]):
                raise ParameterError("the pump's sweep must span the control window")
        if self.clamp and len(self.clamp) != len(self.pump_volts):
            raise ParameterError("the clamp's table must lie on the pump's sweep")
        for name in STOPS:
            if len(getattr(self, name)) not in (0, self.bands):
                raise ParameterError(f"{name} needs one value a band, or none")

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

    def stopped(self, band, vctrl):
        """True where the band's ring was found stopped."""
        if self.stops_slow_v and vctrl >= self.stops_slow_v[band]:
            return True
        return bool(self.stops_fast_v) and vctrl <= self.stops_fast_v[band]

    def ring_hz(self, band, vctrl):
        """Ring frequency, proportional to the load overdrive left by vctrl,
        and zero where the ring stops."""
        hz = self.band_hz(band) * max(0.0, 1 - (vctrl - self.hold_v) / self.vov(band))
        return 0.0 if self.stopped(band, vctrl) else hz

    def pump_beyond(self, vctrl, sourcing):
        """Measured pump current into vctrl outside the control window."""
        if not self.pump_volts:
            raise ParameterError(f"no measured pump current at {vctrl:.3f} V, "
                                 f"outside the window {self.window_low_v:.3f} to {self.window_high_v:.3f} V")
        return self.on_sweep(self.pump_source if sourcing else self.pump_sink, vctrl)

    def clamp_current(self, vctrl):
        """Clamp current into vctrl, none where there is no clamp."""
        return self.on_sweep(self.clamp, vctrl) if self.clamp else 0.0

    def on_sweep(self, curve, vctrl):
        """Linear between the sweep's points, and its end values beyond them."""
        volts = self.pump_volts
        if vctrl <= volts[0]:
            return curve[0]
        if vctrl >= volts[-1]:
            return curve[-1]
        k = next(index for index, v in enumerate(volts) if v >= vctrl) - 1
        share = (vctrl - volts[k]) / (volts[k + 1] - volts[k])
        return curve[k] + share * (curve[k + 1] - curve[k])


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

    # Every table must be given with its run, and a stop table may be empty.
    for key, (field, scale) in TABLES.items():
        entry = data.get(key)
        if not isinstance(entry, dict) or not isinstance(entry.get("values"), list):
            raise ParameterError(f"{path}: table {key} is missing")
        if not str(entry.get("run", "")).strip():
            raise ParameterError(f"{path}: table {key} names no run")
        if not all(isinstance(x, (int, float)) and not isinstance(x, bool) for x in entry["values"]):
            raise ParameterError(f"{path}: table {key} holds a value that is not a number")
        values[field] = tuple(x * scale for x in entry["values"])
    if not values["pump_volts"]:
        raise ParameterError(f"{path}: table pump_v is empty")
    try:
        return Corner(**values)
    except ParameterError as error:
        raise ParameterError(f"{path}: {error}") from None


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
        """The up pulse drives the sink, since the ring speeds up as vctrl falls.
        Outside the control window the pump gives its measured current."""
        c = self.corner
        if self.loop_open or self.detector == 0:
            return 0.0
        if c.window_low_v <= self.vctrl <= c.window_high_v:
            return -self.detector * c.icp * c.detector_gain
        return c.pump_beyond(self.vctrl, sourcing=self.detector < 0) * c.detector_gain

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
                current = 0.0
                if not hold:
                    current = self.pump_current() if pump_en else 0.0
                    current += self.corner.clamp_current(self.vctrl) if en else 0.0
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
