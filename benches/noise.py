#!/usr/bin/env python3
# ==============================================================================
# noise.py   Ring, replica and pump noise for the phase-noise model
# ==============================================================================
import argparse
import math
import pathlib
import re
import resource
import sys
import warnings

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
import kit  # noqa: E402
from waveform import MeasurementError, check_waveform, falling_edges, rising_edges  # noqa: E402
from model import noise as model_noise  # noqa: E402
from model.loop import Loop  # noqa: E402

# ------------------------------------------------------------------ ring runs
EN_RISE       = 1e-9
SETTLE_CYCLES = 30          # from en to the first kick
KICKS         = 24
KICK_SPACING  = 4           # cycles between kicks, before each kick's share of a cycle
KICK_CURRENT  = 50e-6
KICK_EDGE     = 5e-12
KICK_FLAT     = 10e-12
KICK_CHARGE   = KICK_CURRENT * (KICK_FLAT + KICK_EDGE)
STEPS         = 400         # time steps a cycle: at 200 a ring run stopped on a kick's breakpoint
PLAIN_STEPS   = 100         # plain run, which only places the kicks
KICK_GAP      = 3 / KICKS   # largest share of a cycle between two kicks' phases
SPARE_CYCLES  = 5           # plain run past the last kick's cycle, for drift
ISF_HARMONICS = 6
BIAS_POINTS   = 16
VBN_STEP      = 5e-3
VBN_STOP      = 30e-9       # from en, the rate measured from 20 ns
VBN_MAX_STEP  = 10e-12

# ------------------------------------------------------------------ noise runs
NOISE_START   = 1e3
NOISE_STOP    = 1e9
NOISE_POINTS  = 10          # a decade
WHITE_FROM    = 300e6       # the held ring's spectra are flat from here up

# ------------------------------------------------------------------ detector and pump
F_REF         = 50e6
PUMP_EDGE     = 80e-12
PUMP_CYCLES   = 2           # the first left out as the start, one measured

# ------------------------------------------------------------------ stated floors
# Neither the divider's and detector's edge noise nor the reference is
# simulated. The reference is taken as a clean 50 MHz crystal oscillator, and
# the divider and detector as 0.5 ps rms on each compared edge pair.
REFERENCE_FLOOR_DBC = -150.0
DETECTOR_JITTER_S   = 0.5e-12

RING_NODES = ["ring_p", "ring_n", "ring_n1p", "ring_n1n", "ring_n2p", "ring_n2n"]


# ==============================================================================
# decks
# ==============================================================================
def ring_cells(bench, vdd, band, vctrl, enable):
    """Bias, ring and converter with its loads. enable is the source text of en."""
    bits = "\n".join(f"vband{bit}  band{bit}  0  dc {vdd if (band >> bit) & 1 else 0:g}"
                     for bit in range(4))
    return f""".include {kit.header(bench)}
{kit.netlist(["bias", "vco", "cml2cmos"])}

* ------------------------------------------------------------------ supplies and controls
vsup     vdd      0  dc {vdd:g}
vctrl    vctrl    0  dc {vctrl:.6f} ac 1
vbias_en bias_en  0  dc {vdd:g}
{enable}
vbypass  bypass   0  dc 0
vref     ref      0  dc 0
{bits}

* ------------------------------------------------------------------ ring and loads
xbias  vdd 0 bias_en ib_cp ib_vco ib_buf  bias
rcp    vdd ib_cp  50k
xvco   vdd 0 vctrl band3 band2 band1 band0 en ib_vco ring_p ring_n ring_n1p ring_n1n ring_n2p ring_n2n  vco
xbuf   vdd 0 ring_p ring_n ib_buf en bypass ref clk_div clk_out  cml2cmos
cdiv   clk_div  0  15f
cout   clk_out  0  110f
"""


def rising_enable(vdd):
    return (f"ven      en_src   0  pulse(0 {vdd:g} {EN_RISE:g} 100p 100p 1 2)\n"
            f"ren      en_src   en 1k")


def kick_source(kicks, charge):
    """Trapezoids of current into ring_p. With charge = 0 the breakpoints stay."""
    current = charge / (KICK_FLAT + KICK_EDGE)
    points = ["0 0"]
    for time in kicks:
        points += [f"{time:.6e} 0", f"{time + KICK_EDGE:.6e} {current:.6e}",
                   f"{time + KICK_EDGE + KICK_FLAT:.6e} {current:.6e}",
                   f"{time + 2 * KICK_EDGE + KICK_FLAT:.6e} 0"]
    return f"ikick  0  ring_p  pwl({' '.join(points)})"


def ring_deck(bench, vdd, band, vctrl, stop, max_step, body, name, probes="v(ring_p) v(ring_n)"):
    """Transient of the started ring, written to name.txt. body adds elements.

    Only the probes are kept. Every written point stays the same to the
    last digit, and the plain run takes about 14 % less CPU time.
    """
    return f"""Whexa ring, started by en
{ring_cells(bench, vdd, band, vctrl, rising_enable(vdd))}
{body}
.options method=trap klu
.control
set num_threads=1
save {probes}
tran {max_step / 10:.3e} {stop:.6e} 0 {max_step:.3e}
wrdata {name}.txt {probes}
.endc
.end
"""


def held_nodes(point):
    return "\n".join(f"vhold{index}  {node}  0  dc {point[index]:.6f}"
                     for index, node in enumerate(RING_NODES))


def vbn_noise_deck(bench, vdd, band, vctrl, point, name):
    """.noise of vbn with the replica loop closed and the ring held at point."""
    return f"""Whexa replica-bias noise
{ring_cells(bench, vdd, band, vctrl, f"ven      en  0  dc {vdd:g}")}
{held_nodes(point)}

* KLU gives wrong .noise results, so the default solver is named here.
.options sparse
.control
set num_threads=1
op
let vbn_v = v(xvco.vbn)
print vbn_v
noise v(xvco.vbn) vctrl dec {NOISE_POINTS} {NOISE_START:g} {NOISE_STOP:g}
setplot noise1
wrdata {name}.txt onoise_spectrum
.endc
.end
"""


def bias_point_deck(bench, vdd, band, vctrl, points, vbn, name):
    """.noise of the short-circuit current at ring_p with every ring node held
    at each of points. vbn is held too, since its noise has its own path."""
    blocks = []
    for number, volts in enumerate(points):
        alters = "\n".join(f"alter vhold{index} dc = {value:.6f}" for index, value in enumerate(volts))
        blocks.append(f"""{alters}
noise v(sense) vctrl dec {NOISE_POINTS} {NOISE_START:g} {NOISE_STOP:g}
setplot noise{2 * number + 1}
wrdata {name}_{number:02d}.txt onoise_spectrum""")
    return f"""Whexa ring noise at its bias points
{ring_cells(bench, vdd, band, vctrl, f"ven      en  0  dc {vdd:g}")}
{held_nodes(points[0])}
vtail   xvco.vbn  0  dc {vbn:.6f}
hsense  sense  0  vhold0  1

.options sparse
.control
set num_threads=1
{chr(10).join(blocks)}
.endc
.end
"""


def pump_noise_deck(bench, vdd, vctrl, name):
    """.noise of the pump's output current with both switches on, vctrl held.
    The filter is left out, since its resistor is a source of its own."""
    return f"""Whexa pump noise, both switches on
.include {kit.header(bench)}
{kit.netlist(["bias", "cp"])}
vsup   vdd      0  dc {vdd:g}
vbias  bias_en  0  dc {vdd:g}
ven    en       0  dc {vdd:g}
vhold  hold     0  dc 0
vup    up       0  dc {vdd:g} ac 1
vupb   up_b     0  dc 0
vdn    dn       0  dc {vdd:g}
vdnb   dn_b     0  dc 0
xbias  vdd 0 bias_en ib_cp ib_vco ib_buf  bias
rvco   vdd ib_vco  10k
rbuf   vdd ib_buf  10k
xcp    vdd 0 up up_b dn dn_b out vc1 ib_cp en hold  cp
vout   out  0  dc {vctrl:.6f}
vvc1   vc1  0  dc {vctrl:.6f}
hsense sense 0 vout 1

.options sparse
.control
set num_threads=1
op
let pump_dc_a = i(vout)
print pump_dc_a
noise v(sense) vup dec {NOISE_POINTS} {NOISE_START:g} {NOISE_STOP:g}
setplot noise1
wrdata {name}.txt onoise_spectrum
.endc
.end
"""


def overlap_deck(bench, vdd, vctrl, name):
    """Detector and pump at zero phase error, vctrl held, wired as in the top."""
    width = 1 / F_REF / 2 - PUMP_EDGE
    stop = (PUMP_CYCLES + 0.5) / F_REF
    return f"""Whexa pump on-time with equal phases
.include {kit.header(bench)}
{kit.netlist(["bias", "pfd", "cp", "lpf"])}
vsup   vdd      0  dc {vdd:g}
vbias  bias_en  0  dc {vdd:g}
ven    en       0  dc {vdd:g}
vhold  hold     0  dc 0
vrefs  ref_src  0  pulse(0 {vdd:g} {0.5 / F_REF:g} {PUMP_EDGE:g} {PUMP_EDGE:g} {width:g} {1 / F_REF:g})
vfbs   fb_src   0  pulse(0 {vdd:g} {0.5 / F_REF:g} {PUMP_EDGE:g} {PUMP_EDGE:g} {width:g} {1 / F_REF:g})
rref   ref_src  ref  150
rfb    fb_src   fb   150
xbias  vdd 0 bias_en ib_cp ib_vco ib_buf  bias
rvco   vdd ib_vco  10k
rbuf   vdd ib_buf  10k
xpfd   vdd 0 ref fb vdd up up_b dn dn_b  pfd
xcp    vdd 0 dn dn_b up up_b vctrl vc1 ib_cp en hold  cp
xlpf   vctrl vc1 0  lpf
vout   vctrl  0  dc {vctrl:.6f}
.options method=trap klu
.control
set num_threads=1
save v(up) v(dn)
tran 1p {stop:.6e} 0 2p
wrdata {name}.txt v(up) v(dn)
.endc
.end
"""


# ==============================================================================
# waveform measures
# ==============================================================================
def crossings(time, volts):
    """Rising and falling zero crossings of a differential waveform, as two arrays."""
    time, volts = check_waveform(time, volts)
    return rising_edges(time, volts, 0.0), falling_edges(time, volts, 0.0)


def period_of(rises):
    rises = np.asarray(rises, dtype=float)
    if rises.size < 3:
        raise MeasurementError(f"{rises.size} rising crossings, at least 3 needed")
    return float(np.median(np.diff(rises)))


def kick_response(reference, kicked, kicks, charge, settle=1.5):
    """Phase (rad) of each kick in the cycle and the phase it added (rad/C).

    reference and kicked are (rises, falls) of the differential output of two
    runs that differ only by the kicks. Each kick's phase is counted from the
    kicked run's last rise before the kick's centre. Its shift is the mean
    time difference of the crossings from settle cycles after it to the next
    kick, less that before it, and an earlier edge is a phase advance.
    """
    if not charge or not math.isfinite(charge):
        raise MeasurementError("kick charge must be finite and not zero")
    kicks = np.asarray(kicks, dtype=float)
    if kicks.size < 2 or np.any(np.diff(kicks) <= 0):
        raise MeasurementError("kicks must be two or more rising times")
    period = period_of(reference[0])
    ref_edges = np.sort(np.concatenate(reference))
    kick_edges = np.sort(np.concatenate(kicked))
    if ref_edges.size != kick_edges.size:
        raise MeasurementError(f"the kicked run has {kick_edges.size} crossings, "
                               f"the reference {ref_edges.size}")
    delay = kick_edges - ref_edges
    if np.any(np.abs(delay) > period / 4):
        raise MeasurementError("a kick moved the ring by more than a quarter period")

    centres = kicks + KICK_EDGE + KICK_FLAT / 2
    bounds = np.concatenate((centres, [ref_edges[-1] + 1]))
    before = delay[ref_edges < centres[0]]
    if before.size < 2:
        raise MeasurementError("no crossings before the first kick")
    levels = [float(np.mean(before[-4:]))]
    for start, stop in zip(bounds[:-1], bounds[1:]):
        inside = delay[(ref_edges > start + settle * period) & (ref_edges < stop)]
        if inside.size < 2:
            raise MeasurementError(f"fewer than two settled crossings after the kick at "
                                   f"{start * 1e9:.3f} ns")
        levels.append(float(np.mean(inside)))
    shifts = -2 * np.pi * np.diff(levels) / period

    rises = np.asarray(kicked[0], dtype=float)
    phases = []
    for centre in centres:
        earlier = rises[rises < centre]
        if not earlier.size:
            raise MeasurementError("a kick falls before the ring's first rise")
        phases.append(2 * np.pi * ((centre - earlier[-1]) / period % 1.0))
    return np.array(phases), shifts / charge


def largest_gap(phases):
    """Largest share of a cycle between neighbouring phases (rad), the wrap included."""
    phases = np.asarray(phases, dtype=float)
    if phases.ndim != 1 or phases.size < 2 or not np.all(np.isfinite(phases)):
        raise MeasurementError("a phase gap needs two or more finite phases")
    phases = np.sort(phases % (2 * np.pi))
    gaps = np.diff(np.concatenate((phases, [phases[0] + 2 * np.pi])))
    return float(gaps.max() / (2 * np.pi))


def fourier_fit(phases, values, harmonics=ISF_HARMONICS):
    """Coefficients [a0, a1, b1, a2, b2, ...] of the least-squares Fourier series."""
    phases = np.asarray(phases, dtype=float)
    values = np.asarray(values, dtype=float)
    if phases.shape != values.shape or phases.ndim != 1:
        raise MeasurementError("phases and values must be equal 1-D arrays")
    if not (np.all(np.isfinite(phases)) and np.all(np.isfinite(values))):
        raise MeasurementError("phases or values hold a non-finite number")
    if phases.size < 2 * harmonics + 2:
        raise MeasurementError(f"{phases.size} points cannot fit {harmonics} harmonics")
    return np.linalg.lstsq(fourier_basis(phases, harmonics), values, rcond=None)[0]


def fourier_basis(phases, harmonics):
    columns = [np.ones_like(phases)]
    for k in range(1, harmonics + 1):
        columns += [np.cos(k * phases), np.sin(k * phases)]
    return np.stack(columns, axis=1)


def fourier_value(coefficients, phases):
    phases = np.asarray(phases, dtype=float)
    harmonics = (len(coefficients) - 1) // 2
    return fourier_basis(phases, harmonics) @ np.asarray(coefficients)


def ring_noise(coefficients, phases, spectra, frequencies, nodes=len(RING_NODES),
               white_from=WHITE_FROM):
    """White and low-frequency phase-noise figures of the ring (rad^2/s).

    spectra[k] is the short-circuit noise current (A^2/Hz) at the kicked node
    with the ring held at phases[k], which must cover one cycle evenly. The
    white level of each point is its mean above white_from, and what lies
    above it at a lower frequency is taken as flicker. Every node is taken to
    see the same noise and ISF, shifted in phase.
    """
    spectra = np.asarray(spectra, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    phases = np.asarray(phases, dtype=float)
    if spectra.ndim != 2 or spectra.shape != (phases.size, frequencies.size):
        raise MeasurementError("spectra must hold one row a phase and one column a frequency")
    if not (np.all(np.isfinite(spectra)) and np.all(spectra >= 0)):
        raise MeasurementError("a noise spectrum holds a non-finite or negative value")
    high = frequencies >= white_from
    if not high.any() or high.all():
        raise MeasurementError(f"the spectra need points below and above {white_from:g} Hz")
    sensitivity = fourier_value(coefficients, phases)
    white = spectra[:, high].mean(axis=1)
    flicker = np.clip(spectra - white[:, None], 0, None)
    ring_white = nodes * float(np.mean(sensitivity ** 2 * white))
    ring_flicker = nodes * np.mean(sensitivity[:, None] * np.sqrt(flicker), axis=0) ** 2
    return ring_white, ring_flicker


def isf_figures(coefficients):
    """Rms and mean of the ISF (rad/C) from its Fourier coefficients."""
    coefficients = np.asarray(coefficients, dtype=float)
    mean = float(coefficients[0])
    return float(math.sqrt(mean ** 2 + np.sum(coefficients[1:] ** 2) / 2)), mean


def kick_times(rises, start, count=KICKS, spacing=KICK_SPACING):
    """Kicks spacing cycles apart on the rises of a plain run, each moved on by
    a bit-reversed share of its cycle, so the phases cover the cycle evenly in
    a scattered order. Placing them by the rises keeps the phases even while
    the ring's frequency drifts."""
    rises = np.asarray(rises, dtype=float)
    first = int(np.searchsorted(rises, start))
    if first + spacing * (count - 1) + 1 >= rises.size:
        raise MeasurementError(f"{rises.size - first} cycles after {start * 1e9:.1f} ns, "
                               f"{spacing * (count - 1) + 2} needed for the kicks")
    bits = max(1, math.ceil(math.log2(count)))
    times = []
    for index in range(count):
        share = int(f"{index:0{bits}b}"[::-1], 2) / 2 ** bits
        cycle = first + spacing * index
        times.append(rises[cycle] + share * (rises[cycle + 1] - rises[cycle]))
    return np.array(times)


def frequency(rises, start, stop):
    """Mean frequency of the rising crossings between start and stop."""
    rises = np.asarray(rises, dtype=float)
    inside = rises[(rises >= start) & (rises <= stop)]
    if inside.size < 5:
        raise MeasurementError(f"{inside.size} rising crossings from {start * 1e9:.1f} to "
                               f"{stop * 1e9:.1f} ns, at least 5 needed")
    return (inside.size - 1) / (inside[-1] - inside[0])


def both_high_time(time, first, second, threshold, start, stop):
    """Time in [start, stop] during which both waveforms exceed threshold."""
    time, first = check_waveform(time, first)
    _, second = check_waveform(time, second)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasurementError("window outside the record")
    grid = np.linspace(start, stop, int(round((stop - start) / 0.1e-12)) + 1)
    high = (np.interp(grid, time, first) > threshold) & (np.interp(grid, time, second) > threshold)
    return float(np.count_nonzero(high[:-1]) * (grid[1] - grid[0]))


def read_spectrum(path):
    """Frequencies and the one-sided power density of an onoise_spectrum file."""
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore")
            data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasurementError(f"cannot read {path}: {error}") from None
    if data.shape[1] != 2 or data.shape[0] < 2:
        raise MeasurementError(f"{path}: expected two columns and two or more rows")
    if not np.all(np.isfinite(data)) or np.any(data[:, 0] <= 0) or np.any(np.diff(data[:, 0]) <= 0):
        raise MeasurementError(f"{path}: frequencies must be finite, positive and rising")
    if np.any(data[:, 1] < 0):
        raise MeasurementError(f"{path}: negative noise density")
    return data[:, 0], data[:, 1] ** 2


def read_waves(path, count):
    """Time and count vectors of a wrdata file, repeated time points dropped."""
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore")
            data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasurementError(f"cannot read {path}: {error}") from None
    if data.shape[1] != 2 * count or data.shape[0] < 2 or not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: expected {2 * count} finite columns")
    keep = np.concatenate(([True], np.diff(data[:, 0]) > 0))
    data = data[keep]
    return data[:, 0], [data[:, 2 * index + 1] for index in range(count)]


# ==============================================================================
# measurements
# ==============================================================================
def check_tag(tag):
    """tag heads the name of every file that one call writes."""
    if not (isinstance(tag, str) and re.fullmatch(r"\w*", tag, re.ASCII)):
        raise MeasurementError(f"a file tag must be letters, digits or underscores, not {tag!r}")
    return tag


def measure_ring(bench, vdd, band, vctrl, details, period=None, tag=""):
    """ISF by charge kicks, then the ring's noise at bias points over a cycle.

    period, where given, is the ring's known period at this point and
    replaces the pilot run. It only sets the length and time step of the runs.
    """
    folder = kit.workdir(bench)
    tag = check_tag(tag)

    # pilot run for the period, then a plain run that places the kicks
    if period is None:
        pilot_stop = EN_RISE + 40e-9
        kit.run(ring_deck(bench, vdd, band, vctrl, pilot_stop, 5e-12, "", f"{tag}noise_pilot"),
                bench, f"{tag}noise_pilot")
        time, (positive, negative) = read_waves(folder / f"{tag}noise_pilot.txt", 2)
        period = 1 / frequency(crossings(time, positive - negative)[0], EN_RISE + 20e-9, pilot_stop)
    elif not (math.isfinite(period) and 0.2e-9 < period < 5e-9):
        raise MeasurementError(f"a ring period of {period!r} s cannot set the kick runs")
    start = EN_RISE + SETTLE_CYCLES * period
    step = period / STEPS

    # The plain run only places the kicks, so it ends a few cycles after the
    # last rise that kick_times reads, at a coarser step. Its rises drift
    # from those at STEPS a cycle by up to 4 % of a cycle (ss, N = 16), so
    # the kicks leave their even shares. kick_response reads each phase from
    # the kicked run, and KICK_GAP bounds how unevenly the phases fall.
    stop = start + (KICK_SPACING * (KICKS - 1) + SPARE_CYCLES) * period
    kit.run(ring_deck(bench, vdd, band, vctrl, stop, period / PLAIN_STEPS, "", f"{tag}noise_plain"),
            bench, f"{tag}noise_plain")
    time, (positive, negative) = read_waves(folder / f"{tag}noise_plain.txt", 2)
    kicks = kick_times(crossings(time, positive - negative)[0], start)
    stop = kicks[-1] + (KICK_SPACING + 1) * period

    # reference and kicked runs, alike but for the kicks' charge, run at once
    probes = " ".join(f"v({node})" for node in RING_NODES)
    charges = {f"{tag}noise_unkicked": 0.0, f"{tag}noise_kicked": KICK_CHARGE}
    kit.run_all({name: ring_deck(bench, vdd, band, vctrl, stop, step, kick_source(kicks, charge), name, probes)
                 for name, charge in charges.items()}, bench)
    runs = {name: read_waves(folder / f"{name}.txt", len(RING_NODES)) for name in charges}
    time, waves = runs[f"{tag}noise_unkicked"]
    kicked_time, kicked_waves = runs[f"{tag}noise_kicked"]
    reference = crossings(time, waves[0] - waves[1])
    kicked = crossings(kicked_time, kicked_waves[0] - kicked_waves[1])
    phases, sensitivity = kick_response(reference, kicked, kicks, KICK_CHARGE)
    if largest_gap(phases) > KICK_GAP:
        raise MeasurementError(f"the kicks leave {largest_gap(phases):.1%} of a cycle unsampled, "
                               f"more than {KICK_GAP:.1%}")
    coefficients = fourier_fit(phases, sensitivity)
    period = period_of(reference[0])

    # node capacitance from the voltage step at the end of each kick
    ends = kicks + 2 * KICK_EDGE + KICK_FLAT
    steps = np.interp(ends, kicked_time, kicked_waves[0]) - np.interp(ends, time, waves[0])
    capacitance = KICK_CHARGE / float(np.max(steps))
    late = time > kicks[0]
    swing = float(waves[0][late].max() - waves[0][late].min())

    # bias points over the last whole cycle
    origin = reference[0][-3]
    bias_phases = 2 * np.pi * np.arange(BIAS_POINTS) / BIAS_POINTS
    points = [[float(np.interp(origin + period * phase / (2 * np.pi), time, wave)) for wave in waves]
              for phase in bias_phases]
    log = kit.run(vbn_noise_deck(bench, vdd, band, vctrl, points[0], f"{tag}noise_vbn_spectrum"),
                  bench, f"{tag}noise_vbn_spectrum")
    vbn = kit.measure(log, "vbn_v")
    vbn_frequencies, vbn_noise = read_spectrum(folder / f"{tag}noise_vbn_spectrum.txt")
    kit.run(bias_point_deck(bench, vdd, band, vctrl, points, vbn, f"{tag}noise_bias"), bench,
            f"{tag}noise_bias")
    spectra = []
    for number in range(BIAS_POINTS):
        frequencies, density = read_spectrum(folder / f"{tag}noise_bias_{number:02d}.txt")
        spectra.append(density)
    if not np.array_equal(vbn_frequencies, frequencies):
        raise MeasurementError("vbn noise is on another frequency grid")
    ring_white, ring_flicker = ring_noise(coefficients, bias_phases, spectra, frequencies)

    rms, mean = isf_figures(coefficients)
    details.update({
        "ring_mhz":              1e-6 / period,
        "isf_rms_rad_per_fc":    rms * 1e-15,
        "isf_mean_rad_per_fc":   mean * 1e-15,
        "node_capacitance_ff":   capacitance * 1e15,
        "node_swing_v":          swing,
        "isf_rms":               rms * capacitance * swing,
        "ring_white_pa2_per_hz": float(np.mean(np.asarray(spectra)[:, frequencies >= WHITE_FROM])) * 1e24,
        "vbn_nv_per_rthz_1mhz":  math.sqrt(float(np.interp(1e6, frequencies, vbn_noise))) * 1e9,
    })
    return frequencies, ring_white, ring_flicker, vbn_noise, vbn


def measure_vbn_gain(bench, vdd, band, vctrl, vbn, tag=""):
    """Ring frequency per volt of vbn, from two runs with vbn held either side.

    The two runs differ in vbn alone, so the error of their coarse step in
    the ring's frequency cancels in the gain. At ss, 10 ps steps to 30 ns
    gave the gain within 0.06 % of 5 ps steps to 40 ns at N = 16, 20 and 24.
    """
    folder = kit.workdir(bench)
    tag = check_tag(tag)
    stop = EN_RISE + VBN_STOP
    control = ["save v(ring_p) v(ring_n)"]
    for name, volts in (("low", vbn - VBN_STEP / 2), ("high", vbn + VBN_STEP / 2)):
        control += [f"alter vtail dc = {volts:.6f}",
                    f"tran 0.5p {stop:.6e} 0 {VBN_MAX_STEP:.3e}",
                    f"wrdata {tag}noise_vbn_{name}.txt v(ring_p) v(ring_n)"]
    deck = f"""Whexa ring with vbn held
{ring_cells(bench, vdd, band, vctrl, rising_enable(vdd))}
vtail  xvco.vbn  0  dc {vbn:.6f}
.options method=trap klu
.control
set num_threads=1
{chr(10).join(control)}
.endc
.end
"""
    kit.run(deck, bench, f"{tag}noise_vbn")
    rates = []
    for name in ("low", "high"):
        time, (positive, negative) = read_waves(folder / f"{tag}noise_vbn_{name}.txt", 2)
        rates.append(frequency(crossings(time, positive - negative)[0], EN_RISE + 20e-9, stop))
    return abs(rates[1] - rates[0]) / VBN_STEP


def measure_pump(bench, vdd, vctrl, overlap=True, tag=""):
    """Output noise and net current with both switches on, and the time both
    conduct at zero error (None where overlap is false)."""
    folder = kit.workdir(bench)
    tag = check_tag(tag)
    log = kit.run(pump_noise_deck(bench, vdd, vctrl, f"{tag}noise_pump"), bench, f"{tag}noise_pump")
    frequencies, density = read_spectrum(folder / f"{tag}noise_pump.txt")
    net = kit.measure(log, "pump_dc_a")
    on_time = measure_overlap(bench, vdd, vctrl, tag) if overlap else None
    return frequencies, density, on_time, net


def measure_overlap(bench, vdd, vctrl, tag=""):
    """Time for which both pump switches conduct in a cycle at zero error.

    At ss and N = 20 each of the three cycles after the first gave 444.8 ps
    to the 0.1 ps of the measure, so one cycle is measured after the first.
    """
    folder = kit.workdir(bench)
    tag = check_tag(tag)
    kit.run(overlap_deck(bench, vdd, vctrl, f"{tag}noise_overlap"), bench, f"{tag}noise_overlap")
    time, (up, down) = read_waves(folder / f"{tag}noise_overlap.txt", 2)
    start, stop = 1.25 / F_REF, (PUMP_CYCLES + 0.25) / F_REF
    return both_high_time(time, up, down, vdd / 2, start, stop) / (PUMP_CYCLES - 1)


def measure_sources(bench, vdd, band, vctrl, on_time_s=None, details=None, period_s=None, tag=""):
    """Noise sources of the lock point (band, vctrl) at this run's corner.

    on_time_s, where given, replaces the time for which both pump switches
    conduct, and its run is left out. It may be a function that returns
    that time, called once this point's own runs have ended, so that an
    overlap run of another thread can go on beside them. period_s, where
    given, replaces the ring's pilot run. details, where given, is filled
    with figures for the report. tag heads every file name, so that calls
    with their own tags can share a run folder at once.
    """
    details = {} if details is None else details
    tag = check_tag(tag)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    frequencies, ring_white, ring_flicker, vbn_noise, vbn = measure_ring(bench, vdd, band, vctrl, details,
                                                                         period_s, tag)
    replica_gain = measure_vbn_gain(bench, vdd, band, vctrl, vbn, tag)
    pump_frequencies, pump_noise, on_time, net = measure_pump(bench, vdd, vctrl,
                                                              overlap=on_time_s is None, tag=tag)
    if not np.array_equal(pump_frequencies, frequencies):
        raise MeasurementError("pump noise is on another frequency grid")
    if callable(on_time_s):
        on_time = on_time_s()
    elif on_time_s is not None:
        on_time = on_time_s
    details.update({
        "vbn_v":                  vbn,
        "replica_gain_mhz_per_v": replica_gain * 1e-6,
        "pump_pa_per_rthz_1mhz":  math.sqrt(float(np.interp(1e6, frequencies, pump_noise))) * 1e12,
        "pump_net_na":            net * 1e9,
        "pump_on_time_ps":        on_time * 1e12,
        "cpu_s":                  resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - cpu,
    })
    return model_noise.Sources(
        frequencies=frequencies,
        ring_white=ring_white,
        ring_flicker=ring_flicker,
        replica_noise=vbn_noise,
        replica_gain=replica_gain,
        pump_noise=pump_noise,
        pump_on_time=on_time,
        temperature=kit.corner()[2] + 273.15,
        detector_jitter=DETECTOR_JITTER_S,
        reference_noise=2 * 10 ** (REFERENCE_FLOOR_DBC / 10),
    )


# ==============================================================================
# development run: lock point, loop elements and the phase-noise table
# ==============================================================================
def ring_frequency(bench, vdd, band, vctrl, name):
    """Frequency of the started ring over 20 to 40 ns after en."""
    folder = kit.workdir(bench)
    stop = EN_RISE + 40e-9
    kit.run(ring_deck(bench, vdd, band, vctrl, stop, 10e-12, "", name), bench, name)
    time, (positive, negative) = read_waves(folder / f"{name}.txt", 2)
    return frequency(crossings(time, positive - negative)[0], EN_RISE + 20e-9, stop)


def lock_point(bench, vdd, n, hold, runs=4, tolerance=1e-3):
    """Band that the logic's search keeps for N at the hold voltage, then the
    vctrl that reaches N x F_REF in it."""
    target = n * F_REF
    found = {}

    def measured(band):
        found[band] = ring_frequency(bench, vdd, band, hold, f"noise_band{band:02d}")
        return found[band]

    band, _ = kit.search_band(measured, n)

    tried = [(hold, found[band]), (hold + 15e-3, ring_frequency(bench, vdd, band, hold + 15e-3,
                                                                 "noise_vctrl0"))]
    for run in range(1, runs + 1):
        (v0, f0), (v1, f1) = tried[-2:]
        slope = (f1 - f0) / (v1 - v0)
        if abs(f1 / target - 1) <= tolerance:
            return band, v1
        tried.append((v1 + (target - f1) / slope,
                      ring_frequency(bench, vdd, band, v1 + (target - f1) / slope, f"noise_vctrl{run}")))
    raise MeasurementError(f"band {band} missed {target / 1e6:g} MHz by "
                           f"{abs(tried[-1][1] / target - 1):.2%} after {runs} runs")


def loop_elements(bench, vdd, vctrl):
    """Pump currents at vctrl and the filter's R, C1 and C2, each as built."""
    omega = 2 * np.pi * 1e6
    deck = f"""Whexa pump currents and filter elements
.include {kit.header(bench)}
{kit.netlist(["bias", "cp", "lpf"])}
vsup   vdd      0  dc {vdd:g}
vbias  bias_en  0  dc {vdd:g}
ven    en       0  dc {vdd:g}
vhold  hold     0  dc 0
vup    up       0  dc 0
vupb   up_b     0  dc {vdd:g}
vdn    dn       0  dc 0
vdnb   dn_b     0  dc {vdd:g}
xbias  vdd 0 bias_en ib_cp ib_vco ib_buf  bias
rvco   vdd ib_vco  10k
rbuf   vdd ib_buf  10k
xcp    vdd 0 up up_b dn dn_b out vc1 ib_cp en hold  cp
xlpf   out vc1 0  lpf
vout   out  0  dc {vctrl:.6f}

* filter alone: R from a DC difference, C2 and C1 + C2 from 1 MHz admittances
xfr    fa  fb  0  lpf
vfa    fa  0  dc 0.1 ac 1
vfb    fb  0  dc 0   ac 0
xfc    ga  gb  0  lpf
vga    ga  0  dc 0   ac 1
vgb    gb  ga dc 0
.control
set num_threads=1
op
let r_ohm = 0.1 / i(vfb)
print r_ohm
alter vup dc = {vdd:g}
alter vupb dc = 0
op
let source_a = i(vout)
print source_a
alter vup dc = 0
alter vupb dc = {vdd:g}
alter vdn dc = {vdd:g}
alter vdnb dc = 0
op
let sink_a = -i(vout)
print sink_a
ac lin 1 1e6 1e6
let c2_f = -imag(i(vfa)) / {omega:.6e}
let c_f = -imag(i(vga)) / {omega:.6e}
print c2_f c_f
.endc
.end
"""
    log = kit.run(deck, bench, "noise_loop_elements")
    values = {name: kit.measure(log, name) for name in ("r_ohm", "source_a", "sink_a", "c2_f", "c_f")}
    if not all(np.isfinite(value) and value > 0 for value in values.values()):
        raise MeasurementError(f"loop elements {values} are not all positive")
    return values


def write_table(path, loop, sources, offsets):
    """Phase noise by source (dBc/Hz) against offset, as CSV."""
    densities = model_noise.phase_noise(loop, sources, offsets)
    total = sum(densities.values())
    names = list(densities)
    lines = ["offset_hz," + ",".join(names) + ",total"]
    for index, offset in enumerate(offsets):
        values = [model_noise.dbc_per_hz(densities[name][index]) for name in names]
        values.append(model_noise.dbc_per_hz(total[index]))
        lines.append(f"{offset:.6e}," + ",".join(f"{value:.3f}" for value in values))
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Noise sources and jitter at one lock point.")
    parser.add_argument("--divide", type=int, default=20)
    parser.add_argument("--band", type=int, help="band, with --vctrl; found at the hold voltage otherwise")
    parser.add_argument("--vctrl", type=float)
    arguments = parser.parse_args(argv)
    name, vdd, temp = kit.corner()
    bench = "noise"
    target = arguments.divide * F_REF
    print(f"# corner {name}, vdd {vdd:g} V, {temp:g} C, drawn cells extracted, the rest on schematics")
    print("note: phase noise and jitter are estimates from .noise, the ring's sensitivity "
          "and the pump's noise, since ngspice's devices are silent in a transient")

    # lock point and loop
    hold = kit.hold_voltage(bench, vdd)
    if arguments.band is None:
        band, vctrl = lock_point(bench, vdd, arguments.divide, hold)
    else:
        band, vctrl = arguments.band, arguments.vctrl
    kvco = abs(ring_frequency(bench, vdd, band, vctrl - 7.5e-3, "noise_kvco_low")
               - ring_frequency(bench, vdd, band, vctrl + 7.5e-3, "noise_kvco_high")) / 15e-3
    elements = loop_elements(bench, vdd, vctrl)
    icp = 0.5 * (elements["source_a"] + elements["sink_a"])
    loop = Loop(f_ref=F_REF, n=arguments.divide, icp=icp, kvco=kvco, r=elements["r_ohm"],
                c1=elements["c_f"] - elements["c2_f"], c2=elements["c2_f"])
    for label, value in [("hold_v", hold), ("band", band), ("vctrl_v", vctrl),
                         ("kvco_mhz_per_v", kvco / 1e6), ("icp_source_ua", elements["source_a"] * 1e6),
                         ("icp_sink_ua", elements["sink_a"] * 1e6), ("r_kohm", loop.r / 1e3),
                         ("c1_pf", loop.c1 * 1e12), ("c2_pf", loop.c2 * 1e12)]:
        print(f"{label} = {value:.4g}")

    # sources and jitter
    details = {}
    sources = measure_sources(bench, vdd, band, vctrl, details=details)
    for label, value in details.items():
        print(f"{label} = {value:.4g}")
    for label, seconds in model_noise.jitter_by_source(loop, sources).items():
        print(f"jitter_{label}_ps = {seconds * 1e12:.3f}")
    print(f"jitter_ps = {model_noise.jitter_s(loop, sources) * 1e12:.3f}")
    offsets = np.logspace(4, math.log10(25e6), 121)
    write_table(kit.workdir(bench) / "phase_noise.csv", loop, sources, offsets)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MeasurementError, kit.SimulationError, model_noise.ParameterError) as error:
        print(f"noise: {error}", file=sys.stderr)
        sys.exit(1)
