# ==============================================================================
# harness.py   Loop model around whexa_ctrl for the cocotb cases
# ==============================================================================
import json
import os
import pathlib
import sys

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, Event, FallingEdge, ReadOnly, RisingEdge, Timer

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from model import coldstart, timeloop  # noqa: E402

VALUES = coldstart.constants()
CASES = ROOT / "tests" / "cases"
PERIOD_NS = 20
FB_HIGH_PS = 2000

ADDR_CTRL, ADDR_DIV, ADDR_BAND, ADDR_STATUS = 0, 1, 2, 3
ENABLE, BYPASS, AUTO_RELOCK, MANUAL_BAND, RESTART = 1, 2, 4, 8, 16
LOCKED, LOL, CAL_FAIL, DIV_ERROR, LOCK_FAIL = 1, 2, 4, 8, 128
OFF, BIAS, HOLD, SEARCH, NEIGHBOUR, TRACK, FAILED = range(7)

OUTPUTS = ["bias_en", "en", "pump_en", "hold", "div_rst", "bypass", "band", "p", "s", "locked",
           "rdata", "addr"]


def corner(name):
    return timeloop.load(CASES / f"timeloop_{name}.toml")


def divider_pair(n):
    """P and S of N with the fewest swallowed cycles."""
    for p in range(6, 3, -1):
        s = n - 4 * p
        if 0 <= s <= p and s <= 4:
            return p, s
    raise ValueError(f"no P, S pair for N = {n}")


def expected_bands(loop_corner, n):
    """Bands that a correct search can keep: the nearest by count, and its
    rival when both lie within one count of each other."""
    target = VALUES["COUNT_TARGET"]
    window = VALUES["WINDOW_CYCLES"]
    distances = {band: abs(window * loop_corner.band_hz(band) / (n * loop_corner.f_ref) - target)
                 for band in range(loop_corner.bands)}
    best = min(distances.values())
    return {band for band, distance in distances.items() if distance < best + 1.0}


def state_of(status):
    return (status >> 4) & 7


# ==============================================================================
# trace measures
# ==============================================================================
def failed(sample):
    """STATUS read back in this sample shows the failed state."""
    return sample["status"] is not None and state_of(sample["status"]) == FAILED


def runs(trace, name):
    """Length in cycles of each run of samples in which name is high, in order."""
    lengths, run = [], 0
    for sample in trace:
        if sample[name]:
            run += 1
        elif run:
            lengths.append(run)
            run = 0
    return lengths + ([run] if run else [])


def tracks(trace):
    return runs(trace, "pump_en")


def searches(trace):
    """hold stays high from HOLD to the end of the search, so each run is one try."""
    return len(runs(trace, "hold"))


def value_of(handle):
    text = str(handle.value)
    if text and set(text) <= {"0", "1"}:
        return int(text, 2)
    return None


# ==============================================================================
# results
# ==============================================================================
class Record:
    """Checks of one case, one line each in the results file."""

    def __init__(self, case):
        self.case = case
        self.names = set()
        self.failed = 0
        self.path = pathlib.Path(os.environ["WHEXA_LOGIC_RESULTS"])

    @staticmethod
    def plan(cases):
        with pathlib.Path(os.environ["WHEXA_LOGIC_RESULTS"]).open("a") as stream:
            stream.write(json.dumps({"plan": list(cases)}) + "\n")

    def write(self, entry):
        with self.path.open("a") as stream:
            stream.write(json.dumps({"case": self.case, **entry}) + "\n")

    def check(self, name, passed, detail=""):
        if name in self.names:
            raise RuntimeError(f"{self.case}: check {name!r} made twice")
        self.names.add(name)
        self.failed += not passed
        self.write({"check": name, "passed": bool(passed), "detail": str(detail)})
        if not passed:
            cocotb.log.warning(f"{self.case}: {name} failed {detail}")

    def note(self, text):
        self.write({"note": text})

    def finish(self):
        self.write({"complete": True, "checks": len(self.names), "failed": self.failed})


# ==============================================================================
# harness
# ==============================================================================
class Harness:
    """Drives ref_clk, and closes the loop through the time-loop model: each
    ref edge the logic's outputs set the model's band, hold, pump and divider,
    and the model's fb edges and phase flag are driven back."""

    def __init__(self, dut, loop_corner, case):
        self.dut = dut
        self.corner = loop_corner
        self.loop = timeloop.TimeLoop(loop_corner)
        self.record = Record(case)
        self.trace = []
        self.tick = Event()
        self.unknown = []

    @classmethod
    async def begin(cls, dut, loop_corner, case):
        harness = cls(dut, loop_corner, case)
        await harness.reset()
        return harness

    async def reset(self):
        dut = self.dut
        dut.rst_n.value = 0
        dut.wr_en.value = 0
        dut.addr.value = ADDR_STATUS
        dut.wdata.value = 0
        dut.fb_clk.value = 0
        dut.phase_wide.value = 0
        Clock(dut.ref_clk, PERIOD_NS, unit="ns").start(start_high=False)
        await ClockCycles(dut.ref_clk, 3)
        await FallingEdge(dut.ref_clk)
        dut.rst_n.value = 1
        await ClockCycles(dut.ref_clk, 3)
        cocotb.start_soon(self.drive())

    # ------------------------------------------------------------------ closed loop
    async def drive(self):
        dut = self.dut
        window_s = VALUES["PHASE_WINDOW_PS"] * 1e-12
        while True:
            await RisingEdge(dut.ref_clk)
            await ReadOnly()
            sample = {name: value_of(getattr(dut, name)) for name in OUTPUTS}
            missing = [name for name, value in sample.items() if value is None]
            if missing:
                self.unknown.append((len(self.trace), missing))
                sample.update({name: 0 for name in missing})
            sample["cycle"] = len(self.trace)
            sample["status"] = sample["rdata"] if sample["addr"] == ADDR_STATUS else None

            n = max(4 * sample["p"] + sample["s"], 1)
            result = self.loop.cycle(sample["band"], n, hold=bool(sample["hold"]),
                                     pump_en=bool(sample["pump_en"]), en=bool(sample["en"]),
                                     div_rst=bool(sample["div_rst"]))
            sample["vctrl"] = self.loop.vctrl
            sample["pulse_s"] = result.pulse_s
            self.trace.append(sample)

            for offset in result.fb_edges:
                cocotb.start_soon(self.fb_pulse(round(offset * 1e12)))
            cocotb.start_soon(self.phase_flag(result.pulse_s >= window_s))

            tick, self.tick = self.tick, Event()
            tick.set()

    async def fb_pulse(self, delay_ps):
        await Timer(max(delay_ps, 1), unit="ps")
        self.dut.fb_clk.value = 1
        await Timer(FB_HIGH_PS, unit="ps")
        self.dut.fb_clk.value = 0

    async def phase_flag(self, wide):
        """Hold the flag of this cycle over the next one, as the window circuit does."""
        await Timer(PERIOD_NS + 1, unit="ns")
        self.dut.phase_wide.value = int(wide)

    # ------------------------------------------------------------------ faults
    def fb_fixed(self, hz):
        """fb at hz from the next cycle on, whatever the ring does, as a
        stopped or miscounting divider would give. The model's detector and
        pump still see these edges."""
        self.loop.fb_rate = lambda band, n, vctrl: hz

    def fb_healed(self):
        self.loop.__dict__.pop("fb_rate", None)

    async def upset(self, code):
        """State register set to code between two edges, every other register kept."""
        await FallingEdge(self.dut.ref_clk)
        self.dut.state.value = code
        return self.now

    # ------------------------------------------------------------------ waiting
    @property
    def now(self):
        return len(self.trace)

    async def cycles(self, count):
        for _ in range(count):
            await self.tick.wait()

    async def until(self, predicate, limit):
        """Cycle at which predicate(sample) first holds, or None after limit cycles."""
        for _ in range(limit):
            await self.tick.wait()
            if predicate(self.trace[-1]):
                return self.trace[-1]["cycle"]
        return None

    def since(self, start):
        return self.trace[start:]

    # ------------------------------------------------------------------ registers
    async def write(self, address, data):
        """Cycle of the ref edge that took the write."""
        dut = self.dut
        await FallingEdge(dut.ref_clk)
        dut.addr.value = address
        dut.wdata.value = data
        dut.wr_en.value = 1
        await FallingEdge(dut.ref_clk)
        dut.wr_en.value = 0
        dut.addr.value = ADDR_STATUS
        return self.now - 1

    async def read(self, address):
        dut = self.dut
        await FallingEdge(dut.ref_clk)
        dut.addr.value = address
        await FallingEdge(dut.ref_clk)
        value = value_of(dut.rdata)
        dut.addr.value = ADDR_STATUS
        return value

    async def status(self):
        return await self.read(ADDR_STATUS)

    # ------------------------------------------------------------------ common steps
    async def enable(self, n, control=ENABLE):
        """Set N and enable. Cycle of the enabling write."""
        p, s = divider_pair(n)
        await self.write(ADDR_DIV, (p << 4) | s)
        return await self.write(ADDR_CTRL, control)

    async def lock(self, n, control=ENABLE, limit=1000):
        """Set N, enable, and wait for locked. Cycle of lock, or None."""
        start = await self.enable(n, control)
        locked = await self.until(lambda sample: sample["locked"], limit)
        return start, locked

    def finish(self):
        self.record.check("outputs known", not self.unknown,
                          f"first unknown {self.unknown[0]}" if self.unknown else "")
        self.record.finish()
