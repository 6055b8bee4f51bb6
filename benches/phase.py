#!/usr/bin/env python3
# ==============================================================================
# phase.py   Phase error of the closed loop from ngspice waveforms
# ==============================================================================
import argparse
import math
import pathlib
import sys

import numpy as np

DIRECTIONS = ("rise", "fall")


# ==============================================================================
# wrdata files
# ==============================================================================
def _header_matches(token, name):
    token = token.lower()
    name = name.lower()
    return token in (name, f"v({name})")


def read_wrdata(path, names):
    """Time and the named vectors of a wrdata file, as (t, {name: array}).

    wrdata writes a time column before every vector, so a file of n vectors
    has 2n columns. A header line (set wr_vecnames) is checked against names.
    Repeated time points are dropped, and any other fault raises ValueError.
    """
    names = list(names)
    if not names:
        raise ValueError("no vector names given")
    path = pathlib.Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ValueError(f"{path}: cannot read ({error.strerror or error})") from error

    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1)]
    lines = [(number, tokens) for number, tokens in lines if tokens]
    if not lines:
        raise ValueError(f"{path}: empty file")
    columns = 2 * len(names)

    # optional header
    first_number, first_tokens = lines[0]
    if not _is_number(first_tokens[0]):
        if len(first_tokens) != columns:
            raise ValueError(f"{path}:{first_number}: header has {len(first_tokens)} "
                             f"columns, expected {columns}")
        for index, name in enumerate(names):
            token = first_tokens[2 * index + 1]
            if not _header_matches(token, name):
                raise ValueError(f"{path}:{first_number}: column {2 * index + 2} "
                                 f"is {token}, expected {name}")
        lines = lines[1:]
    if len(lines) < 2:
        raise ValueError(f"{path}: fewer than two time points")

    # numbers
    for number, tokens in lines:
        if len(tokens) != columns:
            raise ValueError(f"{path}:{number}: {len(tokens)} columns, expected {columns}")
    try:
        data = np.array([tokens for _, tokens in lines], dtype=float)
    except ValueError:
        number = next((number for number, tokens in lines
                       if not all(map(_is_number, tokens))), "?")
        raise ValueError(f"{path}:{number}: non-numeric token") from None
    bad = ~np.isfinite(data)
    if bad.any():
        number = lines[int(np.argmax(bad.any(axis=1)))][0]
        raise ValueError(f"{path}:{number}: NaN or inf")

    # time axis
    t = data[:, 0]
    for index in range(1, len(names)):
        if not np.array_equal(data[:, 2 * index], t):
            raise ValueError(f"{path}: time column of {names[index]} differs from the first")
    step = np.diff(t)
    if (step < 0).any():
        number = lines[int(np.argmax(step < 0)) + 1][0]
        raise ValueError(f"{path}:{number}: time decreases")

    # wrdata prints nine significant digits, so a breakpoint or two close
    # steps can print as the same time. Keep the first row of each such run.
    keep = np.concatenate(([True], step > 0))
    if keep.sum() < 2:
        raise ValueError(f"{path}: fewer than two distinct time points")
    waves = {name: data[keep, 2 * index + 1] for index, name in enumerate(names)}
    return t[keep], waves


def _is_number(token):
    try:
        float(token)
    except ValueError:
        return False
    return True


# ==============================================================================
# edges and phase error
# ==============================================================================
def crossings(t, v, level, direction):
    """Times at which v crosses level in the given direction ("rise" or
    "fall"), interpolated linearly between samples."""
    if direction not in DIRECTIONS:
        raise ValueError(f"direction must be rise or fall, not {direction!r}")
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.ndim != 1:
        raise ValueError("t and v must be one-dimensional")
    if len(t) != len(v):
        raise ValueError(f"t has {len(t)} points and v has {len(v)}")

    # A sample exactly at level belongs to the segment that ends on it.
    before, after = v[:-1], v[1:]
    if direction == "rise":
        index = np.nonzero((before < level) & (after >= level))[0]
    else:
        index = np.nonzero((before > level) & (after <= level))[0]

    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def phase_errors(ref_edges, fb_edges, period):
    """Raw signed error t_fb - t_ref in seconds for each ref edge, paired
    with the nearest fb edge within half a period.

    A ref edge without an fb edge within half a period raises ValueError,
    except after the last fb edge, where comparison stops. An fb edge
    skipped between two pairs is a slipped cycle and raises too.
    """
    ref_edges = np.asarray(ref_edges, dtype=float)
    fb_edges = np.asarray(fb_edges, dtype=float)
    if not (math.isfinite(period) and period > 0):
        raise ValueError(f"period must be positive, not {period}")
    for label, edges in (("ref", ref_edges), ("fb", fb_edges)):
        if edges.ndim != 1 or not np.isfinite(edges).all():
            raise ValueError(f"{label} edges must be a finite one-dimensional list")
        if (np.diff(edges) <= 0).any():
            raise ValueError(f"{label} edges must strictly increase")
    if len(fb_edges) == 0:
        raise ValueError("no fb edges")

    errors = []
    previous = None
    for ref in ref_edges:
        nearest = int(np.argmin(np.abs(fb_edges - ref)))
        error = fb_edges[nearest] - ref
        if abs(error) > period / 2:
            if ref > fb_edges[-1]:
                break
            raise ValueError(f"no fb edge within half a period of the ref edge "
                             f"at {ref * 1e9:.3f} ns")
        if previous is not None and nearest != previous + 1:
            raise ValueError(f"fb edges {previous} and {nearest} pair with consecutive "
                             f"ref edges (slipped cycle near {ref * 1e9:.3f} ns)")
        errors.append(error)
        previous = nearest

    if len(errors) < 2:
        raise ValueError(f"{len(errors)} edge pairs found, at least 2 are needed")
    return np.array(errors)


def loop_figures(errors, settle_cycle=40):
    """Step, late error and cycle counts of a run's per-cycle errors (s)."""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or not np.isfinite(errors).all():
        raise ValueError("errors must be a finite one-dimensional list")
    if settle_cycle < 0 or settle_cycle != int(settle_cycle):
        raise ValueError(f"settle_cycle must be a whole number, not {settle_cycle}")
    settle_cycle = int(settle_cycle)
    if len(errors) < settle_cycle + 1:
        raise ValueError(f"{len(errors)} compared cycles, at least {settle_cycle + 1} "
                         f"are needed")

    return {
        "step_ps":         float(errors[0] * 1e12),
        "late_error_ps":   float(np.max(np.abs(errors[settle_cycle:])) * 1e12),
        "held_cycles":     len(errors) - 1 - settle_cycle,
        "compared_cycles": len(errors),
    }


# ==============================================================================
# command line
# ==============================================================================
def main(argv=None):
    parser = argparse.ArgumentParser(description="Phase error of a wrdata file of v(ref) v(fb).")
    parser.add_argument("file")
    parser.add_argument("--period", type=float, required=True, help="reference period (s)")
    parser.add_argument("--level", type=float, required=True, help="edge threshold (V)")
    parser.add_argument("--settle-cycle", type=int, default=40)
    arguments = parser.parse_args(argv)

    try:
        t, waves = read_wrdata(arguments.file, ["ref", "fb"])
        ref_edges = crossings(t, waves["ref"], arguments.level, "rise")
        fb_edges = crossings(t, waves["fb"], arguments.level, "rise")
        errors = phase_errors(ref_edges, fb_edges, arguments.period)
        figures = loop_figures(errors, arguments.settle_cycle)
    except ValueError as error:
        print(f"phase: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        text = f"{value:.3f}" if isinstance(value, float) else str(value)
        print(f"{name} = {text}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
