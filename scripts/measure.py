import math
import os
import re
from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    pass


def _vector_key(name):
    key = re.sub(r"\s+", "", name).lower()
    match = re.fullmatch(r"v\(([^,()]+)\)", key)
    if match:
        return match.group(1)
    match = re.fullmatch(r"i\(([^,()]+)\)", key)
    if match:
        return match.group(1) + "#branch"
    return key


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def _edge_array(edges, what, minimum):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1:
        raise MeasureError(f"{what}: edges must be a flat array")
    if not np.all(np.isfinite(edges)):
        raise MeasureError(f"{what}: edge times contain NaN or infinity")
    if edges.size < minimum:
        raise MeasureError(f"{what}: {edges.size} edges, at least {minimum} needed")
    if np.any(np.diff(edges) <= 0):
        raise MeasureError(f"{what}: edge times are not strictly increasing")
    return edges


def _waveform(t, v, what):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise MeasureError(f"{what}: time and value arrays differ in shape")
    if t.size < 2:
        raise MeasureError(f"{what}: fewer than two time points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError(f"{what}: waveform contains NaN or infinity")
    if np.any(np.diff(t) < 0):
        raise MeasureError(f"{what}: time runs backwards")
    return t, v


def read_wrdata(path, names, t_stop=None):
    """Read an ngspice wrdata file and return (t, {name: values}).

    The file is written with wr_singlescale and wr_vecnames (a header of
    names, then one time column and one column a vector). Files without the
    header, or in the default form of time and value pairs, are also read.
    Header names are compared with names ignoring case, and v(x) matches x
    and i(x) matches x#branch. Leading lines that start with * are comments. With t_stop given, the file must reach t_stop
    within its last time step.
    """
    names = [names] if isinstance(names, str) else list(names)
    if not names:
        raise MeasureError("read_wrdata: no vector names given")

    try:
        with open(path) as handle:
            lines = [line.split() for line in handle]
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror})") from error
    rows = [(number, fields) for number, fields in enumerate(lines, 1) if fields]
    while rows and rows[0][1][0].startswith("*"):
        rows = rows[1:]
    if not rows:
        raise MeasureError(f"{path}: file is empty")

    header = None
    if not all(_is_number(field) for field in rows[0][1]):
        header = rows[0][1]
        rows = rows[1:]
    if not rows:
        raise MeasureError(f"{path}: no data rows")

    count = len(names)
    width = len(rows[0][1])
    if width == count + 1:
        paired = False
    elif width == 2 * count:
        paired = True
    else:
        raise MeasureError(
            f"{path}: {width} columns for {count} vectors "
            f"(expected {count + 1} or {2 * count})")

    if header is not None:
        if len(header) != width:
            raise MeasureError(f"{path}: header has {len(header)} names for {width} columns")
        found = header[1::2] if paired else header[1:]
        scales = header[0::2] if paired else header[:1]
        if any(_vector_key(scale) != _vector_key(scales[0]) for scale in scales):
            raise MeasureError(f"{path}: scale columns differ in the header ({' '.join(scales)})")
        for wanted, got in zip(names, found):
            if _vector_key(wanted) != _vector_key(got):
                raise MeasureError(f"{path}: header has {got} where {wanted} was expected")

    data = np.empty((len(rows), width))
    for index, (number, fields) in enumerate(rows):
        if len(fields) != width:
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected {width}")
        try:
            data[index] = [float(field) for field in fields]
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: non-numeric field ({error})") from error
        if not np.all(np.isfinite(data[index])):
            raise MeasureError(f"{path}:{number}: NaN or infinite value")

    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two time points")
    t = data[:, 0]
    if paired and not np.array_equal(data[:, 0::2], np.repeat(t[:, None], count, axis=1)):
        raise MeasureError(f"{path}: time columns of the pairs differ")
    if np.any(np.diff(t) < 0):
        raise MeasureError(f"{path}: time runs backwards")

    if t_stop is not None:
        step = t[-1] - t[-2]
        if t[-1] < t_stop - step:
            raise MeasureError(
                f"{path}: waveform ends at {t[-1]:.6g} s, before the expected {t_stop:.6g} s")

    columns = data[:, 1::2] if paired else data[:, 1:]
    return t, {name: columns[:, index].copy() for index, name in enumerate(names)}


def crossings(t, v, level, rising=True):
    """Times at which v crosses level, linearly interpolated between points.

    A rising crossing goes from below level to at or above it, a falling one
    from above to at or below. An empty array is returned when there is none.
    """
    t, v = _waveform(t, v, "crossings")
    before, after = v[:-1], v[1:]
    if rising:
        index = np.nonzero((before < level) & (after >= level))[0]
    else:
        index = np.nonzero((before > level) & (after <= level))[0]
    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def edges_between(edges, t0, t1):
    """Edges with t0 <= edge <= t1."""
    if not t1 > t0:
        raise MeasureError(f"edges_between: empty window {t0:.6g} s to {t1:.6g} s")
    edges = np.asarray(edges, dtype=float)
    return edges[(edges >= t0) & (edges <= t1)]


def frequency_hz(edges, min_edges=3):
    """Mean frequency from the span of the edges, (count - 1) / span."""
    edges = _edge_array(edges, "frequency_hz", max(min_edges, 2))
    return (edges.size - 1) / (edges[-1] - edges[0])


def period_stats(edges, min_edges=3):
    """Mean, standard deviation, minimum, maximum and peak-to-peak of the periods, in s."""
    edges = _edge_array(edges, "period_stats", max(min_edges, 3))
    periods = np.diff(edges)
    return {
        "mean_s": (edges[-1] - edges[0]) / periods.size,
        "std_s": float(np.std(periods)),
        "min_s": float(periods.min()),
        "max_s": float(periods.max()),
        "peak_to_peak_s": float(periods.max() - periods.min()),
        "count": int(periods.size),
    }


def frequency_error_ppm(edges, f_target_hz, min_edges=3):
    """(f - f_target) / f_target in ppm, positive when the clock runs fast."""
    return (frequency_hz(edges, min_edges) - f_target_hz) / f_target_hz * 1e6


def phase_errors_s(ref_edges, div_edges):
    """Phase error at each reference edge, in s.

    Each reference edge is paired with the divided edge nearest to it, and the
    error is div - ref, so it is positive when the divided edge is late.
    Reference edges beyond either end of the divided edges are paired with
    the end edge, so both windows should cover the same cycles.
    """
    ref = _edge_array(ref_edges, "phase_errors_s (reference)", 1)
    div = _edge_array(div_edges, "phase_errors_s (divided)", 1)
    after = np.clip(np.searchsorted(div, ref), 1, max(div.size - 1, 1))
    before = after - 1
    if div.size == 1:
        nearest = np.zeros(ref.size, dtype=int)
    else:
        nearest = np.where(np.abs(div[after] - ref) < np.abs(ref - div[before]), after, before)
    return div[nearest] - ref


def spacing_error_deg(phase_edges, min_cycles=1):
    """Worst adjacent phase-spacing error and the eight spacings, in degrees.

    phase_edges holds the rising edges of phase 0 to 7, phase k nominally
    lagging phase 0 by 45k degrees. In every whole cycle of phase 0, the edge
    of phase k nearest to its nominal time is taken, and the spacings from
    phase k to k + 1 (phase 7 to the next phase 0 edge for the last) are
    averaged over the cycles in degrees of the measured period. Returns
    (max |spacing - 45|, spacings). A swapped pair of phases gives a spacing
    near -45 degrees and so an error near 90.
    """
    if len(phase_edges) != 8:
        raise MeasureError(f"spacing_error_deg: {len(phase_edges)} phases given, 8 expected")
    phases = [_edge_array(edges, f"spacing_error_deg (phase {k})", 2)
              for k, edges in enumerate(phase_edges)]
    period = 1.0 / frequency_hz(phases[0], min_edges=2)

    cycles = []
    for start, stop in zip(phases[0][:-1], phases[0][1:]):
        nominal = start + np.arange(8) * period / 8
        covered = all(edges[0] - period / 4 <= time <= edges[-1] + period / 4
                      for edges, time in zip(phases, nominal))
        if not covered:
            continue
        times = [start]
        for edges, time in zip(phases[1:], nominal[1:]):
            times.append(edges[np.argmin(np.abs(edges - time))])
        times.append(stop)
        cycles.append(np.diff(times))
    if len(cycles) < min_cycles:
        raise MeasureError(
            f"spacing_error_deg: {len(cycles)} whole cycles with all eight phases, "
            f"at least {min_cycles} needed")

    spacings = np.mean(cycles, axis=0) / period * 360.0
    return float(np.max(np.abs(spacings - 45.0))), spacings


def spur_dbc(edges, f_carrier_hz, f_ref_hz, min_periods=1):
    """Reference spur of a clock from the time-interval error of its edges, in dBc.

    An ideal edge train is fitted by least squares over a whole number of
    reference periods, and the TIE of the edges is its residual. The peak
    timing deviation A at f_ref is taken from a DFT at exactly f_ref. For a
    carrier phase-modulated as beta sin(2 pi f_ref t), beta = 2 pi f_carrier A
    and each sideband lies at 20 log10(beta / 2) dBc (narrow-band PM, valid
    for beta well under 1 rad). A level below the numerical resolution of the
    edge times is returned as that floor.
    """
    edges = _edge_array(edges, "spur_dbc", 4)
    if not f_ref_hz < f_carrier_hz / 2:
        raise MeasureError(
            f"spur_dbc: f_ref {f_ref_hz:.6g} Hz is not below half the carrier {f_carrier_hz:.6g} Hz")

    period = (edges[-1] - edges[0]) / (edges.size - 1)
    periods = math.floor(edges.size * period * f_ref_hz + 1e-6)
    if periods < min_periods:
        raise MeasureError(
            f"spur_dbc: edges cover {periods} reference periods, at least {min_periods} needed")
    window = edges[edges < edges[0] + periods / f_ref_hz - period / 2]

    index = np.arange(window.size)
    elapsed = window - window[0]
    slope, offset = np.polyfit(index, elapsed, 1)
    ideal = offset + slope * index
    tie = elapsed - ideal
    component = np.sum(tie * np.exp(-2j * np.pi * f_ref_hz * ideal))
    amplitude = 2 * abs(component) / window.size

    floor = np.finfo(float).eps * np.max(np.abs(window))
    beta = 2 * np.pi * f_carrier_hz * max(amplitude, floor)
    return 20 * math.log10(beta / 2)


def average_power_mw(t, supply_current_a, vdd, t0, t1):
    """Time-weighted average power over [t0, t1], in mW.

    supply_current_a is the current drawn from the supply, positive when the
    circuit takes power. ngspice gives a voltage source's current as positive
    flowing into its + terminal, so a supply vdd feeding the circuit reads
    negative and supply_current_a is -i(vdd). vdd is a number or a waveform
    on t. A negative average raises, because it means the sign was missed.
    """
    t, current = _waveform(t, supply_current_a, "average_power_mw")
    voltage = np.broadcast_to(np.asarray(vdd, dtype=float), t.shape)
    if not t1 > t0:
        raise MeasureError(f"average_power_mw: empty window {t0:.6g} s to {t1:.6g} s")
    if t0 < t[0] or t1 > t[-1]:
        raise MeasureError(
            f"average_power_mw: window {t0:.6g} s to {t1:.6g} s lies outside the "
            f"waveform ({t[0]:.6g} s to {t[-1]:.6g} s)")

    power = voltage * current
    inside = (t > t0) & (t < t1)
    times = np.concatenate(([t0], t[inside], [t1]))
    values = np.concatenate(([np.interp(t0, t, power)], power[inside], [np.interp(t1, t, power)]))
    average = np.trapezoid(values, times) / (t1 - t0)
    if average < 0:
        raise MeasureError(
            f"average_power_mw: average power {average * 1e3:.6g} mW is negative "
            "(the supply current must be -i(vdd))")
    return average * 1e3


def integrated_jitter_s(freq_hz, l_dbc_hz, f_carrier_hz, f_low_hz, f_high_hz,
                        points_per_decade=1000):
    """Rms jitter in s from single-sideband phase noise L(f) in dBc/Hz.

    sigma = sqrt(2 * integral of 10^(L/10) df from f_low to f_high) / (2 pi f_carrier).
    L is interpolated linearly against log f and the integral is taken by
    trapezoid on a log-spaced grid. The data must cover the band.
    """
    freq, level = _waveform(freq_hz, l_dbc_hz, "integrated_jitter_s")
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise MeasureError("integrated_jitter_s: frequencies must be positive and increasing")
    if not 0 < f_low_hz < f_high_hz:
        raise MeasureError(f"integrated_jitter_s: bad band {f_low_hz:.6g} Hz to {f_high_hz:.6g} Hz")
    tolerance = 1e-9
    if f_low_hz < freq[0] * (1 - tolerance) or f_high_hz > freq[-1] * (1 + tolerance):
        raise MeasureError(
            f"integrated_jitter_s: data cover {freq[0]:.6g} Hz to {freq[-1]:.6g} Hz, "
            f"not the band {f_low_hz:.6g} Hz to {f_high_hz:.6g} Hz")

    decades = math.log10(f_high_hz / f_low_hz)
    log_grid = np.linspace(math.log10(f_low_hz), math.log10(f_high_hz),
                           max(2, math.ceil(decades * points_per_decade) + 1))
    level_grid = np.interp(log_grid, np.log10(freq), level)
    grid = 10.0 ** log_grid

    # integrate over ln f, where df = f d(ln f), to keep the trapezoid accurate on slopes
    density = 10.0 ** (level_grid / 10) * grid
    phase_variance = 2 * np.trapezoid(density, np.log(grid))
    return math.sqrt(phase_variance) / (2 * np.pi * f_carrier_hz)


def settle_time_s(t_events, errors, bound, min_settled=1):
    """Time of the first event after which |error| stays under bound.

    At least min_settled events at the end must lie under bound, or the
    error is taken never to settle and MeasureError is raised.
    """
    times, errors = _waveform(t_events, errors, "settle_time_s")
    if not bound > 0:
        raise MeasureError(f"settle_time_s: bound {bound!r} must be positive")
    outside = np.nonzero(np.abs(errors) >= bound)[0]
    first = outside[-1] + 1 if outside.size else 0
    if times.size - first < min_settled:
        raise MeasureError(
            f"settle_time_s: error does not settle under {bound:.6g} "
            f"({times.size - first} events under the bound at the end, {min_settled} needed)")
    return float(times[first])


# corner of a command bench

CORNER_KEYS = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER",
               "SIGNOFF_TEMP", "SIGNOFF_PROCESS")


def corner():
    """The corner that signoff hands a command bench. Every variable must be set, none has a default."""
    environ = os.environ
    missing = [key for key in CORNER_KEYS if not environ.get(key)]
    if missing:
        raise MeasureError("not run by signoff: " + ", ".join(missing) + " unset")
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(environ[key]).is_file():
            raise MeasureError(f"{key} names no file: {environ[key]}")
    values = {}
    for name, key in (("vdd", "SIGNOFF_VDD"), ("temp", "SIGNOFF_TEMP")):
        try:
            values[name] = float(environ[key])
        except ValueError:
            raise MeasureError(f"{key} is not a number: {environ[key]}") from None
        if not math.isfinite(values[name]):
            raise MeasureError(f"{key} is not finite: {environ[key]}")
    return {
        "header": Path(environ["SIGNOFF_HEADER"]),
        "netlist": Path(environ["SIGNOFF_NETLIST"]),
        "dir": Path(environ["SIGNOFF_DIR"]),
        "vdd": values["vdd"],
        "name": environ["SIGNOFF_CORNER"],
        "temp": values["temp"],
        "process": environ["SIGNOFF_PROCESS"],
    }
