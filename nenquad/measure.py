"""Waveform measurements for the nenquad benches."""

from pathlib import Path

import numpy as np


def read_wrdata(path, names, single_scale=False):
    """Read an ngspice wrdata file into {"time": ..., name: ...}.

    By default the file is ngspice's plain wrdata output, with a time column
    before every vector. Pass single_scale=True for a file written with
    `set wr_singlescale`, which has one time column first. Header lines
    (`set wr_vecnames`) are not accepted.
    """
    names = list(names)
    if not names:
        raise ValueError("no vector names given")
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")

    columns = len(names) + 1 if single_scale else 2 * len(names)
    rows = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        if not line.strip():
            continue
        words = line.split()
        if len(words) != columns:
            raise ValueError(f"{path}:{number}: {len(words)} columns, expected {columns}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise ValueError(f"{path}:{number}: cannot parse {line.strip()!r}") from None
    if not rows:
        raise ValueError(f"{path}: no data")

    table = np.array(rows)
    time = table[:, 0]
    if single_scale:
        vectors = table[:, 1:]
    else:
        # every vector repeats the same scale
        if not np.array_equal(table[:, 0::2], np.repeat(time[:, None], len(names), axis=1)):
            raise ValueError(f"{path}: time columns differ")
        vectors = table[:, 1::2]
    _check_trace(time, *vectors.T, minimum=2)

    data = {"time": time}
    for index, name in enumerate(names):
        data[name] = vectors[:, index]
    return data


def read_raw(path):
    """Read an ngspice ASCII rawfile of one real plot into {name: values}.

    Names are as ngspice writes them, for example "time", "v(v1)" and
    "i(vdd)". Write the file with `set filetype=ascii` and `write`.
    """
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    lines = path.read_text(errors="replace").splitlines()

    fields = {}
    for number, line in enumerate(lines):
        if line.strip() == "Variables:":
            start = number + 1
            break
        key, colon, value = line.partition(":")
        if not colon:
            raise ValueError(f"{path}:{number + 1}: cannot parse {line.strip()!r}")
        fields[key.strip()] = value.strip()
    else:
        raise ValueError(f"{path}: no Variables section")
    if fields.get("Flags") != "real":
        raise ValueError(f"{path}: flags {fields.get('Flags')!r}, only real plots are read")
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise ValueError(f"{path}: no usable variable or point count") from None
    if count < 1 or points < 1:
        raise ValueError(f"{path}: {count} variables and {points} points")

    names = []
    for number in range(start, start + count):
        words = lines[number].split() if number < len(lines) else []
        if len(words) < 2 or words[0] != str(len(names)):
            raise ValueError(f"{path}:{number + 1}: bad variable line")
        names.append(words[1])
    if start + count >= len(lines) or lines[start + count].strip() != "Values:":
        raise ValueError(f"{path}: no Values section after the variables")

    words = " ".join(lines[start + count + 1:]).split()
    if len(words) != points * (count + 1):
        raise ValueError(f"{path}: {len(words)} values, expected {points * (count + 1)}")
    try:
        table = np.array(words, dtype=float).reshape(points, count + 1)
    except ValueError:
        raise ValueError(f"{path}: a value cannot be parsed") from None
    if not np.array_equal(table[:, 0], np.arange(points)):
        raise ValueError(f"{path}: points out of order")
    if not np.all(np.isfinite(table[:, 1:])):
        raise ValueError(f"{path}: values hold NaN or infinity")
    return {name: table[:, index + 1] for index, name in enumerate(names)}


def _check_trace(t, *signals, minimum=2):
    t = np.asarray(t, dtype=float)
    if t.ndim != 1 or t.size < minimum:
        raise ValueError(f"need at least {minimum} time points, got {t.size}")
    if not np.all(np.isfinite(t)):
        raise ValueError("time holds NaN or infinity")
    if np.any(np.diff(t) <= 0):
        raise ValueError("time is not strictly increasing")
    arrays = []
    for signal in signals:
        signal = np.asarray(signal, dtype=float)
        if signal.shape != t.shape:
            raise ValueError(f"signal has {signal.size} points against {t.size} time points")
        if not np.all(np.isfinite(signal)):
            raise ValueError("signal holds NaN or infinity")
        arrays.append(signal)
    return t, arrays


def average(t, v, t_start, t_stop):
    """Time-weighted mean of v between t_start and t_stop.

    Simulator time steps crowd around fast edges, so a plain mean of the
    samples is biased towards whatever happens there.
    """
    t, (v,) = _check_trace(t, v)
    inside = (t >= t_start) & (t <= t_stop)
    if np.count_nonzero(inside) < 2 or t_stop <= t_start:
        raise ValueError(f"fewer than two samples between {t_start:g} and {t_stop:g} s")
    t, v = t[inside], v[inside]
    return float(np.sum(np.diff(t) * (v[1:] + v[:-1]) / 2) / (t[-1] - t[0]))


def crossings(t, v, level, edge="rise", band=0.0):
    """Times at which v crosses level, linearly interpolated.

    A rising crossing counts only once v has been more than band below level since the last
    one counted (above, for a falling one), so that a kick smaller than band which takes the
    signal back over the level does not count as another cycle."""
    if not band >= 0.0:
        raise ValueError(f"band must be zero or positive, not {band!r}")
    t, (v,) = _check_trace(t, v)
    if edge == "rise":
        index = np.nonzero((v[:-1] < level) & (v[1:] >= level))[0]
    elif edge == "fall":
        index = np.nonzero((v[:-1] > level) & (v[1:] <= level))[0]
    else:
        raise ValueError(f"edge must be 'rise' or 'fall', not {edge!r}")
    if band > 0.0:
        # armed once v has been beyond the band on the far side since the last kept crossing
        far = v < level - band if edge == "rise" else v > level + band
        armed_at = np.flatnonzero(far)
        kept, previous = [], -1
        for i in index:
            after = np.searchsorted(armed_at, previous, side="right")
            if after < armed_at.size and armed_at[after] <= i:
                kept.append(i)
                previous = i
        index = np.array(kept, dtype=int)
    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def _edges_after(t, v, level, t_start, count, edge="rise", band=0.0):
    times = crossings(t, v, level, edge, band)
    times = times[times >= t_start]
    if times.size < count:
        raise ValueError(f"{times.size} {edge} crossings of {level:g} after {t_start:g} s, need {count}")
    return times[:count]


def _whole_cycles(cycles):
    if int(cycles) != cycles or cycles < 1:
        raise ValueError(f"cycles must be a positive whole number, not {cycles!r}")
    return int(cycles)


def frequency(t, v, level, t_start, cycles, band=0.0):
    """Frequency over whole periods between rising crossings after t_start."""
    cycles = _whole_cycles(cycles)
    edges = _edges_after(t, v, level, t_start, cycles + 1, band=band)
    return cycles / (edges[-1] - edges[0])


def frequency_before(t, v, level, t_stop, cycles, band=0.0):
    """Frequency over the last whole periods between rising crossings before t_stop."""
    cycles = _whole_cycles(cycles)
    times = crossings(t, v, level, "rise", band)
    times = times[times < t_stop]
    if times.size < cycles + 1:
        raise ValueError(f"{times.size} rise crossings of {level:g} before {t_stop:g} s, need {cycles + 1}")
    edges = times[-cycles - 1:]
    return cycles / (edges[-1] - edges[0])


def phase_deg(t, a, b, level_a, level_b, t_start, cycles, band=0.0):
    """Phase in degrees by which a leads b, in (-180, 180]."""
    cycles = _whole_cycles(cycles)
    t, (a, b) = _check_trace(t, a, b)
    edges_a = _edges_after(t, a, level_a, t_start, cycles + 1, band=band)
    edges_b = crossings(t, b, level_b, "rise", band)

    angles = []
    for start, stop in zip(edges_a[:-1], edges_a[1:]):
        later = edges_b[edges_b >= start]
        if later.size == 0:
            raise ValueError(f"b has no rising crossing after {start:g} s")
        angles.append(2 * np.pi * (later[0] - start) / (stop - start))

    # circular mean, so that cycles either side of 180 degrees do not cancel
    mean = np.degrees(np.angle(np.mean(np.exp(1j * np.array(angles)))))
    return mean + 360.0 if mean <= -180.0 else float(mean)


def fundamental_phase_deg(t, a, b, t_start, t_stop, cycles, harmonics=5):
    """Phase in degrees by which the fundamental of a leads that of b, in (-180, 180].

    Both are fitted over exactly `cycles` periods from t_start to t_stop, each sample
    weighted by its share of the time, so harmonics and offsets that move the crossings
    leave the figure alone."""
    cycles = _whole_cycles(cycles)
    harmonics = _harmonics_count(harmonics)
    t, (a, b) = _check_trace(t, a, b)
    if not (np.isfinite(t_start) and np.isfinite(t_stop) and t[0] <= t_start < t_stop <= t[-1]):
        raise ValueError(f"window {t_start!r} to {t_stop!r} is not inside the trace")
    inside = (t > t_start) & (t < t_stop)
    ends = np.array([t_start, t_stop])
    a = np.concatenate(([np.interp(t_start, t, a)], a[inside], [np.interp(t_stop, t, a)]))
    b = np.concatenate(([np.interp(t_start, t, b)], b[inside], [np.interp(t_stop, t, b)]))
    t = np.concatenate((ends[:1], t[inside], ends[1:]))
    period = (t_stop - t_start) / cycles
    weights = _trapezoid_weights(t)
    angles = []
    for v in (a, b):
        # v = mean + c cos(w (t - t_start)) + s sin(w (t - t_start)) + harmonics
        _, cosine, sine = _harmonic_fit(t, v, weights, t_start, period, harmonics)[:3]
        if np.hypot(cosine, sine) == 0:
            raise ValueError("no fundamental")
        angles.append(np.arctan2(-sine, cosine))
    lead = np.degrees(np.angle(np.exp(1j * (angles[0] - angles[1]))))
    return lead + 360.0 if lead <= -180.0 else float(lead)


def thd_pct(t, v, t_start, cycles=10, harmonics=10, points_per_cycle=256):
    """THD in percent over exactly `cycles` periods, harmonics 2 to `harmonics`."""
    cycles = _whole_cycles(cycles)
    t, (v,) = _check_trace(t, v)
    after = t >= t_start
    if np.count_nonzero(after) < 2:
        raise ValueError(f"no samples after {t_start:g} s")
    t_after, v_after = t[after], v[after]
    mean = np.sum(np.diff(t_after) * (v_after[1:] + v_after[:-1]) / 2) / (t_after[-1] - t_after[0])

    edges = _edges_after(t, v, mean, t_start, cycles + 1)
    count = cycles * points_per_cycle
    grid = edges[0] + (edges[-1] - edges[0]) * np.arange(count) / count
    spectrum = np.abs(np.fft.rfft(np.interp(grid, t, v)))
    fundamental = spectrum[cycles]
    if fundamental == 0:
        raise ValueError("no fundamental")
    bins = [order * cycles for order in range(2, harmonics + 1)]
    return 100.0 * np.sqrt(np.sum(spectrum[bins] ** 2)) / fundamental


def envelope(t, v, level):
    """Peak above level in each cycle between rising crossings of level, with its time.

    This is the highest sample, so a kick near the peak is read as amplitude.
    Use cycle_amplitudes for the sine itself.
    """
    t, (v,) = _check_trace(t, v)
    edges = crossings(t, v, level, "rise")
    if edges.size < 2:
        raise ValueError(f"fewer than two rising crossings of {level:g}")

    times, peaks = [], []
    for start, stop in zip(edges[:-1], edges[1:]):
        inside = np.nonzero((t >= start) & (t < stop))[0]
        if inside.size == 0:
            continue
        top = inside[np.argmax(v[inside])]
        time, value = t[top], v[top]

        # parabola through the top sample and its neighbours
        if 0 < top < t.size - 1:
            x = t[top - 1:top + 2] - t[top]
            a, b, c = np.polyfit(x, v[top - 1:top + 2], 2)
            if a < 0:
                shift = -b / (2 * a)
                if x[0] <= shift <= x[2]:
                    time, value = t[top] + shift, c - b * b / (4 * a)
        times.append(time)
        peaks.append(value - level)
    return np.array(times), np.array(peaks)


def _trapezoid_weights(t):
    # each sample stands for half the step on either side of it
    steps = np.diff(t)
    weights = np.zeros_like(t)
    weights[:-1] += steps / 2
    weights[1:] += steps / 2
    return weights


def _harmonic_basis(t, origin, period, harmonics):
    phase = 2 * np.pi * (t - origin) / period
    columns = [np.ones_like(t)]
    for order in range(1, harmonics + 1):
        columns += [np.cos(order * phase), np.sin(order * phase)]
    return np.stack(columns, axis=1)


def _harmonic_fit(t, v, weights, origin, period, harmonics):
    """Weighted least-squares fit of a mean and harmonics 1 to `harmonics`."""
    if t.size < 2 * (2 * harmonics + 1):
        raise ValueError(f"{t.size} samples cannot fit {harmonics} harmonics")
    root = np.sqrt(weights)
    basis = _harmonic_basis(t, origin, period, harmonics)
    coefficients, _, rank, _ = np.linalg.lstsq(basis * root[:, None], v * root, rcond=None)
    if rank < basis.shape[1]:
        raise ValueError("samples too sparse for the harmonic fit")
    return coefficients


def _harmonics_count(harmonics):
    if int(harmonics) != harmonics or harmonics < 1:
        raise ValueError(f"harmonics must be a positive whole number, not {harmonics!r}")
    return int(harmonics)


def cycle_amplitudes(t, v, level, harmonics=5, shortest=0.0):
    """Mid time and fundamental amplitude of each whole cycle between rising crossings of level.

    The fundamental is a one-cycle DFT, done as a fit of the mean and the first
    harmonics with each sample weighted by its share of the time, so uneven
    simulator steps neither bias it nor leak other harmonics into it. A short
    kick near the peak moves it only by its area, where the highest sample
    would take the kick's full height. Crossings closer than `shortest` to the
    last one kept are dropped, so noise at the level does not split a cycle.
    """
    harmonics = _harmonics_count(harmonics)
    t, (v,) = _check_trace(t, v)
    edges = crossings(t, v, level, "rise")
    if not (np.isfinite(shortest) and shortest >= 0):
        raise ValueError(f"shortest cycle {shortest!r} must be zero or positive")
    if shortest > 0 and edges.size:
        # noise near the level crosses it more than once a cycle: keep the first of each burst
        kept = [edges[0]]
        for edge in edges[1:]:
            if edge - kept[-1] >= shortest:
                kept.append(edge)
        edges = np.array(kept)
    if edges.size < 2:
        raise ValueError(f"fewer than two rising crossings of {level:g}")

    times, amplitudes = [], []
    for start, stop in zip(edges[:-1], edges[1:]):
        inside = (t > start) & (t < stop)
        cycle_t = np.concatenate(([start], t[inside], [stop]))
        cycle_v = np.concatenate(([level], v[inside], [level]))
        coefficients = _harmonic_fit(cycle_t, cycle_v, _trapezoid_weights(cycle_t),
                                     start, stop - start, harmonics)
        times.append((start + stop) / 2)
        amplitudes.append(float(np.hypot(coefficients[1], coefficients[2])))
    return np.array(times), np.array(amplitudes)


def kicks(t, v, edges, window, tolerance=1e-3, others=(), period=None, harmonics=5):
    """Kick height and settling time after each edge, against the undisturbed waveform.

    The undisturbed waveform is a fit of the mean and the first harmonics to the
    period centred on the edge, leaving out `window` after this edge and after
    every other edge in `edges` or `others` (the switch's opening edges, say).
    The height is the deviation of largest size within `window` after the edge,
    with its sign. The settling time, counted from the edge, is when the
    deviation enters `tolerance` for good; a kick still outside it at the end of
    the window raises. The period defaults to the median spacing of the edges.
    Returns the heights and settling times as arrays, one entry per edge.
    """
    harmonics = _harmonics_count(harmonics)
    t, (v,) = _check_trace(t, v)
    edges = np.asarray(edges, dtype=float).ravel()
    others = np.asarray(others, dtype=float).ravel()
    if edges.size == 0:
        raise ValueError("no edges")
    if not (np.all(np.isfinite(edges)) and np.all(np.isfinite(others))):
        raise ValueError("edge times hold NaN or infinity")
    if np.any(np.diff(edges) <= 0):
        raise ValueError("edge times are not strictly increasing")
    if not (np.isfinite(window) and window > 0 and np.isfinite(tolerance) and tolerance > 0):
        raise ValueError(f"window {window!r} and tolerance {tolerance!r} must be positive")
    if period is None:
        if edges.size < 2:
            raise ValueError("one edge gives no period; pass period")
        period = float(np.median(np.diff(edges)))
    if not (np.isfinite(period) and period > 2 * window):
        raise ValueError(f"period {period!r} must exceed twice the window {window:g}")

    disturbances = np.concatenate((edges, others))
    heights, settles = [], []
    for edge in edges:
        first, last = edge - period / 2, edge + period / 2
        if first < t[0] or last > t[-1]:
            raise ValueError(f"edge at {edge:g} s has no whole period of samples around it")

        # fit the period around the edge without the disturbed stretches
        span = (t >= first) & (t <= last)
        span_t, span_v = t[span], v[span]
        weights = _trapezoid_weights(span_t)
        quiet = np.ones(span_t.size, dtype=bool)
        for time in disturbances:
            quiet &= ~((span_t >= time) & (span_t <= time + window))
        coefficients = _harmonic_fit(span_t[quiet], span_v[quiet], weights[quiet],
                                     edge, period, harmonics)

        after = (t >= edge) & (t <= edge + window)
        if np.count_nonzero(after) < 2:
            raise ValueError(f"fewer than two samples in the window after {edge:g} s")
        after_t = t[after]
        deviation = v[after] - _harmonic_basis(after_t, edge, period, harmonics) @ coefficients
        heights.append(float(deviation[np.argmax(np.abs(deviation))]))

        outside = np.nonzero(np.abs(deviation) > tolerance)[0]
        if outside.size == 0:
            settles.append(0.0)
            continue
        last_out = outside[-1]
        if last_out == after_t.size - 1:
            raise ValueError(f"kick after {edge:g} s still outside {tolerance:g} at the end of the window")

        # where the deviation comes back inside the tolerance
        d0, d1 = abs(deviation[last_out]), abs(deviation[last_out + 1])
        fraction = (d0 - tolerance) / (d0 - d1)
        settles.append(float(after_t[last_out] + fraction * (after_t[last_out + 1] - after_t[last_out]) - edge))
    return np.array(heights), np.array(settles)


def worst_kick(t, v, edges, window, tolerance=1e-3, others=(), period=None, harmonics=5):
    """Largest kick height (with its sign) and longest settling time over all edges."""
    heights, settles = kicks(t, v, edges, window, tolerance, others, period, harmonics)
    return float(heights[np.argmax(np.abs(heights))]), largest(settles)


def settle_time(times, peaks, tol=0.10, final=None, last=5):
    """First time after which every peak stays within tol (a fraction) of final.

    final defaults to the mean of the last `last` peaks.
    """
    times, (peaks,) = _check_trace(times, peaks, minimum=2)
    if final is None:
        final = float(np.mean(peaks[-last:]))
    if not np.isfinite(final) or final == 0:
        raise ValueError(f"final value {final!r} cannot scale a tolerance")
    outside = np.nonzero(np.abs(peaks - final) > tol * abs(final))[0]
    if outside.size == 0:
        return float(times[0])
    if outside[-1] == peaks.size - 1:
        raise ValueError("the last peak is outside the tolerance")
    return float(times[outside[-1] + 1])


def _values(values):
    values = np.asarray(values, dtype=float).ravel()
    if values.size == 0:
        raise ValueError("no values")
    if not np.all(np.isfinite(values)):
        raise ValueError("values hold NaN or infinity")
    return values


def smallest(values):
    """Worst case of a figure with a lower limit."""
    return float(np.min(_values(values)))


def largest(values):
    """Worst case of a figure with an upper limit."""
    return float(np.max(_values(values)))


def furthest(values, target):
    """The value furthest from target, for a figure with a window around it."""
    values = _values(values)
    return float(values[np.argmax(np.abs(values - target))])


def decode_serial(t, clk, data, threshold, nbits, first="msb", edge="rise", t_start=None, t_stop=None):
    """Integer from data sampled at clock edges.

    The word is the first nbits edges at or after t_start, or, when t_stop is
    given, the last nbits edges before t_stop.
    """
    if int(nbits) != nbits or nbits < 1:
        raise ValueError(f"nbits must be a positive whole number, not {nbits!r}")
    if first not in ("msb", "lsb"):
        raise ValueError(f"first must be 'msb' or 'lsb', not {first!r}")
    t, (clk, data) = _check_trace(t, clk, data)
    nbits = int(nbits)

    edges = crossings(t, clk, threshold, edge)
    if t_start is not None:
        edges = edges[edges >= t_start]
    if t_stop is not None:
        edges = edges[edges < t_stop][-nbits:]
    if edges.size < nbits:
        raise ValueError(f"{edges.size} clock edges, need {nbits}")

    bits = np.interp(edges[:nbits], t, data) > threshold
    if first == "lsb":
        bits = bits[::-1]
    word = 0
    for bit in bits:
        word = 2 * word + int(bit)
    return word
