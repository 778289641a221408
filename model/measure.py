import math
from pathlib import Path

import numpy as np


def read_table(path):
    """Read a file written by ngspice wrdata with wr_singlescale and wr_vecnames set.

    Returns (scale, vectors), where vectors maps each name to an array. A vector
    that ngspice wrote as two columns under one name (real, imaginary) is complex.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ValueError(f"{path}: cannot read ({error.strerror or error})") from error

    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), start=1) if line.strip()]
    if not lines:
        raise ValueError(f"{path}: empty file")
    (_, header), rows = lines[0], lines[1:]
    if _is_number(header[0]):
        raise ValueError(f"{path}: first line is not a header of vector names (wr_vecnames unset?)")
    if len(header) < 2:
        raise ValueError(f"{path}: header names no vector beside the scale")
    if not rows:
        raise ValueError(f"{path}: header but no data")

    for number, row in rows:
        if len(row) != len(header):
            raise ValueError(f"{path}:{number}: {len(row)} values under a header of {len(header)} names")
    try:
        data = np.array([row for _, row in rows], dtype=float)
    except ValueError:
        for number, row in rows:
            for token in row:
                if not _is_number(token):
                    raise ValueError(f"{path}:{number}: '{token}' is not a number") from None
        raise
    bad = np.argwhere(~np.isfinite(data))
    if bad.size:
        row, column = bad[0]
        raise ValueError(f"{path}:{rows[row][0]}: {header[column]} is {rows[row][1][column]}")

    # transient vectors are always real, so a name written twice there is a plain repeat
    scale_name, scale = header[0], data[:, 0]
    pairs_allowed = scale_name != "time"
    vectors = {}
    column = 1
    while column < len(header):
        name = header[column]
        if pairs_allowed and column + 1 < len(header) and header[column + 1] == name:
            values = data[:, column] + 1j * data[:, column + 1]
            column += 2
        else:
            values = data[:, column]
            column += 1
        if name == scale_name:
            if not np.array_equal(values, scale):
                raise ValueError(f"{path}: a second {name} column differs from the scale")
            continue
        if name in vectors:
            if values.dtype != vectors[name].dtype or not np.array_equal(values, vectors[name]):
                raise ValueError(f"{path}: {name} appears twice with different data")
            continue
        vectors[name] = values
    return scale, vectors


def gain_db(h):
    magnitude = np.abs(_series("response", h, allow_complex=True))
    if np.any(magnitude == 0):
        raise ValueError("response is zero at some point, gain is undefined")
    return 20 * np.log10(magnitude)


def gain_extremes_db(freq, h, fmin, fmax):
    """Largest and smallest gain in dB over fmin <= f <= fmax, as (max, min)."""
    freq = _frequency(freq)
    h = _series("response", h, allow_complex=True)
    _same_length(freq, h)
    if not fmin <= fmax:
        raise ValueError(f"empty band {fmin} to {fmax} Hz")
    if fmin < freq[0] or fmax > freq[-1]:
        raise ValueError(f"band {fmin:g} to {fmax:g} Hz is not inside the sweep {freq[0]:g} to {freq[-1]:g} Hz")
    inside = (freq >= fmin) & (freq <= fmax)
    if not np.any(inside):
        raise ValueError(f"no sweep point between {fmin:g} and {fmax:g} Hz")
    gain = gain_db(h[inside])
    return float(gain.max()), float(gain.min())


def phase_deg(h):
    """Signed phase of OUT against INP in degrees, unwrapped along rising frequency.

    The lowest-frequency point takes its principal value in (-180, 180], so a
    response at -1 reads +180. When it sits exactly on the negative real axis,
    the branch follows the next points instead, so the trace stays continuous
    and a lagging section can never unwrap onto the leading branch.
    """
    h = _series("response", h, allow_complex=True)
    if not np.iscomplexobj(h):
        raise ValueError("response is not complex (AC data expected)")
    if np.any(h == 0):
        raise ValueError("response is zero at some point, phase is undefined")

    phase = np.unwrap(np.angle(h))
    off_axis = np.flatnonzero((h.imag != 0) | (h.real > 0))
    anchor = off_axis[0] if off_axis.size else 0
    phase -= 2 * np.pi * math.ceil((phase[anchor] - np.pi) / (2 * np.pi))
    return np.degrees(phase)


def phase_crossing(freq, h, degrees):
    """Frequency where phase_deg falls through the given value, linear in phase against log frequency."""
    freq = _frequency(freq)
    h = _series("response", h, allow_complex=True)
    _same_length(freq, h)
    phase = phase_deg(h)

    above = phase >= degrees
    falling = np.flatnonzero(above[:-1] & ~above[1:])
    if falling.size == 0:
        raise ValueError(f"phase never falls through {degrees:g} degrees between {freq[0]:g} and {freq[-1]:g} Hz")
    if falling.size > 1:
        places = ", ".join(f"{freq[i]:.4g}" for i in falling)
        raise ValueError(f"phase falls through {degrees:g} degrees {falling.size} times (near {places} Hz)")

    i = falling[0]
    fraction = (phase[i] - degrees) / (phase[i] - phase[i + 1])
    low, high = math.log10(freq[i]), math.log10(freq[i + 1])
    return 10 ** (low + fraction * (high - low))


def f90(freq, h):
    return phase_crossing(freq, h, 90.0)


def phase_from_crossings(t, vin, vout, freq, periods):
    """Signed phase of OUT against INP in degrees, in (-180, 180], positive when OUT leads.

    Taken from the rising zero crossings over the last `periods` periods of
    `freq`, with each signal's mean over that window removed.
    """
    t = _time(t)
    vin = _series("input", vin)
    vout = _series("output", vout)
    _same_length(t, vin)
    _same_length(t, vout)
    freq = _positive("frequency", freq)
    periods = _count("periods", periods)

    start = _window_start(t, periods / freq)
    crossings_in = _rising_crossings(t, vin, start, freq, periods, "input")
    crossings_out = _rising_crossings(t, vout, start, freq, periods, "output")

    # a rising crossing at time c means the phase of that signal is -360 f c
    lead = _circular_mean_deg(-360 * freq * crossings_out) - _circular_mean_deg(-360 * freq * crossings_in)
    return _wrap_deg(lead)


def thd_pct(t, v, f0, periods, nharm=9):
    """100 * sqrt(sum of harmonics 2..nharm squared) / fundamental, over the last `periods` periods."""
    lines, fundamental, periods = _harmonic_lines(t, v, f0, periods, nharm, "nharm")
    harmonics = lines[2 * periods : nharm * periods + 1 : periods]
    return float(100 * math.sqrt(np.sum(harmonics**2)) / fundamental)


def harmonic_pct(t, v, f0, periods, order):
    """100 * line at order x f0 / fundamental, over the last `periods` periods."""
    lines, fundamental, periods = _harmonic_lines(t, v, f0, periods, order, "order")
    return float(100 * lines[order * periods] / fundamental)


def spur_dbc(t, v, f0, f_aggressor, periods):
    """Largest line at an odd multiple of f_aggressor plus or minus 0 to 3 times f0, in dB against f0.

    The window is the last `periods` periods of f0 and must also hold a whole
    number of aggressor periods. Lines are searched below the Nyquist frequency
    of the mean time step in the window.
    """
    t, v, f0, periods = _periodic_inputs(t, v, f0, periods)
    f_aggressor = _positive("aggressor frequency", f_aggressor)

    aggressor_cycles = periods * f_aggressor / f0
    aggressor_bin = round(aggressor_cycles)
    if aggressor_bin < 1 or abs(aggressor_cycles - aggressor_bin) > 1e-6 * aggressor_cycles:
        raise ValueError(
            f"{periods} periods of {f0:g} Hz hold {aggressor_cycles:.6g} periods of {f_aggressor:g} Hz, not a whole number"
        )

    span = periods / f0
    points = _points_in_window(t, span)
    nyquist_bin = (points - 1) / 2
    if aggressor_bin + 3 * periods >= nyquist_bin:
        raise ValueError(f"{points} time points are too few to resolve {f_aggressor:g} Hz plus 3 times {f0:g} Hz")

    lines = _line_amplitudes(t, v, span, 2 * points)
    fundamental = _fundamental(lines, periods)
    candidates = {
        abs(odd * aggressor_bin + side * periods)
        for odd in range(1, int(nyquist_bin // aggressor_bin) + 2, 2)
        for side in range(-3, 4)
    }
    candidates = [line for line in candidates if 0 < line < nyquist_bin and line != periods]
    return float(20 * math.log10(max(lines[line] for line in candidates) / fundamental))


def _harmonic_lines(t, v, f0, periods, highest, name):
    """Line amplitudes over the last `periods` periods, resolved up to harmonic `highest`."""
    t, v, f0, periods = _periodic_inputs(t, v, f0, periods)
    highest = _count(name, highest)
    if highest < 2:
        raise ValueError(f"{name} must be at least 2")

    span = periods / f0
    points = _points_in_window(t, span)
    if points < 4 * highest * periods:
        raise ValueError(f"{points} time points over {periods} periods are too few for harmonic {highest}")

    lines = _line_amplitudes(t, v, span, periods * max(1024, 8 * highest))
    return lines, _fundamental(lines, periods), periods


def _periodic_inputs(t, v, f0, periods):
    t = _time(t)
    v = _series("signal", v)
    _same_length(t, v)
    return t, v, _positive("fundamental frequency", f0), _count("periods", periods)


def _is_number(token):
    try:
        float(token)
    except ValueError:
        return False
    return True


def _series(name, values, allow_complex=False):
    if values is None:
        raise ValueError(f"{name} is missing")
    array = np.asarray(values)
    if array.ndim != 1 or array.size < 2:
        raise ValueError(f"{name} needs at least two points, got shape {array.shape}")
    if np.iscomplexobj(array):
        if not allow_complex:
            raise ValueError(f"{name} is complex, a real waveform is expected")
    elif not np.issubdtype(array.dtype, np.number):
        raise ValueError(f"{name} is not numeric")
    else:
        array = array.astype(float)
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds NaN or infinite values")
    return array


def _frequency(freq):
    freq = _series("frequency", freq)
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise ValueError("frequency must be positive and strictly rising")
    return freq


def _time(t):
    t = _series("time", t)
    if np.any(np.diff(t) < 0) or t[-1] <= t[0]:
        raise ValueError("time must be rising")
    return t


def _same_length(scale, values):
    if len(scale) != len(values):
        raise ValueError(f"{len(values)} values against {len(scale)} scale points")


def _positive(name, value):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(value) or value <= 0:
        raise ValueError(f"{name} must be positive, got {value}")
    return value


def _count(name, value):
    try:
        whole = not isinstance(value, bool) and int(value) == value and value >= 1
    except (TypeError, ValueError, OverflowError):
        whole = False
    if not whole:
        raise ValueError(f"{name} must be a whole number of at least 1, got {value!r}")
    return int(value)


def _window_start(t, span):
    start = t[-1] - span
    if start < t[0] - 1e-9 * span:
        raise ValueError(f"transient of {t[-1] - t[0]:.4g} s is shorter than the {span:.4g} s window")
    return max(start, t[0])


def _points_in_window(t, span):
    start = _window_start(t, span)
    return int(np.count_nonzero(t >= start))


def _window(t, v, start):
    first = np.searchsorted(t, start, side="right")
    return np.concatenate(([start], t[first:])), np.concatenate(([np.interp(start, t, v)], v[first:]))


def _rising_crossings(t, v, start, freq, periods, name):
    times, values = _window(t, v, start)
    if len(times) < 8 * periods:
        raise ValueError(f"{len(times)} time points over {periods} periods are too few to place crossings")
    steps = np.diff(times)
    mean = np.sum((values[1:] + values[:-1]) * steps) / (2 * (times[-1] - times[0]))
    x = values - mean

    edges = np.flatnonzero((x[:-1] < 0) & (x[1:] >= 0))
    crossings = times[edges] - x[edges] * steps[edges] / (x[edges + 1] - x[edges])
    if not periods - 1 <= len(crossings) <= periods + 1 or len(crossings) == 0:
        raise ValueError(f"{name} has {len(crossings)} rising crossings over {periods} periods")
    if np.any(np.abs(np.diff(crossings) * freq - 1) > 0.02):
        raise ValueError(f"{name} crossings are not one period apart")
    return crossings


def _circular_mean_deg(angles):
    return math.degrees(np.angle(np.mean(np.exp(1j * np.radians(angles)))))


def _wrap_deg(angle):
    return 180 - (180 - angle) % 360


def _line_amplitudes(t, v, span, count):
    start = _window_start(t, span)
    grid = start + span * np.arange(count) / count
    samples = np.interp(grid, t, v)
    return 2 * np.abs(np.fft.rfft(samples)) / count


def _fundamental(lines, index):
    fundamental = lines[index]
    if not fundamental > 1e-9 * max(lines.max(), 1e-30):
        raise ValueError("no line at the fundamental frequency")
    return fundamental


def read_show(path):
    """Read the tables that ngspice 'show m : vds vdsat id' writes, one column a device.

    Returns a list of (device, vds, vdsat, id). ngspice cuts device names to 21 characters.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ValueError(f"{path}: cannot read ({error.strerror or error})") from error

    devices, block = [], None
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        if not words or words[0] == "model" or words[0].endswith(":"):
            continue
        if words[0] == "device":
            if block is not None:
                missing = ", ".join(k for k in ("vds", "vdsat", "id") if k not in block)
                raise ValueError(f"{path}:{number}: the table before lacks {missing}")
            block = {"device": words[1:]}
            continue
        if words[0] not in ("vds", "vdsat", "id"):
            raise ValueError(f"{path}:{number}: unexpected line '{line.strip()}'")
        if block is None:
            raise ValueError(f"{path}:{number}: {words[0]} before any device line")
        if len(words) - 1 != len(block["device"]):
            raise ValueError(f"{path}:{number}: {len(words) - 1} values for {len(block['device'])} devices")
        try:
            block[words[0]] = [float(word) for word in words[1:]]
        except ValueError:
            raise ValueError(f"{path}:{number}: '{line.strip()}' holds a value that is not a number") from None
        if all(key in block for key in ("vds", "vdsat", "id")):
            devices += list(zip(block["device"], block["vds"], block["vdsat"], block["id"]))
            block = None
    if block is not None:
        raise ValueError(f"{path}: the last table lacks {', '.join(k for k in ('vds', 'vdsat', 'id') if k not in block)}")
    if not devices:
        raise ValueError(f"{path}: no device table")
    return devices


def least_margin(devices, skip=(), least_current=10e-9):
    """Least |vds| - |vdsat| over devices carrying at least least_current, leaving out names
    that contain any of skip. Returns (margin, device)."""
    rows = [(abs(vds) - abs(vdsat), name) for name, vds, vdsat, current in devices
            if abs(current) >= least_current and not any(part in name for part in skip)]
    if not rows:
        raise ValueError("no device carries current outside the skipped ones")
    return min(rows)


def subckt_devices(text, name):
    """(instance, drain, gate, source) of every X line in .subckt name, lower case."""
    devices, inside = [], False
    for line in text.splitlines():
        words = line.lower().split()
        if not words:
            continue
        if words[0] == ".subckt":
            inside = len(words) > 1 and words[1] == name
            continue
        if words[0] == ".ends":
            if inside:
                break
            continue
        if inside and words[0].startswith("x") and len(words) >= 5:
            devices.append(tuple(words[:4]))
    if not devices:
        raise ValueError(f"no devices in .subckt {name}")
    return devices


def halves_ratio(devices, netlist, prefix="m.xdut.xconveyor.", subckt="conveyor"):
    """Rest current of the x port's sourcing half over its sinking half.

    The sourcing half is every device with its gate on u and one end on x, the sinking half
    every device with its gate on x and one end on s, either way round as extraction may swap
    drain and source. Currents come from a 'show m' table, whose device names ngspice cuts short.
    """
    halves = {"sourcing": ("u", "x"), "sinking": ("x", "s")}
    members = {half: [] for half in halves}
    for instance, drain, gate, source in subckt_devices(netlist, subckt):
        for half, (pin, end) in halves.items():
            if gate == pin and end in (drain, source):
                members[half].append(prefix + instance + ".")
    for half, names in members.items():
        if not names:
            raise ValueError(f"no {half} device in .subckt {subckt}")

    currents = {half: 0.0 for half in halves}
    found = {half: 0 for half in halves}
    for shown, _vds, _vdsat, current in devices:
        shown = shown.lower()
        hits = {half for half, names in members.items()
                for full in names if full.startswith(shown) or shown.startswith(full)}
        if len(hits) > 1:
            raise ValueError(f"device {shown} is cut too short to tell the halves apart")
        for half in hits:
            currents[half] += abs(current)
            found[half] += 1
    for half, names in members.items():
        if found[half] != len(names):
            raise ValueError(f"{len(names)} {half} devices in the netlist, {found[half]} in the table")
    if not currents["sinking"] > 0:
        raise ValueError("the sinking half carries no current")
    return currents["sourcing"] / currents["sinking"]
