# ------------------------------------------------------------------------------
# waves.py    VCD reading and lock measurements of the loop run
# ------------------------------------------------------------------------------

from pathlib import Path

import numpy as np

from benches import measure

UNITS = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}


class WaveError(ValueError):
    pass


# ---------------------------------------------------------------- VCD

def read_vcd(path):
    """Read one-bit signals of a VCD file.

    Returns {name: (times_s, values)} with values 0, 1 or -1 for unknown; the
    first entry of each signal is its value from time zero."""
    path = Path(path)
    if not path.is_file():
        raise WaveError("missing VCD file %s" % path)
    words = path.read_text(errors="replace").split()
    scale = None
    names = {}
    index = 0
    while index < len(words) and words[index] != "$enddefinitions":
        word = words[index]
        if word == "$timescale":
            spec = []
            index += 1
            while words[index] != "$end":
                spec.append(words[index])
                index += 1
            text = "".join(spec)
            number = text.rstrip("munpfs")
            unit = text[len(number):]
            if not number.isdigit() or unit not in UNITS:
                raise WaveError("%s: unreadable timescale %r" % (path, text))
            scale = int(number) * UNITS[unit]
        elif word == "$var":
            if words[index + 2] != "1":
                raise WaveError("%s: only one-bit signals are read" % path)
            names[words[index + 3]] = words[index + 4]
            index += 5
        index += 1
    if scale is None or not names or index >= len(words):
        raise WaveError("%s: no timescale, signals or definitions end" % path)

    changes = {code: ([], []) for code in names}
    now = 0.0
    for word in words[index + 2:]:
        if word.startswith("#"):
            try:
                now = int(word[1:]) * scale
            except ValueError:
                raise WaveError("%s: bad time %r" % (path, word)) from None
        elif word.startswith("$"):
            continue
        elif word[0] in "01xXzZ" and word[1:] in changes:
            times, values = changes[word[1:]]
            times.append(now)
            values.append(int(word[0]) if word[0] in "01" else -1)
        else:
            raise WaveError("%s: unreadable change %r" % (path, word))
    signals = {}
    for code, name in names.items():
        times, values = changes[code]
        if not times:
            raise WaveError("%s: %s has no value" % (path, name))
        signals[name] = (np.array(times), np.array(values, dtype=int))
    return signals


def value_at(signal, when):
    """Value of a (times, values) signal just after each time in `when`."""
    times, values = signal
    index = np.searchsorted(times, np.asarray(when, dtype=float), side="right") - 1
    if np.any(index < 0):
        raise WaveError("signal read before its first value")
    return values[index]


def bus_at(signals, names, when):
    """Integer value of a bus, names LSB first, at each time in `when`."""
    total = np.zeros(np.size(when), dtype=int)
    for bit, name in enumerate(names):
        if name not in signals:
            raise WaveError("bus bit %s not traced" % name)
        values = value_at(signals[name], when)
        if np.any(values < 0):
            raise WaveError("bus bit %s unknown" % name)
        total += values << bit
    return total


# ---------------------------------------------------------------- raw snapshot

def raw_last_voltages(path):
    """Node voltages at the last point of an ngspice binary raw file.

    Returns {node: volts} for every voltage vector named v(node), with
    device-internal nodes (names holding #) left out."""
    path = Path(path)
    if not path.is_file():
        raise WaveError("missing raw file %s" % path)
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise WaveError("%s: not a binary raw file" % path)
    lines = data[:marker].decode(errors="replace").splitlines()
    fields = {}
    for line in lines:
        key, _, value = line.partition(":")
        fields.setdefault(key.strip(), value.strip())
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
        start = lines.index("Variables:") + 1
    except (KeyError, ValueError):
        raise WaveError("%s: no variable or point count" % path) from None
    if fields.get("Flags", "").split()[:1] != ["real"]:
        raise WaveError("%s: only real data is read" % path)
    rows = [line.split() for line in lines[start:start + count]]
    if len(rows) != count or any(len(row) < 3 for row in rows) or points < 1:
        raise WaveError("%s: variable list is cut short" % path)
    values = np.frombuffer(data, dtype="<f8", offset=marker + len(b"Binary:\n"))
    if values.size < count * points:
        raise WaveError("%s: holds %d of %d values" % (path, values.size, count * points))
    last = values[count * (points - 1):count * points]
    voltages = {}
    for (_, name, kind), value in zip((row[:3] for row in rows), last):
        if kind == "voltage" and name.startswith("v(") and name.endswith(")") and "#" not in name:
            voltages[name[2:-1]] = float(value)
    if not voltages or not all(np.isfinite(v) for v in voltages.values()):
        raise WaveError("%s: no finite node voltage at its last point" % path)
    return voltages


# ---------------------------------------------------------------- lock

def lock_time(signal, end):
    """Time at which a flag last rose, if it is high from there to `end`, else None."""
    times, values = signal
    times = times[times <= end]
    values = values[:times.size]
    if values.size == 0 or values[-1] != 1:
        return None
    low = np.nonzero(values != 1)[0]
    if low.size == 0:
        return float(times[0])
    return float(times[low[-1] + 1])


def cycles_per_reference(ref_edges, ring_edges):
    """Ring rising edges in each reference cycle [ref_k, ref_k+1)."""
    ref_edges = np.asarray(ref_edges, dtype=float)
    ring_edges = np.asarray(ring_edges, dtype=float)
    if ref_edges.size < 2:
        raise WaveError("fewer than two reference edges")
    if np.any(np.diff(ref_edges) <= 0) or np.any(np.diff(ring_edges) <= 0):
        raise WaveError("edges must rise strictly")
    if ring_edges.size == 0 or ring_edges[0] > ref_edges[0] or ring_edges[-1] < ref_edges[-1]:
        raise WaveError("ring edges do not span the reference cycles")
    positions = np.searchsorted(ring_edges, ref_edges, side="left")
    return np.diff(positions)


def window_shift(ref_edges, ring_edges, period):
    """Delay from each reference edge to the start of its count window.

    The windows start half a ring period away from the mean position of the
    first ring edge after each reference edge. The mean is taken on the
    circle, because a ring locked near the reference edge puts its edges just
    after some reference edges and just before others."""
    ref_edges = np.asarray(ref_edges, dtype=float)
    ring_edges = np.asarray(ring_edges, dtype=float)
    if not period > 0:
        raise WaveError("period must be positive")
    if ref_edges.size == 0 or ring_edges.size == 0 or ring_edges[-1] < ref_edges[-1]:
        raise WaveError("no ring edge after the last reference edge")
    following = ring_edges[np.searchsorted(ring_edges, ref_edges, side="left")]
    angles = 2 * np.pi * (following - ref_edges) / period
    mean = np.arctan2(np.mean(np.sin(angles)), np.mean(np.cos(angles))) * period / (2 * np.pi)
    return (mean + period / 2) % period


def frequency_error_ppm(ref_edges, ring_edges, word):
    """Mean ring frequency over whole reference cycles against word times the reference.

    The ring's phase is interpolated at the first and last reference edge, so
    the figure is the phase gained over the span, not a count."""
    ref_edges = np.asarray(ref_edges, dtype=float)
    ring_edges = np.asarray(ring_edges, dtype=float)
    if word <= 0:
        raise WaveError("word must be positive")
    cycles_per_reference(ref_edges, ring_edges)
    index = np.arange(ring_edges.size, dtype=float)
    start, stop = np.interp([ref_edges[0], ref_edges[-1]], ring_edges, index)
    ring_cycles = stop - start
    ref_cycles = ref_edges.size - 1
    return (ring_cycles / (word * ref_cycles) - 1.0) * 1e6


def rising(t, v, level):
    return measure.crossings(t, v, level, "rise")


def signed_bus_at(signals, names, when):
    """Two's complement value of a bus, names LSB first."""
    total = bus_at(signals, names, when)
    top = 1 << len(names)
    return np.where(total >= top // 2, total - top, total)


# ---------------------------------------------------------------- phase against the reference

def ring_phase(ref_edges, ring_edges):
    """Ring phase in cycles at each reference edge, counted from the first ring edge.

    The phase is interpolated between the ring's rising edges, so it is
    continuous; its fractional part is the ring's lead on the reference."""
    ref_edges = np.asarray(ref_edges, dtype=float)
    ring_edges = np.asarray(ring_edges, dtype=float)
    if ref_edges.size == 0 or ring_edges.size < 2:
        raise WaveError("no reference or ring edges")
    if np.any(np.diff(ring_edges) <= 0):
        raise WaveError("ring edges must rise strictly")
    if ref_edges[0] < ring_edges[0] or ref_edges[-1] > ring_edges[-1]:
        raise WaveError("ring edges do not span the reference edges")
    return np.interp(ref_edges, ring_edges, np.arange(ring_edges.size, dtype=float))


def wrap(cycles):
    """Cycles wrapped into [-0.5, 0.5)."""
    return (np.asarray(cycles, dtype=float) + 0.5) % 1.0 - 0.5


def wander_ps(phase, period):
    """Peak-to-peak of the ring's phase against the reference, in ps.

    phase is the ring phase in cycles at each reference edge (any whole
    cycles are removed), period the ring period in seconds."""
    phase = np.asarray(phase, dtype=float)
    if phase.size < 2 or not period > 0:
        raise WaveError("wander needs two phases and a period")
    lead = np.unwrap(2 * np.pi * (phase % 1.0)) / (2 * np.pi)
    return float((lead.max() - lead.min()) * period * 1e12)


# ---------------------------------------------------------------- hold

def hold_verdict(flags, errors, counts, word, minimum):
    """(held, peak_error) over a hold.

    held is True when the hold has at least `minimum` cycles, the lock flag
    is high in every one, every decoded error lies within +-1 (T/16) and
    every count equals word. peak_error is the largest |error|; an
    undecodable error (None) counts as 99."""
    flags = list(flags)
    errors = list(errors)
    counts = list(counts)
    if len(flags) != len(errors) or len(counts) == 0:
        raise WaveError("hold records differ in length or are empty")
    peak = max(99 if e is None else abs(int(e)) for e in errors)
    held = (len(errors) >= minimum and all(f == 1 for f in flags) and peak <= 1
            and all(int(c) == word for c in counts))
    return held, peak


def quantised_error(phase):
    """Mid-rise phase error in T/16 that the samplers give for a ring phase in cycles."""
    return 2 * np.floor(8 * wrap(phase)).astype(int) + 1


def counts_from_phase(phase, mhz, ref_mhz):
    """Ring edges in each reference cycle from the fractional phase at the
    edges and the ring frequency in each cycle, for a record that holds only
    the phase modulo one cycle."""
    phase = np.asarray(phase, dtype=float)
    mhz = np.asarray(mhz, dtype=float)
    if phase.size < 2 or mhz.size != phase.size:
        raise WaveError("phase and frequency records must match and hold two cycles")
    step = wrap(np.diff(phase))
    whole = np.round(mhz[:-1] / ref_mhz - step)
    return np.round(whole + step).astype(int)
