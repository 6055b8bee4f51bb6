# ==============================================================================
# coldstart.py   Sequencer copy stepped with the time loop
# ==============================================================================
import dataclasses
import pathlib
import re

from model.timeloop import TimeLoop

PACKAGE = pathlib.Path(__file__).resolve().parent.parent / "rtl" / "whexa_pkg.sv"

NEEDED = ["BIAS_CYCLES", "HOLD_CYCLES", "SETTLE_CYCLES", "WINDOW_CYCLES", "BAND_BITS",
          "COUNT_BITS", "COUNT_TARGET", "CAL_REACH", "LOCK_WINDOWS", "LOCK_MOVE", "LOSS_MOVE",
          "DELTA_LIMIT", "PHASE_WINDOW_PS", "N_MIN", "N_MAX"]

# The logic sees a fb count two cycles old through the Gray synchroniser, and
# the phase flag of a cycle four edges later (held over the next cycle, then
# two flip-flops).
COUNT_DELAY = 2
PHASE_DELAY = 4

OFF, BIAS, HOLD, SEARCH, NEIGHBOUR, TRACK = range(6)


class PackageError(ValueError):
    pass


class ColdStartError(RuntimeError):
    pass


# ==============================================================================
# package constants
# ==============================================================================
def literal(text):
    """Value of a SystemVerilog integer literal (50, 1_000, 3'd5, 4'b0101, 8'hff)."""
    text = text.strip().replace("_", "")
    sized = re.fullmatch(r"(\d*)'([sS]?)([dDbBhHoO])([0-9a-fA-F]+)", text)
    if sized:
        base = {"d": 10, "b": 2, "h": 16, "o": 8}[sized.group(3).lower()]
        return int(sized.group(4), base)
    if re.fullmatch(r"-?\d+", text):
        return int(text)
    raise PackageError(f"cannot read the literal {text!r}")


def constants(path=PACKAGE):
    """Integer localparams of the package. A missing name in NEEDED raises."""
    try:
        text = pathlib.Path(path).read_text()
    except OSError as error:
        raise PackageError(f"{path}: {error}") from None
    text = re.sub(r"//[^\n]*", "", text)
    found = {}
    for name, value in re.findall(
            r"localparam\s+(?:int|bit\s*\[[^\]]*\]|logic\s*\[[^\]]*\])\s+(\w+)\s*=\s*([^;]+);", text):
        found[name] = literal(value)
    missing = [name for name in NEEDED if name not in found]
    if missing:
        raise PackageError(f"{path}: no {', '.join(missing)}")
    return found


# ==============================================================================
# sequencer
# ==============================================================================
@dataclasses.dataclass
class Outputs:
    bias_en: bool = False
    en: bool = False
    hold: bool = False
    pump_en: bool = False
    div_rst: bool = True
    band: int = 0
    locked: bool = False


class Sequencer:
    """Start-up sequencer, band search and lock detector as whexa_ctrl
    clocks them, with the loop enabled and the band searched."""

    def __init__(self, values):
        self.k = values
        longest = max(values["HOLD_CYCLES"], values["BIAS_CYCLES"])
        self.timer_max = (1 << longest.bit_length()) - 1
        self.state = OFF
        self.timer = 0
        self.count_start = 0
        self.band = 0
        self.search_band = 0
        self.search_bit = 0
        self.kept_count = 0
        self.kept_valid = False
        self.known_band = 0
        self.known_count = 0
        self.cal_fail = False
        self.locked = False
        self.lol = False
        self.windows_seen = 0
        self.window_wide = False
        self.recent_delta = [0] * (values["LOCK_WINDOWS"] - 1)
        self.recent_wide = [False] * (values["LOCK_WINDOWS"] - 1)
        self.slip_count = 0
        self.outputs = Outputs()

    def distance(self, count):
        return abs(count - self.k["COUNT_TARGET"])

    def nearer(self, first, second):
        """(band, count) nearer the target, the faster band on a tie."""
        a, b = self.distance(first[1]), self.distance(second[1])
        if a < b or (a == b and first[0] < second[0]):
            return first
        return second

    def clock(self, count_now, phase_wide):
        """One ref edge. count_now and phase_wide are the synchronised inputs."""
        k = self.k
        mask = (1 << k["COUNT_BITS"]) - 1
        window_count = (count_now - self.count_start) & mask
        settled = self.timer == k["SETTLE_CYCLES"] - 1
        done = self.timer == k["SETTLE_CYCLES"] + k["WINDOW_CYCLES"] - 1
        window_end = self.timer == k["WINDOW_CYCLES"] - 1
        fast = window_count > k["COUNT_TARGET"]
        last_band = (1 << k["BAND_BITS"]) - 1

        # search decision
        need_probe, probe = False, self.band
        if fast:
            need_probe, probe = self.band != last_band, self.band + 1
        else:
            need_probe, probe = not self.kept_valid, self.search_band
        if self.state == SEARCH:
            if fast or need_probe:
                chosen = (self.band, window_count)
            else:
                chosen = self.nearer((self.band, window_count), (self.search_band, self.kept_count))
        else:
            chosen = self.nearer((self.known_band, self.known_count), (self.band, window_count))

        # lock detector
        delta = max(-k["DELTA_LIMIT"], min(k["DELTA_LIMIT"], window_count - k["COUNT_TARGET"]))
        move = delta + sum(self.recent_delta)
        slip_next = max(-k["DELTA_LIMIT"], min(k["DELTA_LIMIT"], self.slip_count + delta))
        qualified = (window_end and not self.cal_fail
                     and self.windows_seen >= k["LOCK_WINDOWS"] - 1
                     and not (self.window_wide or phase_wide or any(self.recent_wide))
                     and abs(move) <= k["LOCK_MOVE"])
        loss = (self.state == TRACK and self.locked
                and (phase_wide or (window_end and abs(slip_next) >= k["LOSS_MOVE"])))

        # next state
        following = self.state
        if self.state == OFF:
            following = BIAS
        elif self.state == BIAS and self.timer == k["BIAS_CYCLES"] - 1:
            following = HOLD
        elif self.state == HOLD and self.timer == k["HOLD_CYCLES"] - 1:
            following = SEARCH
        elif self.state == SEARCH and done and self.search_bit == 0:
            following = NEIGHBOUR if need_probe else TRACK
        elif self.state == NEIGHBOUR and done:
            following = TRACK

        # timer and count
        measuring = self.state in (SEARCH, NEIGHBOUR)
        timer = self.timer
        if following != self.state or (measuring and done) or (self.state == TRACK and window_end):
            timer = 0
        elif timer != self.timer_max:
            timer += 1
        if ((following == TRACK and self.state != TRACK) or (measuring and settled)
                or (self.state == TRACK and window_end)):
            self.count_start = count_now

        # search
        if following == SEARCH and self.state != SEARCH:
            self.search_band = 0
            self.search_bit = k["BAND_BITS"] - 1
            self.band = 1 << (k["BAND_BITS"] - 1)
            self.kept_valid = False
            self.cal_fail = False
        elif self.state == SEARCH and following == SEARCH and done:
            if fast:
                self.search_band = self.band
                self.kept_count = window_count
                self.kept_valid = True
            self.band = self.search_band | (1 << (self.search_bit - 1))
            self.search_bit -= 1
        elif self.state == SEARCH and following == NEIGHBOUR:
            self.known_band, self.known_count = self.band, window_count
            self.band = probe
        elif measuring and following == TRACK:
            self.band = chosen[0]
            self.cal_fail = self.distance(chosen[1]) > k["CAL_REACH"]

        # lock and loss
        if self.state != TRACK or following != TRACK or loss:
            self.locked = False
            self.windows_seen = 0
            self.window_wide = False
            self.slip_count = 0
            self.lol = self.lol or loss
        elif window_end:
            self.recent_delta = [delta] + self.recent_delta[:-1]
            self.recent_wide = [self.window_wide or phase_wide] + self.recent_wide[:-1]
            self.window_wide = False
            self.windows_seen = min(self.windows_seen + 1, k["LOCK_WINDOWS"])
            if self.locked:
                self.slip_count = slip_next
            elif qualified:
                self.locked = True
                self.slip_count = 0
        elif phase_wide:
            self.window_wide = True

        self.state, self.timer = following, timer
        self.outputs = Outputs(
            bias_en=following != OFF,
            en=following not in (OFF, BIAS),
            hold=following in (HOLD, SEARCH, NEIGHBOUR),
            pump_en=following == TRACK,
            div_rst=following in (OFF, BIAS),
            band=self.band,
            locked=self.locked,
        )
        return self.outputs


# ==============================================================================
# cold start
# ==============================================================================
def cold_start_us(corner, n=20, package=PACKAGE, max_cycles=2000):
    """Time from the enabling edge to the locked flag, band search included.

    corner is a timeloop.Corner of measured figures. The ring starts from
    0 V on the filter, as after power-up. A run that sets cal_fail, or that
    has not locked after max_cycles reference cycles, raises.
    """
    run = start(corner, n, package)
    for cycle in range(max_cycles):
        run.step()
        if run.sequencer.cal_fail and run.sequencer.state == TRACK:
            raise ColdStartError(f"calibration failed in band {run.sequencer.band} at N = {n}")
        if run.sequencer.locked:
            return (cycle + 1) * corner.period * 1e6
    raise ColdStartError(f"no lock within {max_cycles} reference cycles at N = {n}")


class Run:
    """The sequencer and the loop, stepped together one reference cycle at a time."""

    def __init__(self, corner, n, values):
        self.corner = corner
        self.n = n
        self.values = values
        self.loop = TimeLoop(corner)
        self.sequencer = Sequencer(values)
        self.edges = []        # fb edge times
        self.edge_counts = []  # fb edges before each ref edge
        self.wide = []         # phase flag of each cycle
        self.cycles = 0

    def count_before(self, index):
        if index < 0:
            return 0
        return self.edge_counts[index]

    def step(self):
        """Run one reference cycle on the loop, then clock the sequencer."""
        out = self.sequencer.outputs
        start_time = self.cycles * self.corner.period
        self.edge_counts.append(len(self.edges))
        result = self.loop.cycle(out.band, self.n, hold=out.hold, pump_en=out.pump_en,
                                 en=out.en, div_rst=out.div_rst)
        self.edges.extend(start_time + offset for offset in result.fb_edges)
        self.wide.append(result.pulse_s * 1e12 >= self.values["PHASE_WINDOW_PS"])
        self.cycles += 1

        edge = self.cycles
        mask = (1 << self.values["COUNT_BITS"]) - 1
        count_now = self.count_before(edge - COUNT_DELAY) & mask
        phase = edge - PHASE_DELAY
        phase_wide = phase >= 0 and self.wide[phase]
        return self.sequencer.clock(count_now, phase_wide)


def start(corner, n, package=PACKAGE):
    values = constants(package)
    if not values["N_MIN"] <= n <= values["N_MAX"]:
        raise ColdStartError(f"N = {n} is outside {values['N_MIN']} to {values['N_MAX']}")
    return Run(corner, n, values)
