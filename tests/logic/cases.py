# ==============================================================================
# cases.py   Self-checking cases of whexa_ctrl around the loop model
# ==============================================================================
import dataclasses

import cocotb

from harness import (ADDR_BAND, ADDR_CTRL, ADDR_DIV, ADDR_STATUS, AUTO_RELOCK, BYPASS,
                     CAL_FAIL, DIV_ERROR, ENABLE, FAILED, LOCK_FAIL, LOL, MANUAL_BAND, OFF,
                     PERIOD_NS, RESTART, TRACK, VALUES, Harness, Record, coldstart, corner,
                     divider_pair, expected_bands, failed, searches, state_of, tracks)

UPSETS = [f"state_{code}_fb_{fb}" for code in range(8) for fb in ("running", "stopped")]

PLAN = ([f"lock_{c}_n{n}" for c in ("tt", "ss", "ff") for n in (16, 20, 24)]
        + ["band_boundary_0.08", "band_boundary_0.85", "calibration_fails_slow",
           "calibration_fails_fast", "frequency_error", "manual_band_short", "cycle_slip",
           "divider_refused", "divider_change", "divider_change_manual", "bypass", "power_down",
           "restart", "fb_stopped_in_track", "fb_fast_for_good", "fb_slow_for_good",
           "lock_never_reached", "lock_on_a_repeat"]
        + UPSETS)

LOCK_LIMIT      = 1000     # 20 us, the stretch row
DETECT_LIMIT    = 64       # two windows to see a loss
HELD_CYCLES     = 256      # eight windows of steady lock
SETTLED_PULSE_S = 0.5e-9

# lock timeout and tries
WINDOW         = VALUES["WINDOW_CYCLES"]
TIMEOUT_CYCLES = VALUES["LOCK_TIMEOUT_WINDOWS"] * WINDOW
TRIES          = VALUES["LOCK_TRIES"]
TRY_CYCLES     = VALUES["HOLD_CYCLES"] + 5 * (VALUES["SETTLE_CYCLES"] + WINDOW) + TIMEOUT_CYCLES
FAIL_LIMIT     = VALUES["BIAS_CYCLES"] + TRIES * TRY_CYCLES + 2 * WINDOW
FAILED_CYCLES  = 4 * WINDOW


Record.plan(PLAN)


def check_lock(harness, n, start, locked, prefix=""):
    """Checks shared by every case that locks from an enabling write."""
    record = harness.record
    record.check(prefix + "locks within 20 us", locked is not None,
                 f"no lock after {LOCK_LIMIT} cycles" if locked is None else "")
    if locked is None:
        return
    microseconds = (locked - start) * PERIOD_NS / 1000
    band = harness.trace[locked]["band"]
    record.note(f"{prefix}locked in band {band}, {microseconds:.2f} us after enable")
    wanted = expected_bands(harness.corner, n)
    record.check(prefix + "nearest band kept", band in wanted, f"band {band}, expected {sorted(wanted)}")
    p, s = divider_pair(n)
    sample = harness.trace[locked]
    record.check(prefix + "divider outputs", (sample["p"], sample["s"]) == (p, s),
                 f"p {sample['p']} s {sample['s']}")


def check_start_sequence(harness, start, prefix=""):
    """bias_en first, then a definite rising en, then hold, then the pump."""
    record = harness.record
    trace = harness.since(start)
    bias = next((x["cycle"] for x in trace if x["bias_en"]), None)
    ring = next((x["cycle"] for x in trace if x["en"]), None)
    pump = next((x["cycle"] for x in trace if x["pump_en"]), None)
    ok = bias is not None and ring is not None and ring - bias >= VALUES["BIAS_CYCLES"]
    ok = ok and all(not x["en"] for x in trace if x["cycle"] < ring)
    record.check(prefix + "en rises 1 us after bias_en", ok, f"bias_en {bias}, en {ring}")
    held = [x for x in trace if pump is not None and x["cycle"] < pump and x["hold"]]
    record.check(prefix + "hold 2 us before the pump",
                 pump is not None and len(held) >= VALUES["HOLD_CYCLES"], f"{len(held)} cycles")
    record.check(prefix + "pump never with hold", not any(x["hold"] and x["pump_en"] for x in trace))


# ==============================================================================
# lock at every corner and N
# ==============================================================================
@cocotb.test()
@cocotb.parametrize(corner_name=["tt", "ss", "ff"], n=[16, 20, 24])
async def lock(dut, corner_name, n):
    harness = await Harness.begin(dut, corner(corner_name), f"lock_{corner_name}_n{n}")
    record = harness.record
    start, locked = await harness.lock(n)
    check_lock(harness, n, start, locked)
    check_start_sequence(harness, start)
    if locked is not None:
        copy = coldstart.cold_start_us(harness.corner, n)
        measured = (locked - start) * PERIOD_NS / 1000
        record.check("agrees with the sequencer copy", abs(copy - measured) < 0.03,
                     f"{measured:.2f} us here, {copy:.2f} us in model/coldstart.py")
        await harness.cycles(HELD_CYCLES)
        held = harness.since(locked)
        record.check("locked held", all(x["locked"] for x in held))
        record.check("lol clear", not await harness.status() & LOL)
        record.check("phase settled", harness.trace[-1]["pulse_s"] < SETTLED_PULSE_S,
                     f"{harness.trace[-1]['pulse_s'] * 1e12:.0f} ps")
    harness.finish()


# ==============================================================================
# band search
# ==============================================================================
def straddling(loop_corner, n, position):
    """Corner scaled so that the target lies a share `position` of a band
    step above the slower of two neighbouring bands."""
    target = n * loop_corner.f_ref
    band = min(range(loop_corner.bands - 1), key=lambda b: abs(loop_corner.band_hz(b) - target))
    fast, slow = loop_corner.band_hz(band), loop_corner.band_hz(band + 1)
    scale = target / (slow + position * (fast - slow))
    scaled = dataclasses.replace(loop_corner, fastest_hz=loop_corner.fastest_hz * scale,
                                 slowest_hz=loop_corner.slowest_hz * scale)
    return scaled, band


@cocotb.test()
@cocotb.parametrize(position=[0.08, 0.85])
async def band_boundary(dut, position):
    loop_corner, band = straddling(corner("tt"), 20, position)
    wanted = band + 1 if position < 0.5 else band
    harness = await Harness.begin(dut, loop_corner, f"band_boundary_{position:.2f}")
    start, locked = await harness.lock(20)
    check_lock(harness, 20, start, locked)
    final = harness.trace[-1]["band"]
    harness.record.check("kept band", final == wanted, f"band {final}, expected {wanted}")
    harness.finish()


@cocotb.test()
@cocotb.parametrize(side=["slow", "fast"])
async def calibration_fails(dut, side):
    """No band reaches the target: every band too slow at N = 24, or too fast at N = 16."""
    base = corner("tt")
    if side == "slow":
        n, wanted = 24, 0
        loop_corner = dataclasses.replace(base, fastest_hz=600e6, slowest_hz=200e6)
    else:
        n, wanted = 16, 15
        loop_corner = dataclasses.replace(base, fastest_hz=5.4e9, slowest_hz=1.8e9)
    harness = await Harness.begin(dut, loop_corner, f"calibration_fails_{side}")
    record = harness.record
    start, _ = await harness.lock(n, limit=400)
    track = next((x["cycle"] for x in harness.since(start) if x["pump_en"]), None)
    record.check("search ends", track is not None)
    await harness.cycles(16 * VALUES["WINDOW_CYCLES"])
    trace = harness.since(start)
    record.check("locked low", not any(x["locked"] for x in trace))
    status = await harness.status()
    record.check("cal_fail set", status & CAL_FAIL, f"status {status:#04x}")
    record.check("lol clear", not status & LOL, f"status {status:#04x}")
    record.check("edge band kept", harness.trace[-1]["band"] == wanted,
                 f"band {harness.trace[-1]['band']}")
    await check_failure(harness, start, "tries: ", cal_fail=True)
    harness.finish()


# ==============================================================================
# loss of lock
# ==============================================================================
@cocotb.test()
async def frequency_error(dut):
    """The pump's output is lost after lock and the ring drifts 1 % fast."""
    harness = await Harness.begin(dut, corner("tt"), "frequency_error")
    record = harness.record
    start, locked = await harness.lock(20)
    check_lock(harness, 20, start, locked)
    if locked is not None:
        harness.loop.loop_open = True
        harness.loop.frequency_scale = 1.01
        error = harness.now
        lost = await harness.until(lambda x: not x["locked"], DETECT_LIMIT)
        record.check("loss within two windows", lost is not None)
        await harness.cycles(DETECT_LIMIT)
        status = await harness.status()
        record.check("lol set", status & LOL, f"status {status:#04x}")
        record.check("no relock search", not any(x["hold"] for x in harness.since(error)))
        await harness.write(ADDR_STATUS, LOL)
        status = await harness.status()
        record.check("lol cleared by writing 1", not status & LOL, f"status {status:#04x}")
    harness.finish()


@cocotb.test()
async def manual_band_short(dut):
    """A manual band that tops out at 995 MHz at N = 20 must never lock."""
    base = corner("tt")
    band = 5
    scale = 995e6 / base.ring_hz(band, base.window_low_v)
    loop_corner = dataclasses.replace(base, fastest_hz=base.fastest_hz * scale,
                                      slowest_hz=base.slowest_hz * scale)
    harness = await Harness.begin(dut, loop_corner, "manual_band_short")
    record = harness.record
    await harness.write(ADDR_BAND, band)
    # The pump slews vctrl from the hold voltage to the bottom of its window
    # for about 20 us, so the case runs 60 us to see the pinned loop.
    start, _ = await harness.lock(20, control=ENABLE | MANUAL_BAND, limit=3000)
    trace = harness.since(start)
    record.check("locked low", not any(x["locked"] for x in trace))
    # band follows manual_band one edge after the write, as every output does
    trace = harness.since(start + 1)
    record.check("band held", all(x["band"] == band for x in trace))
    record.check("no search", not any(x["hold"] and x["band"] != band for x in trace))
    status = await harness.status()
    record.check("cal_fail clear", not status & CAL_FAIL, f"status {status:#04x}")
    last = harness.since(harness.now - 4 * VALUES["WINDOW_CYCLES"])
    pinned = harness.corner.ring_hz(band, harness.loop.vctrl) / 20
    record.check("fb pinned at 49.75 MHz", abs(pinned / 49.75e6 - 1) < 1e-3, f"{pinned / 1e6:.3f} MHz")
    record.check("vctrl at the window's foot",
                 all(x["vctrl"] <= harness.corner.window_low_v + 1e-3 for x in last))
    harness.finish()


@cocotb.test()
async def cycle_slip(dut):
    """One fb edge is lost after lock. With auto_relock the search runs again."""
    harness = await Harness.begin(dut, corner("tt"), "cycle_slip")
    record = harness.record
    start, locked = await harness.lock(20, control=ENABLE | AUTO_RELOCK)
    check_lock(harness, 20, start, locked)
    if locked is not None:
        harness.loop.drop_edge()
        lost = await harness.until(lambda x: not x["locked"], DETECT_LIMIT)
        record.check("loss within two windows", lost is not None)
        status = await harness.status()
        record.check("lol set", status & LOL, f"status {status:#04x}")
        slip = lost if lost is not None else harness.now
        held = await harness.until(lambda x: x["hold"], 8)
        record.check("search restarts", held is not None)
        again = await harness.until(lambda x: x["locked"], LOCK_LIMIT)
        record.check("locks again", again is not None)
        if again is not None:
            record.note(f"locked again {(again - slip) * PERIOD_NS / 1000:.2f} us after the loss")
    harness.finish()


# ==============================================================================
# registers and modes
# ==============================================================================
@cocotb.test()
async def divider_refused(dut):
    harness = await Harness.begin(dut, corner("tt"), "divider_refused")
    record = harness.record
    start, locked = await harness.lock(20)
    check_lock(harness, 20, start, locked)
    for p, s in [(6, 4), (4, 5), (3, 3), (6, 1)]:
        written = await harness.write(ADDR_DIV, (p << 4) | s)
        status = await harness.status()
        record.check(f"P {p} S {s} sets div_error", status & DIV_ERROR, f"status {status:#04x}")
        kept = await harness.read(ADDR_DIV)
        record.check(f"P {p} S {s} leaves DIV", kept == 0x50, f"DIV {kept:#04x}")
        record.check(f"P {p} S {s} leaves p and s",
                     all((x["p"], x["s"]) == (5, 0) for x in harness.since(written)))
    refused = start if locked is None else locked
    record.check("no restart on a refused pair", not any(x["hold"] for x in harness.since(refused)))

    # same N from another pair
    written = await harness.write(ADDR_DIV, 0x44)
    await harness.cycles(DETECT_LIMIT)
    status = await harness.status()
    record.check("P 4 S 4 accepted", not status & DIV_ERROR, f"status {status:#04x}")
    record.check("p and s follow", (harness.trace[-1]["p"], harness.trace[-1]["s"]) == (4, 4))
    record.check("same N keeps lock", all(x["locked"] and not x["hold"]
                                          for x in harness.since(written)))
    harness.finish()


@cocotb.test()
@cocotb.parametrize(manual=[False, True])
async def divider_change(dut, manual):
    """N moves from 20 to 22 while locked. The search restarts unless the band is manual."""
    name = "divider_change_manual" if manual else "divider_change"
    base = corner("tt")
    harness = await Harness.begin(dut, base, name)
    record = harness.record
    control = ENABLE
    if manual:
        band = min(expected_bands(base, 20))
        await harness.write(ADDR_BAND, band)
        control |= MANUAL_BAND
    start, locked = await harness.lock(20, control=control)
    record.check("locks at N = 20", locked is not None)
    written = await harness.write(ADDR_DIV, 0x52)
    if manual:
        await harness.cycles(4 * VALUES["WINDOW_CYCLES"])
        record.check("no search", not any(x["hold"] for x in harness.since(written)))
        record.check("band kept", all(x["band"] == band for x in harness.since(written)))
    else:
        restarted = await harness.until(lambda x: x["hold"], 8)
        record.check("search restarts", restarted is not None)
        again = await harness.until(lambda x: x["locked"], LOCK_LIMIT)
        record.check("locks at N = 22", again is not None)
        if again is not None:
            band = harness.trace[again]["band"]
            wanted = expected_bands(base, 22)
            record.check("nearest band for N = 22", band in wanted,
                         f"band {band}, expected {sorted(wanted)}")
    harness.finish()


@cocotb.test()
async def bypass(dut):
    harness = await Harness.begin(dut, corner("tt"), "bypass")
    record = harness.record
    start, locked = await harness.lock(20)
    check_lock(harness, 20, start, locked)
    written = await harness.write(ADDR_CTRL, ENABLE | BYPASS)
    await harness.cycles(DETECT_LIMIT)
    after = harness.since(written)
    record.check("bypass set", all(x["bypass"] for x in after[2:]))
    record.check("loop runs on", all(x["locked"] and x["pump_en"] for x in after))
    control = await harness.read(ADDR_CTRL)
    record.check("CTRL reads back", control == ENABLE | BYPASS, f"CTRL {control:#04x}")
    written = await harness.write(ADDR_CTRL, ENABLE)
    await harness.cycles(4)
    record.check("bypass cleared", not harness.trace[-1]["bypass"])
    harness.finish()


@cocotb.test()
async def power_down(dut):
    harness = await Harness.begin(dut, corner("tt"), "power_down")
    record = harness.record
    start, locked = await harness.lock(20)
    check_lock(harness, 20, start, locked)
    written = await harness.write(ADDR_CTRL, 0)
    await harness.cycles(100)
    off = harness.since(written + 2)
    record.check("blocks off", all(not (x["bias_en"] or x["en"] or x["pump_en"] or x["hold"])
                                   for x in off))
    record.check("divider held in reset", all(x["div_rst"] for x in off))
    record.check("locked low", not any(x["locked"] for x in off))
    status = await harness.status()
    record.check("state off", state_of(status) == OFF, f"status {status:#04x}")

    start, locked = await harness.lock(20)
    check_start_sequence(harness, start, "restart: ")
    check_lock(harness, 20, start, locked, "restart: ")
    harness.finish()


@cocotb.test()
async def restart(dut):
    harness = await Harness.begin(dut, corner("tt"), "restart")
    record = harness.record
    start, locked = await harness.lock(20)
    check_lock(harness, 20, start, locked)
    written = await harness.write(ADDR_CTRL, ENABLE | RESTART)
    restarted = await harness.until(lambda x: x["hold"], 8)
    record.check("search restarts", restarted is not None)
    control = await harness.read(ADDR_CTRL)
    record.check("restart clears itself", control == ENABLE, f"CTRL {control:#04x}")
    again = await harness.until(lambda x: x["locked"], LOCK_LIMIT)
    record.check("locks again", again is not None)
    status = await harness.status()
    record.check("state track", state_of(status) == TRACK, f"status {status:#04x}")
    harness.finish()


# ==============================================================================
# lock timeout
# ==============================================================================
async def check_failure(harness, start, prefix="", cal_fail=None, lol=False):
    """Tries that each time out, then the failed state held, with lol as given
    and cal_fail as given where it is not None. Cycle of failure, or None."""
    record = harness.record
    end = await harness.until(failed, FAIL_LIMIT)
    record.check(prefix + "failed state reached", end is not None, f"not within {FAIL_LIMIT} cycles")
    if end is None:
        return None
    record.note(f"{prefix}failed {(end - start) * PERIOD_NS / 1000:.2f} us after the tries began")
    trace = harness.trace[start:end]
    lengths = tracks(trace)
    record.check(prefix + "tries counted", len(lengths) == TRIES and searches(trace) == TRIES,
                 f"{len(lengths)} in TRACK, {searches(trace)} searches")
    record.check(prefix + "each try times out", all(length == TIMEOUT_CYCLES for length in lengths),
                 f"TRACK for {lengths} cycles")
    record.check(prefix + "locked low", not any(x["locked"] for x in trace))

    await harness.cycles(FAILED_CYCLES)
    held = harness.since(end)
    record.check(prefix + "failed state held", all(failed(x) for x in held))
    record.check(prefix + "ring stopped, bias kept",
                 all(x["bias_en"] and x["div_rst"] and not (x["en"] or x["hold"] or x["pump_en"]
                                                           or x["locked"]) for x in held))
    status = await harness.status()
    record.check(prefix + "lock_fail set", status & LOCK_FAIL, f"status {status:#04x}")
    record.check(prefix + ("lol set" if lol else "lol clear"), bool(status & LOL) == lol,
                 f"status {status:#04x}")
    if cal_fail is not None:
        record.check(prefix + ("cal_fail set" if cal_fail else "cal_fail clear"),
                     bool(status & CAL_FAIL) == cal_fail, f"status {status:#04x}")
    return end


async def restart_by(harness, means):
    """CTRL.restart, or enable cleared and set again. Cycle of the write that starts."""
    if means == "restart":
        return await harness.write(ADDR_CTRL, ENABLE | RESTART)
    await harness.write(ADDR_CTRL, 0)
    await harness.cycles(4)
    return await harness.write(ADDR_CTRL, ENABLE)


async def check_recovery(harness, means, prefix):
    """The fault cleared, a restart or new enable locks again."""
    record = harness.record
    written = await restart_by(harness, means)
    status = await harness.status()
    record.check(prefix + "lock_fail cleared", not status & LOCK_FAIL, f"status {status:#04x}")
    again = await harness.until(lambda x: x["locked"], LOCK_LIMIT)
    record.check(prefix + "locks again", again is not None)
    if again is not None:
        record.note(f"{prefix}locked {(again - written) * PERIOD_NS / 1000:.2f} us after the write")


async def check_count_cleared(harness, means, prefix):
    """The fault kept, a restart or new enable runs every try again."""
    record = harness.record
    written = await restart_by(harness, means)
    left = await harness.until(lambda x: x["hold"] or x["en"], 2 * VALUES["BIAS_CYCLES"])
    record.check(prefix + "failed state left", left is not None)
    await check_failure(harness, written, prefix)


@cocotb.test()
async def fb_stopped_in_track(dut):
    """fb stops as the pump is enabled and stays stopped over every repeat."""
    harness = await Harness.begin(dut, corner("tt"), "fb_stopped_in_track")
    start = await harness.enable(20, ENABLE | AUTO_RELOCK)
    track = await harness.until(lambda x: x["pump_en"], LOCK_LIMIT)
    harness.record.check("search ends", track is not None)
    harness.fb_fixed(0.0)
    # the repeats count no fb edge, so they set cal_fail
    await check_failure(harness, start, cal_fail=True)
    harness.fb_healed()
    await check_recovery(harness, "restart", "restart: ")
    harness.finish()


@cocotb.test()
@cocotb.parametrize(side=["fast", "slow"])
async def fb_for_good(dut, side):
    """fb 5 % off the reference from the enabling write on, whatever the band and vctrl."""
    harness = await Harness.begin(dut, corner("tt"), f"fb_{side}_for_good")
    harness.fb_fixed(harness.corner.f_ref * (1.05 if side == "fast" else 0.95))
    start = await harness.enable(20)
    await check_failure(harness, start, cal_fail=False)
    means = "enable" if side == "fast" else "restart"
    await check_count_cleared(harness, means, f"{means}: ")
    harness.finish()


@cocotb.test()
async def lock_never_reached(dut):
    """The pump's output is lost from the start and the target lies midway
    between two bands, so fb stays about 4 % off."""
    loop_corner, _ = straddling(corner("tt"), 20, 0.5)
    harness = await Harness.begin(dut, loop_corner, "lock_never_reached")
    harness.loop.loop_open = True
    start = await harness.enable(20)
    await check_failure(harness, start, cal_fail=False)
    harness.loop.loop_open = False
    await check_recovery(harness, "enable", "enable: ")
    harness.finish()


@cocotb.test()
async def lock_on_a_repeat(dut):
    """fb stops for the first try only, so the repeat locks. A later loss
    with fb stopped for good must then run all three tries."""
    harness = await Harness.begin(dut, corner("tt"), "lock_on_a_repeat")
    record = harness.record
    await harness.enable(20, ENABLE | AUTO_RELOCK)
    track = await harness.until(lambda x: x["pump_en"], LOCK_LIMIT)
    harness.fb_fixed(0.0)
    repeat = await harness.until(lambda x: x["hold"], TIMEOUT_CYCLES + 2)
    record.check("first try times out", track is not None and repeat is not None and
                 tracks(harness.trace[track:repeat]) == [TIMEOUT_CYCLES],
                 f"TRACK from {track} to {repeat}")
    harness.fb_healed()
    locked = await harness.until(lambda x: x["locked"], LOCK_LIMIT)
    record.check("repeat locks", locked is not None)

    harness.fb_fixed(0.0)
    relock = await harness.until(lambda x: x["hold"], DETECT_LIMIT + 8)
    record.check("loss restarts the search", relock is not None)
    if relock is not None:
        await check_failure(harness, relock, "after lock: ", cal_fail=True, lol=True)
    harness.finish()


# ==============================================================================
# every state ends locked or failed
# ==============================================================================
@cocotb.test()
@cocotb.parametrize(code=list(range(8)), fb=["running", "stopped"])
async def state_upset(dut, code, fb):
    """The state register is set to each code 80 cycles into HOLD, where the
    timer stands past every state's end. fb runs on or stops there."""
    harness = await Harness.begin(dut, corner("tt"), f"state_{code}_fb_{fb}")
    record = harness.record
    await harness.enable(20)
    await harness.until(lambda x: x["hold"], 2 * VALUES["BIAS_CYCLES"])
    await harness.cycles(80)
    upset = await harness.upset(code)
    if fb == "stopped":
        harness.fb_fixed(0.0)

    settled = await harness.until(lambda x: x["locked"] or failed(x), FAIL_LIMIT)
    record.check("ends locked or failed", settled is not None, f"not within {FAIL_LIMIT} cycles")
    if settled is None:
        harness.finish()
        return
    ending = "locked" if harness.trace[settled]["locked"] else "failed"
    record.note(f"{ending} {settled - upset} cycles after the upset")
    wanted = "failed" if fb == "stopped" or code == FAILED else "locked"
    record.check(f"ends {wanted}", ending == wanted, ending)
    await harness.cycles(FAILED_CYCLES)
    held = harness.since(settled)
    stays = (lambda x: x["locked"]) if ending == "locked" else failed
    record.check("stays", all(stays(x) for x in held))
    harness.finish()
